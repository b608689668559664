A broken width bin of nfet_01v8
===============================

Symptom
-------

The first vcasc generator used 6 um copies of the 12 um replica (w=6, nf=2).
vcasc came out at 0.87 V instead of about 1.35 V at tt, and at ff_cold the
operating point stopped with "u0 at current temperature is not positive"
on the end dummies, which were also 6 um wide.

Cause
-----

The kit's nfet_01v8 card that serves a total width of 6 um at l=0.15 is
wrong. At tt and Vgs = 0.786 V, a 6 um device with nf=2 draws 7.3 uA,
where a 3 um device draws 37.5 uA and a 12 um device with nf=4 draws
184 uA, and the card fails its own parameter check at -40 C (scratch
operating-point runs of single devices at tt and ff_cold).

Fix
---

No device of the LNA is 6 um wide. The vcasc generator's NMOS are 12 um
with nf=4, like MB and MBC, and the end dummies are single 3 um fingers.
Every new size is checked for its current at tt and for the parameter
check at ff_cold before it is used.
