Compensation switch sense
=========================

Symptom
-------

With the compensation capacitors connected while their branch is enabled,
the gate capacitance of HG-FP exceeded that of LG-LP, so the input
resonance moved between modes instead of staying put.

Cause
-----

The plan estimated that a disabled input device in triode at Vds = 0 shows
more gate capacitance than an enabled one in saturation. The cgate bench at
tt (``make cgate``) shows the opposite for a 120 um unit at 0.15 um: 862.8 fF with branch 1
enabled and 841.6 fF with it disabled, both with the switch open. The
difference is 21 fF, a unit's loss rather than a gain.

Fix
---

The switch is closed while its branch is disabled (comp = !EN), and the
capacitor was cut to 3.8 by 3.8 um, whose switched step is 21.4 fF. The
cgate bench then reads 862.8 fF enabled with the switch open and 863.0 fF
disabled with the switch closed.
