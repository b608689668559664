Table stopped on a fresh clone
==============================

Symptom
-------

On a fresh clone, ``make table`` stopped at its first bench with "layout of
lna_core: there is no file build/gds/lna_core.gds". On a machine without the
Python packages, the benches' post scripts could not have run either.

Cause
-----

The configuration simulates the drawn core from its extraction, so every
bench needs build/gds/lna_core.gds. Only ``.ci/run`` drew the layout and
installed the packages, and the table target had neither as a prerequisite.

Fix
---

``make setup`` installs the packages that ``.ci/run`` installed, and
``.ci/run`` now calls it, so the list is kept in one place. ``make layout``
builds build/gds/lna_BLOCK.gds from every layout/lna_BLOCK.py, so a block
that gets its own layout script is drawn without a change to the Makefile.
Any other module in layout/ is taken as shared by the scripts, and a change to
it redraws every block. A shared module must therefore not be named
lna_*.py, or it would be run as a block of its own. The table target depends on setup and layout, and it
now runs the codes bench too.

On a clone of commit ea9e55a with an empty HOME, ``make setup layout`` and
then ``signoff sim signoff/lna.toml sp --corner tt`` ran through, with the
core extracted from the new GDS. The whole table was not run on that clone.
