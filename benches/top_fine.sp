Whole LNA from the HG-FP operating point, each new mode in turn
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

* supply and bias at their full values from the start
vsup sup 0 dc {vdd}
rsup sup supl 1
lsup supl vdd 2n
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* -40 dBm available at 2.44 GHz from 50 ohm
vrf src 0 sin(0 {2*sqrt(2*50*1e-7)} 2.44g 0 0 0)
rsrc src rfin 50
rload rfout 0 50

* mode pins, HG-FP for 100 ns, then one form of each new mode for 400 ns
* Codes in turn, EN1 ST1 FN1 EN2 ST2 FN2: 110110 (HG-FP), 111110 (FP35),
* 111111 (FP30), 111100 (FP25), 111000 (MP25).
ven1 pen1 0 dc {vdd}
vst1 pst1 0 dc {vdd}
vfn1 pfn1 0 pwl(0 0 100n 0 101n {vdd})
ven2 pen2 0 pwl(0 {vdd} 1300n {vdd} 1301n 0)
vst2 pst2 0 pwl(0 {vdd} 900n {vdd} 901n 0)
vfn2 pfn2 0 pwl(0 0 500n 0 501n {vdd} 900n {vdd} 901n 0)
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpfn1 pfn1 fn1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k
rpfn2 pfn2 fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.control
save v(rfout) v(xdut.xmacro.vcasc) v(xdut.xmacro.gate) i(vsup)

* run from the HG-FP operating point
* The 20 ps step cap over 1700 ns gives at least 85,000 time points, and the
* edges add a few dozen (85,032 at tt on the extracted core).
tran 20p 1700n 0 20p
set run = $curplot
let time_points = length(time)
print time_points
let run_end = time[length(time) - 1]
if run_end < 1699.999n
  echo top_fine: tran stopped early
  quit 1
end
let vcasc = v(xdut.xmacro.vcasc)
let gate = v(xdut.xmacro.gate)
let supply = -i(vsup)

* Settling of each new mode
* Each value 150 ns after a change is averaged over five carrier cycles and
* compared with the last 25 ns (61 cycles) before the next change. Every
* average is preset out of range, since a failed meas keeps the value before.
set failed = 0
let vcasc_settle_err_pct = 0
let gate_settle_err_pct = 0
let supply_settle_err_pct = 0
let change = 100n
foreach mode fp35 fp30 fp25 mp25
  let early_start = change + 148.97541n
  let early_stop = change + 151.02459n
  let settled_start = change + 375n
  let settled_stop = change + 400n
  foreach name vcasc gate supply
    let early_value = -1e30
    let settled_value = -1e30
    meas tran early_value avg $name from=$&early_start to=$&early_stop
    meas tran settled_value avg $name from=$&settled_start to=$&settled_stop
    if early_value <= -1e29
      echo top_fine: no early average of $name for $mode
      set failed = 1
    end
    if settled_value <= -1e29
      echo top_fine: no settled average of $name for $mode
      set failed = 1
    end
    let error = 100*abs(early_value/settled_value - 1)
    let {$name}_{$mode}_settle_err_pct = error
    let {$name}_{$mode}_settled = settled_value
    print {$name}_{$mode}_settle_err_pct
    let worst = {$name}_settle_err_pct
    if error > worst
      let {$name}_settle_err_pct = error
    end
  end
  let vcasc_{$mode}_v = vcasc_{$mode}_settled
  let gate_{$mode}_v = gate_{$mode}_settled
  let supply_{$mode}_ma = 1e3*supply_{$mode}_settled
  print vcasc_{$mode}_v gate_{$mode}_v supply_{$mode}_ma
  let change = change + 400n
end
if $failed = 1
  quit 1
end
print vcasc_settle_err_pct gate_settle_err_pct supply_settle_err_pct

* output windows, 61 carrier cycles on a 32-point-a-cycle grid
* Cubic interpolation keeps the grid error near 0.001 dB, as in the top bench.
set polydegree = 3
set wr_vecnames
set numdgt = 15
foreach window 110110:75n 111110:475n 111111:875n 111100:1275n 111000:1675n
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
