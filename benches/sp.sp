LNA S-parameters in every mode code

* Fine pins
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

.include ../netlist/lna.spice
.include sp_body.inc

.end
