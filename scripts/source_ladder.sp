LNA in HG-FP with a schematic core whose source bus is a hand resistor ladder

* Corner models and the core variant, written into the run folder by scripts/source_ladder.py
.include corner.spice
.include lna_core_ladder.spice

* RF ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* Supply through 1 ohm and 2 nH
vvdd supply 0 dc {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* Mode pins at HG-FP, EN1 ST1 FN1 EN2 ST2 FN2 = 1 1 0 1 1 0
ven1 en1_drive 0 dc {vdd}
ren1 en1_drive en1 1k
vst1 st1_drive 0 dc {vdd}
rst1 st1_drive st1 1k
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc {vdd}
rst2 st2_drive st2 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.include ../netlist/lna.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
set num_threads=1

* Core current in LS, and each input piece's share
op
let core_ma = 1000*i(v.xdut.xmacro.xcore.vsense)
echo "core_current_ma = $&core_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece1)
echo "piece1_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece2)
echo "piece2_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece3)
echo "piece3_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece4)
echo "piece4_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece5)
echo "piece5_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece6)
echo "piece6_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece7)
echo "piece7_ma = $&piece_ma"
let piece_ma = 1000*i(v.xdut.xmacro.xcore.vpiece8)
echo "piece8_ma = $&piece_ma"

* S21 at the band centre
sp lin 1 2.44g 2.44g
let s21 = db(s_2_1)
echo "s21_db = $&s21"
.endc

.end
