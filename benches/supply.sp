LNA supply current in every mode code

* Fine pins at 0
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

.include ../netlist/lna.spice
.include supply_body.inc

.end
