Compensation step short on the redrawn core
===========================================

Symptom
-------

After the core was redrawn for the split branches, the cgate bench at tt on
the extracted core read 924.14 fF with branch 1 enabled and its switch open,
and 923.36 fF with the branch disabled and its switch closed. The two states
were 0.78 fF apart, against the 0.2 fF that keeps the input resonance in
place (``make layout``, then ``signoff sim signoff/lna.toml cgate --corner
tt``).

Cause
-----

The redrawn core loads the gate and the branch drains with other wiring than
the first drawing. Every input finger now has two licons at each gate end on
a taller poly bar, and each half of a branch has a drain track of its own.
On its extraction a disabled unit loses 18.5 fF of gate capacitance, while
the 3.6 um capacitors stepped 17.7 fF.

Fix
---

XCC1 and XCC2 are now 3.66 um squares, in the netlist and in the layout. The
cgate bench at tt on the extracted core reads 924.42 fF in both states, and
the switched step is 18.5 fF.
