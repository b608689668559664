* Supply bench without its fine pins
.include supply_setup.inc

.control
* The core's inner nets go by their names in the macro's flat extraction
* (xcore_n1), because the macro is extracted as one cell.
save i(vvdd) v(vdd) v(ibias) v(xdut.xmacro.vcasc) v(xdut.xmacro.xcore_n3a) v(xdut.xmacro.xcore_n3b) v(xdut.xmacro.xcore_n5a) v(xdut.xmacro.xcore_n5b)
let supply_volts = @vvdd[dc]
let bias_amps = @iibias[dc]
set failed = 0

* vcasc in the first code (HG-FP), then at both ends of the supply range
* The figures are kept in the const plot, because each op makes a plot of its own.
op
set run = $curplot
setplot const
let vcasc_v = {$run}.v(xdut.xmacro.vcasc)
print vcasc_v
foreach end low high
  strcmp differs $end low
  if $differs = 0
    alter vvdd dc = 1.62
  else
    alter vvdd dc = 1.98
  end
  op
  set run = $curplot
  setplot const
  let vcasc_{$end}_supply_v = {$run}.v(xdut.xmacro.vcasc)
  print vcasc_{$end}_supply_v
end
let vcasc_supply_slope = (vcasc_high_supply_v - vcasc_low_supply_v)/0.36
print vcasc_supply_slope

* Stress a disabled branch's dump cascode at 1.98 V
* A disabled branch's input device holds its drain node at 0 V, so that
* branch's dump cascode takes the whole supply from drain to source. LG-LP
* disables both branches and MG-MP through branch 1 disables branch 2. The
* dump drains sit on the core's vdd pin, which is the net vdd here.
alter vvdd dc = 1.98
let disabled_dump_vds_v = -1
let dump_halves = 0
foreach code 000000 110000
  strslice bit $code 0 1
  let level = 1.98*$bit
  alter ven1 dc = level
  strslice bit $code 1 1
  let level = 1.98*$bit
  alter vst1 dc = level
  strslice bit $code 3 1
  let level = 1.98*$bit
  alter ven2 dc = level
  strslice bit $code 4 1
  let level = 1.98*$bit
  alter vst2 dc = level
  destroy all
  op
  set run = $curplot
  setplot const
  strcmp stale $run const
  if $stale = 0
    echo supply: no operating point for code $code at 1.98 V
    quit 1
  end
  foreach half 3a 3b 5a 5b
    strslice branch $half 0 1
    if $branch = 3
      strslice bit $code 0 1
    else
      strslice bit $code 3 1
    end
    if $bit = 0
      let vds = {$run}.v(vdd) - {$run}.v(xdut.xmacro.xcore_n{$half})
      if vds > disabled_dump_vds_v
        let disabled_dump_vds_v = vds
      end
      let dump_halves = dump_halves + 1
    end
  end
end
if dump_halves < 6
  echo supply: dump cascode stress read on too few halves
  quit 1
end
print disabled_dump_vds_v

* Restore the corner's supply
alter vvdd dc = supply_volts

* Settle each code and run a short transient from it
* Each code's pin levels make a DC state. The transient starts from its
* operating point (no uic) and gives the currents, because a failed
* operating point would otherwise pass unseen. 20 steps of 100 ps make
* 30 time points a code, and the last 1 ns is averaged.
let high = supply_volts
let time_points = 0
foreach code 110110 110000 110010 000110 010110 000000 010010 100000 100010 000100 010100 100100
  strslice bit $code 0 1
  let level = high*$bit
  alter ven1 dc = level
  strslice bit $code 1 1
  let level = high*$bit
  alter vst1 dc = level
  strslice bit $code 3 1
  let level = high*$bit
  alter ven2 dc = level
  strslice bit $code 4 1
  let level = high*$bit
  alter vst2 dc = level
  destroy all
  tran 100p 2n 0 100p
  set run = $curplot
  strcmp stale $run const
  if $stale = 0
    echo supply: no transient for code $code
    quit 1
  end

  * Average the VDD current and the IBIAS headroom
  * Each average is preset out of range, since a failed meas keeps its old
  * value, and the run's end is checked, since ngspice cuts a window short.
  let run_end = time[length(time) - 1]
  let vdd_amps = -i(vvdd)
  let headroom = v(vdd) - v(ibias)
  let window_amps = 1e30
  meas tran window_amps avg vdd_amps from=1n to=2n
  let headroom_volts = -1
  meas tran headroom_volts avg headroom from=1n to=2n
  set valid = 0
  if run_end >= 1.999n
    if window_amps > 0
      if window_amps < 1
        set valid = 1
      end
    end
  end
  if $valid = 0
    echo supply: no current average for code $code
    set failed = 1
  end
  if headroom_volts <= -1
    echo supply: no headroom average for code $code
    set failed = 1
  end

  * Keep the figures in the const plot
  setplot const
  let settled_{$code}_amps = {$run}.window_amps
  let headroom_{$code}_v = {$run}.headroom_volts
  let time_points = time_points + length({$run}.time)
end
if $failed = 1
  quit 1
end
print time_points

* Print the VDD current of each code
foreach code 110110 110000 110010 000110 010110 000000 010010 100000 100010 000100 010100 100100
  let current_{$code}_ma = 1e3*settled_{$code}_amps
  print current_{$code}_ma
end

* Add the bias source value
let total_hgfp = settled_110110_amps + bias_amps
let total_000000 = settled_000000_amps + bias_amps
let total_010010 = settled_010010_amps + bias_amps

* Print HG-FP power and core current
let core_current_ma = 1e3*settled_110110_amps
let power_hgfp_mw = 1e3*supply_volts*total_hgfp
print core_current_ma power_hgfp_mw

* Take the worse LG-LP form
let lglp_current_pct = 100*total_000000/total_hgfp
if total_010010 > total_000000
  let lglp_current_pct = 100*total_010010/total_hgfp
end
print lglp_current_pct

* Find the largest spread between modes of equal power
let equal_current_pct = 0
foreach pair 110110:100100 110000:100000 110000:100010 110010:100000 110010:100010 000110:000100 000110:010100 010110:000100 010110:010100
  strslice first $pair 0 6
  strslice second $pair 7 6
  let current_a = settled_{$first}_amps + bias_amps
  let current_b = settled_{$second}_amps + bias_amps
  let larger = current_a
  if current_b > current_a
    let larger = current_b
  end
  let spread = 100*abs(current_a - current_b)/larger
  if spread > equal_current_pct
    let equal_current_pct = spread
  end
end
print equal_current_pct

* Find the least IBIAS headroom over every code
let ibias_headroom_v = 10
foreach code 110110 110000 110010 000110 010110 000000 010010 100000 100010 000100 010100 100100
  let headroom_volts = headroom_{$code}_v
  if headroom_volts < ibias_headroom_v
    let ibias_headroom_v = headroom_volts
  end
end
print ibias_headroom_v
.endc
