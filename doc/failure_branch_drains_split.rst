Branch drains split by column
=============================

Symptom
-------

The first drawing of the core did not match its schematic. ``signoff
extract signoff/lna_core.toml lna_core`` reported 24 transistors in the
layout against 12 in the schematic (parallel ones as one) and 24 nets against
19.

Cause
-----

Each column of the common centroid joined its input half to the cascodes
above it with its own metal 3 straps, and nothing joined the columns. The
four halves of M1 then had four drain nets instead of one n1, and the two
halves of M3 and of M5 two each, so no device merged with its partners.

Fix
---

Three metal 2 tracks (n1, n3 and n5) run along the channel between the input
row and the cascode row, under the straps, and every strap lands a via2 on
the track of its branch. The extraction then has one n1, one n3 and one n5,
and the layout matches. The planted layout fault (tests/faults) puts every
strap on the n1 track, which LVS must catch.
