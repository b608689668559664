Whole LNA from power-up, every specified mode in turn
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

* supply and bias, ramped together from zero
vsup sup 0 pwl(0 0 50n {vdd})
rsup sup supl 1
lsup supl vdd 2n
iibias 0 ibias pwl(0 0 50n 100u)
ribias ibias 0 1meg

* -40 dBm available at 2.44 GHz from 50 ohm
vrf src 0 sin(0 {2*sqrt(2*50*1e-7)} 2.44g 0 0 0)
rsrc src rfin 50
rload rfout 0 50

* mode pins, HG-FP from power-up, then each code for 150 ns plus its window
* An ignored steering bit is flipped 5 ns before a second window of the same
* mode, with no settling time, because flipping it must change nothing.
ven1 pen1 0 pwl(0 0 50n {vdd} 805n {vdd} 806n 0 1215n 0 1216n {vdd}
+ 1420n {vdd} 1421n 0 1625n 0 1626n {vdd})
vst1 pst1 0 pwl(0 0 50n {vdd} 805n {vdd} 806n 0 980n 0 981n {vdd}
+ 1010n {vdd} 1011n 0 1185n 0 1186n {vdd} 1215n {vdd} 1216n 0
+ 1595n 0 1596n {vdd} 1625n {vdd} 1626n 0)
ven2 pen2 0 pwl(0 0 50n {vdd} 600n {vdd} 601n 0 805n 0 806n {vdd}
+ 1010n {vdd} 1011n 0 1420n 0 1421n {vdd})
vst2 pst2 0 pwl(0 0 50n {vdd} 600n {vdd} 601n 0 775n 0 776n {vdd}
+ 1010n {vdd} 1011n 0 1185n 0 1186n {vdd} 1215n {vdd} 1216n 0
+ 1390n 0 1391n {vdd} 1420n {vdd} 1421n 0)
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k

* fine pins at 0 throughout, the new modes have a deck of their own
vfn1 pfn1 0 dc 0
vfn2 pfn2 0 dc 0
rpfn1 pfn1 fn1 1k
rpfn2 pfn2 fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.control
save v(rfout) v(xdut.xmacro.vcasc) v(xdut.xmacro.gate)

* run from zero state
* The 20 ps step cap over 1800 ns gives at least 90,000 time points, and
* the edges add under a hundred at tt, which keeps the run under 100,000.
* At this step the tone gain reads about 0.04 dB under an AC run at the
* same bias.
tran 20p 1800n 0 20p uic
set run = $curplot
let time_points = length(time)
print time_points

* settled bias, HG-FP window
meas tran vcasc_v avg v(xdut.xmacro.vcasc) from=575n to=600n
meas tran gate_v avg v(xdut.xmacro.gate) from=575n to=600n

* bias 300 ns after power-up, averaged over five carrier cycles
meas tran vcasc_300ns_v avg v(xdut.xmacro.vcasc) from=298.97541n to=301.02459n
meas tran gate_300ns_v avg v(xdut.xmacro.gate) from=298.97541n to=301.02459n
let vcasc_settle_err_pct = 100*abs(vcasc_300ns_v/vcasc_v - 1)
let gate_settle_err_pct = 100*abs(gate_300ns_v/gate_v - 1)
print vcasc_settle_err_pct gate_settle_err_pct

* output windows, 61 carrier cycles on a 32-point-a-cycle grid
* Cubic interpolation keeps the grid error near 0.001 dB, where linearize
* loses about 0.07 dB at this step.
set polydegree = 3
set wr_vecnames
set numdgt = 15
if time[length(time) - 1] < 1799.999n
  echo tran stopped early, no windows written
else
  foreach window 110110:575n 110000:750n 110010:780n 000110:955n 010110:985n 000000:1160n 010010:1190n 100000:1365n 100010:1395n 000100:1570n 010100:1600n 100100:1775n
    strslice code $window 0 6
    strslice start $window 7 6
    setplot new
    let time = $start + vector(1952)*25n/1952
    setscale time
    let rfout = interpolate({$run}.v(rfout))
    wrdata tone_{$code}.txt rfout
  end
end
.endc

.end
