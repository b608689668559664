LNA S-parameters with 5 fF from drain to gate

* Fine pins
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

.include ../netlist/lna.spice
.include sp_body.inc

* Drain to gate coupling
* The gate is a net inside the macro, reached by its flattened name. The
* capacitor stands for coupling that the extraction would miss, so it is ideal.
cfb xdut.drain xdut.xmacro.gate 5f

.end
