Local interconnect short of the switch contacts
===============================================

Symptom
-------

DRC of the first drawing failed li.5 on the compensation switches only: 20
markers in KLayout and 80 in Magic, all on the source and drain strips of
MS1 and MS2 (``signoff run signoff/lna_core.toml --only drc,lvs``).

Cause
-----

Each strip's local interconnect was drawn 145 nm inside the diffusion edge,
which gives the 80 nm overlap of the end contacts only when the contact
column happens to sit 225 nm in, as it does on the 3 um fingers. On the
5 um fingers of the switches the column sits 205 nm in, and the overlap
fell to 60 nm.

Fix
---

The local interconnect of every strip is now sized from the contact column
that was actually drawn, 80 nm beyond its first and last contact, so the
rule holds at any finger width.
