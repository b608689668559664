Input resonance far below the band
==================================

Symptom
-------

The first sizing put the input resonance near 2.1 GHz. At 2.44 GHz the input
impedance was 40 + j34 ohm and S11 reached -8.1 dB at 2.48 GHz in HG-FP at
tt (scratch sp run of the first netlist, LG 7.2 nH, LS 0.55 nH).

Cause
-----

The gm/ID sweep read the gate capacitance from the model's ``cgg``, which
leaves out the overlap and fringe terms. It gave 0.71 fF/um where an AC run
of the same finger gives 1.19 fF/um (``make gmid`` before and after the fix). The four input units then load the gate
with about 580 fF instead of 340 fF, and the total gate capacitance is
865 fF (``make cgate``, the cgate bench at tt on the schematic).

Fix
---

The sweep script now takes the gate capacitance from an AC run at every bias
point. LG and LS were sized again for the measured gate capacitance
(4.95 nH and 1.1 nH), which puts the HG-FP input at 51 - j10 ohm at
2.44 GHz.
