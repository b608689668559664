Whole LNA from power-up, HG-FP, then LG-LP
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

* supply and bias, ramped together from zero
* The transient starts from zero state and follows the pwl. The dc values
* serve the operating point after it, which is the settled LG-LP state.
vsup sup 0 dc {vdd} pwl(0 0 50n {vdd})
rsup sup supl 1
lsup supl vdd 2n
iibias 0 ibias dc 100u pwl(0 0 50n 100u)
ribias ibias 0 1meg

* -40 dBm available at 2.44 GHz from 50 ohm
vrf src 0 sin(0 {2*sqrt(2*50*1e-7)} 2.44g 0 0 0)
rsrc src rfin 50
rload rfout 0 50

* mode pins, HG-FP from power-up, LG-LP from 600 ns
* Every pin falls at once, so both branches are disabled together.
ven1 pen1 0 dc 0 pwl(0 0 50n {vdd} 600n {vdd} 601n 0)
vst1 pst1 0 dc 0 pwl(0 0 50n {vdd} 600n {vdd} 601n 0)
ven2 pen2 0 dc 0 pwl(0 0 50n {vdd} 600n {vdd} 601n 0)
vst2 pst2 0 dc 0 pwl(0 0 50n {vdd} 600n {vdd} 601n 0)
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k

* fine pins at 0 throughout
vfn1 pfn1 0 dc 0
vfn2 pfn2 0 dc 0
rpfn1 pfn1 fn1 1k
rpfn2 pfn2 fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.control
save v(rfout) v(xdut.xmacro.vcasc) v(xdut.xmacro.gate) i(vsup)

* run from zero state
* The 20 ps step cap over 775 ns gives at least 38,750 time points, and the
* edges add a few dozen.
tran 20p 775n 0 20p uic
set run = $curplot
let time_points = length(time)
print time_points
let run_end = time[length(time) - 1]
if run_end < 774.999n
  echo top: tran stopped early
  quit 1
end
let vcasc = v(xdut.xmacro.vcasc)
let gate = v(xdut.xmacro.gate)
let supply = -i(vsup)
set failed = 0

* settled bias, HG-FP window
* Each average is preset out of range, since a failed meas keeps the value
* before.
let vcasc_v = -1e30
let gate_v = -1e30
meas tran vcasc_v avg vcasc from=575n to=600n
meas tran gate_v avg gate from=575n to=600n

* bias 300 ns after power-up, averaged over five carrier cycles
let vcasc_300ns_v = -1e30
let gate_300ns_v = -1e30
meas tran vcasc_300ns_v avg vcasc from=298.97541n to=301.02459n
meas tran gate_300ns_v avg gate from=298.97541n to=301.02459n

* LG-LP 150 ns after the change, averaged over five carrier cycles
let vcasc_lglp_early = -1e30
let gate_lglp_early = -1e30
let supply_lglp_early = -1e30
meas tran vcasc_lglp_early avg vcasc from=748.97541n to=751.02459n
meas tran gate_lglp_early avg gate from=748.97541n to=751.02459n
meas tran supply_lglp_early avg supply from=748.97541n to=751.02459n
foreach name vcasc_v gate_v vcasc_300ns_v gate_300ns_v vcasc_lglp_early gate_lglp_early supply_lglp_early
  if $name <= -1e29
    echo top: no average for $name
    set failed = 1
  end
end
if $failed = 1
  quit 1
end
let vcasc_settle_err_pct = 100*abs(vcasc_300ns_v/vcasc_v - 1)
let gate_settle_err_pct = 100*abs(gate_300ns_v/gate_v - 1)
print vcasc_settle_err_pct gate_settle_err_pct

* settled LG-LP from its operating point
* The sources take their dc values here: full supply and IBIAS, every pin at 0.
op
strcmp stale $curplot $run
if $stale = 0
  echo top: no LG-LP operating point
  quit 1
end
let vcasc_lglp_v = v(xdut.xmacro.vcasc)
let gate_lglp_v = v(xdut.xmacro.gate)
let supply_lglp_ma = -1e3*i(vsup)
print vcasc_lglp_v gate_lglp_v supply_lglp_ma
let vcasc_lglp_settle_err_pct = 100*abs({$run}.vcasc_lglp_early/vcasc_lglp_v - 1)
let gate_lglp_settle_err_pct = 100*abs({$run}.gate_lglp_early/gate_lglp_v - 1)
let supply_lglp_settle_err_pct = 100*abs(1e3*{$run}.supply_lglp_early/supply_lglp_ma - 1)
print vcasc_lglp_settle_err_pct gate_lglp_settle_err_pct supply_lglp_settle_err_pct

* output windows, 61 carrier cycles on a 32-point-a-cycle grid
* Cubic interpolation keeps the grid error near 0.001 dB, where linearize
* loses about 0.07 dB at this step.
set polydegree = 3
set wr_vecnames
set numdgt = 15
foreach window 110110:575n 000000:750n
  strslice code $window 0 6
  strslice start $window 7 6
  setplot new
  let time = $start + vector(1952)*25n/1952
  setscale time
  let rfout = interpolate({$run}.v(rfout))
  wrdata tone_{$code}.txt rfout
end
.endc

.end
