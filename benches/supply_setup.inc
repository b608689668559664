* Supply bench sources and the LNA, without its fine pins

* Supply through 1 ohm and 2 nH
vvdd supply 0 dc {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* RF ports, idle
rsrc rfin 0 50
rload rfout 0 50

* Enable and steering pins, HG-FP until the codes are applied
* The including deck holds FN1 and FN2 at 0 or leaves them open. The codes
* bench covers the fine pins in every code, and the supply_settling bench the
* changes from one code to the next.
ven1 en1_drive 0 dc {vdd}
vst1 st1_drive 0 dc {vdd}
ven2 en2_drive 0 dc {vdd}
vst2 st2_drive 0 dc {vdd}
ren1 en1_drive en1 1k
rst1 st1_drive st1 1k
ren2 en2_drive en2 1k
rst2 st2_drive st2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

