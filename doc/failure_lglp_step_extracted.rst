LG-LP step outside its window with every block extracted
========================================================

Symptom
-------

The first `signoff run signoff/lna.toml` with all five blocks extracted missed
step_lglp at ss_hot: -3.554 dB against the window's floor of -3.5 dB. With the
core alone extracted and the other blocks' estimates in their schematics, the
step had been -3.493 dB there.

Cause
-----

The step is set by how much of the input loop's resistance goes when the two
branches turn off. gm.LS/Cgs halves in LG-LP, and the gate voltage rises by less
where that term is a smaller part of the loop, which is the case at ss_hot.
Every femtofarad of shunt capacitance at the LG node or the gate line moves the
step further. Runs of the sp bench at ss_hot with one block extracted at a time
gave -0.097 dB for lna_bias (the bottom plate of CIN on the LG node and the gate
line's wiring), -0.027 dB for lna_match and -0.014 dB for lna_drive. A schematic
test put 26 fF on the LG node (-0.065 dB) or on the gate line (-0.045 dB).

Attempts
--------

Each was a run of the sp bench at ss_hot with every block extracted, on the
working tree before the change was committed:

- Magic's coupling of metal 4 to metal 3 across CIN's capm (126 fF, which capm
  itself screens on silicon) removed from the extraction: -3.549 dB, so it is not
  the cause.
- LG at 5.8 and 5.7 nH, to move the input resonance: -3.540 and -3.526 dB.
- LS at 1.2 nH with LG at 5.8 nH: -3.466 dB, with HG-FP S21 at 11.26 dB.
- LS at 1.3 nH with LG at 5.7 nH: -3.390 dB, with HG-FP S21 at 10.95 dB.

Fix
---

LS is now 1.25 nH and LG 5.75 nH. The sp and noise benches at the four corners
then gave step_lglp -3.427 dB at ss_hot, HG-FP S21 11.10 dB at ss_hot and an
HG-FP noise figure of 3.18 dB at ss_hot (3.14 dB before). The results table of
the README gives the figures of the CI run.
