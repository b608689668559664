Implant spacing between neighbouring shapes
===========================================

Symptom
-------

The first full runs of two drawn blocks failed DRC in KLayout and passed in
Magic. ``signoff run signoff/lna_drive.toml`` reported 14 nsdm.1 and 9 psdm.1
markers between neighbouring logic devices, and ``signoff run
signoff/lna_bias.toml`` one psdm.1 marker between RXB and the guard ring.

Cause
-----

Every device of the layout module draws its own implant, 125 nm beyond its
diffusion for a MOS and 200 nm beyond the poly for a resistor, and the guard
ring's tap carries its own p+ implant. Two implants of one kind must be
0.38 um apart or merged. With 590 nm between the driver's diffusions the
implants were 340 nm apart. RXB's p+ implant came 0.315 um from the ring's,
although the resistor kept the 0.48 um that the poly resistor rule asks of the
tap itself.

Fix
---

The driver draws one nsdm rectangle over its nfet row and one psdm rectangle
over its pfet row, so the devices' implants merge. The RX pair of the bias
moved 0.2 um away from the ring, which leaves 0.515 um between the implants.
A resistor therefore needs about 0.7 um to a p-tap unless their implants
overlap.
