LNA supply current with FN1 and FN2 open

* Fine pins open
* Nothing outside the IP reaches FN1 and FN2, so their pull-downs alone must
* hold them at 0.

.include ../netlist/lna.spice
.include supply_body.inc

.end
