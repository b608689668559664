VSS pin and the swapped-pins fault of the macro
===============================================

Symptom
-------

The first LEF of the macro gave vss as a 0.17 um square on li1 and metal 1,
which no router can use. The first CI run with the macro (commit ecd2783) ended
SIGNOFF FAIL in signoff/lna.toml: "fails = 'lvs' is not a check that can catch a
fault" for bias_pins_swapped.

Cause
-----

The vss label sat on the bias's guard ring over an mcon, and Magic makes a pin
from the tile under its label, which was the contact alone. The swapped-pins
fault now patches the macro's netlist, which only LVS can see, because the
simulations take the extraction of the unchanged layout. signoff/lna.toml is
of kind models and runs no LVS.

Fix
---

The vss pin is a 3 um metal 2 strap on the bias's ring, with its via1 cuts at
one end and its label at the other, so the LEF pin is 2.05 um of metal 2. The
fault moved to signoff/lna_macro.toml, whose LVS catches it, and CI on commit
c9861cf ended SIGNOFF PASS in every configuration.
