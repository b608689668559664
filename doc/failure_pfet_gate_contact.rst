Gate contacts of the pfet too near its diffusion
================================================

Symptom
-------

The first pfet that the shared layout module drew, a probe of W 2 um and L
0.15 um in an n-well, failed Magic's rule licon.9 + psdm.5a at three points
of its gate bar: a poly contact 0.23 um from p+ diffusion, against 0.235 um.
KLayout passed it.

Cause
-----

The gate bar of the module's MOS was taken from the core, where every device is
an nfet and a poly contact may sit 0.23 um from n+ diffusion. The p+ implant
round a pfet's diffusion adds 5 nm to that distance.

Fix
---

A pfet's rows of gate contacts, their local interconnect and the metal over them
sit 20 nm further from the diffusion. The nfets keep the core's drawing, which
was compared shape for shape before and after the module was split out.
