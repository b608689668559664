LNA supply ripple sidebands in HG-FP

* Carrier of -40 dBm available at 2.448 GHz from 50 ohm
vrf rf_drive 0 dc 0 sin(0 {2*sqrt(2*50*1e-7)} 2.448g)
rsrc rf_drive rfin 50
rload rfout 0 50

* Supply with 20 mV at 16 MHz, through 1 ohm and 2 nH
vvdd supply 0 dc {vdd} sin({vdd} 20m 16meg)
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* Mode pins, HG-FP (1 1 0 1 1 0)
ven1 en1_drive 0 dc {vdd}
ren1 en1_drive en1 1k
vst1 st1_drive 0 dc {vdd}
rst1 st1_drive st1 1k
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc {vdd}
rst2 st2_drive st2 1k
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
save v(rfout)

* Settle 62.5 ns, then keep 5000 samples at 12.5 ps
* The stop time is one step short of 125 ns, so that the grid holds
* exactly 5000 points (153 carrier cycles and one ripple cycle).
tran 12.5p 124.9875n 62.5n 12.5p
let time_points = length(time)
print time_points
linearize v(rfout)

set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata ripple_rfout.txt v(rfout)
.endc

.end
