Replica source tied through the substrate
=========================================

Symptom
-------

LVS of the first drawing that matched by device count failed with "the
device at (67.405, 1.5) reaches the rest of its net only through the well
or substrate: join them with metal" (``signoff run signoff/lna_core.toml
--only drc,lvs``). The device is MB, the bias replica at the centre of the
input row.

Cause
-----

MB's source strips were tied on local interconnect to a p-tap under the
device and reached vss only through the substrate. The end dummies were
drawn the same way. A tie through the substrate is not a connection that
LVS accepts.

Fix
---

The tap under MB and the taps under both dummies are strapped on metal 1
to the bottom side of the guard ring, which carries the vss label.
