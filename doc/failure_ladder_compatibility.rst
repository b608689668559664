Source-bus ladder without HSPICE compatibility
==============================================

Symptom
-------

The first ``make ladder`` run read HG-FP S21 at tt as 12.46 dB with every
input piece on one src node, where ``signoff sim signoff/lna.toml sp --corner
tt --schematic`` reads 12.83 dB for the same schematic core. The signoff deck
itself, run by hand with ngspice from another folder, also read 12.46 dB.

Cause
-----

``scripts/source_ladder.py`` calls ngspice itself. signoff writes a
``.spiceinit`` with ``set ngbehavior=hsa`` into every run folder, which SKY130's
models need, and the script did not. Without it ngspice read the kit's models
another way and the log said "No compatibility mode selected".

Fix
---

The script now writes the same ``.spiceinit`` into each of its run folders,
points ``SPICE_USERINIT_DIR`` at it, and stops when the log does not report
the compatibility mode. The reference case then reads 12.84 dB at tt and
12.45 dB at ss_hot, against 12.83 and 12.45 dB from the signoff schematic run.
