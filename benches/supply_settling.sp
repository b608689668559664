LNA supply current and settling through every mode code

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

* Fine pins at 0
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

* Enable and steering pins, one code every 600 ns
* Codes in turn, EN1 ST1 FN1 EN2 ST2 FN2: 110110 110000 110010 000110 010110
* 000000 010010 100000 100010 000100 010100 100100, so that each mode of the
* specification is entered with its ignored steering bits at 0 and at 1.
ven1 en1_drive 0 pwl(0n {vdd} 1800n {vdd} 1801n 0 4200n 0 4201n {vdd}
+ 5400n {vdd} 5401n 0 6600n 0 6601n {vdd})
vst1 st1_drive 0 pwl(0n {vdd} 1800n {vdd} 1801n 0 2400n 0 2401n {vdd}
+ 3000n {vdd} 3001n 0 3600n 0 3601n {vdd} 4200n {vdd} 4201n 0 6000n 0
+ 6001n {vdd} 6600n {vdd} 6601n 0)
ven2 en2_drive 0 pwl(0n {vdd} 600n {vdd} 601n 0 1800n 0 1801n {vdd}
+ 3000n {vdd} 3001n 0 5400n 0 5401n {vdd})
vst2 st2_drive 0 pwl(0n {vdd} 600n {vdd} 601n 0 1200n 0 1201n {vdd}
+ 3000n {vdd} 3001n 0 3600n 0 3601n {vdd} 4200n {vdd} 4201n 0 4800n 0
+ 4801n {vdd} 5400n {vdd} 5401n 0)
ren1 en1_drive en1 1k
rst1 st1_drive st1 1k
ren2 en2_drive en2 1k
rst2 st2_drive st2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/ind_q10.spice

.control
save i(vvdd) v(vdd) v(ibias) v(xdut.vcasc)
let supply_volts = @vvdd[dc]
let bias_amps = @iibias[dc]
set failed = 0

* Bias operating point in the first code (HG-FP)
* MQ carries the copy of IBIAS that MP1 and MP2 mirror into MC to make vcasc.
* ngspice gives a PMOS's vds as Vsd. The figures are kept in the const plot,
* because each op makes a plot of its own.
op
set run = $curplot
setplot const
let vcasc_v = {$run}.v(xdut.vcasc)
let vcasc_copy_ua = 1e6*@m.xdut.xbias.xmq.msky130_fd_pr__nfet_01v8[id]
let mp2_vsd_v = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]
let mp2_vdsat_v = abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mp2_margin_v = mp2_vsd_v - mp2_vdsat_v
print vcasc_v vcasc_copy_ua mp2_vsd_v mp2_vdsat_v mp2_margin_v

* Repeat at both ends of the supply range, for vcasc's slope against VDD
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
  let vcasc_{$end}_supply_v = {$run}.v(xdut.vcasc)
  let vcasc_copy_{$end}_supply_ua = 1e6*@m.xdut.xbias.xmq.msky130_fd_pr__nfet_01v8[id]
  let mp2_vsd = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]
  let mp2_margin_{$end}_supply_v = mp2_vsd - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  print vcasc_{$end}_supply_v vcasc_copy_{$end}_supply_ua mp2_margin_{$end}_supply_v
end
let vcasc_supply_slope = (vcasc_high_supply_v - vcasc_low_supply_v)/0.36
print vcasc_supply_slope

* Restore the corner's supply for the run
alter vvdd dc = supply_volts

* Run all codes from the operating point
* The 100 ps step cap over 7.2 us gives about 72,000 time points.
tran 100p 7200n 0 100p
let time_points = length(time)
print time_points
let run_end = time[length(time) - 1]
if run_end < 7199.999n
  echo supply_settling: tran stopped early
  quit 1
end
let vdd_amps = -i(vvdd)
let headroom = v(vdd) - v(ibias)

* Average each code early and settled
* The early window is 150 to 180 ns after the change and only feeds the
* settling figure. The settled window is the last 30 ns of each 600 ns slot,
* so that the currents are compared steady even where the bias recovers
* slowly. Each average is preset out of range, since a failed meas keeps the
* value of the one before, and a window past the end of the run reads zero.
let slot = 0
foreach code 110110 110000 110010 000110 010110 000000 010010 100000 100010 000100 010100 100100
  foreach window early settled
    strcmp differs $window early
    if $differs = 0
      let window_start = slot*600n + 150n
    else
      let window_start = slot*600n + 570n
    end
    let window_stop = window_start + 30n
    let window_amps = 1e30
    meas tran window_amps avg vdd_amps from=$&window_start to=$&window_stop
    set valid = 0
    if window_stop <= run_end
      if window_amps > 0
        if window_amps < 1
          set valid = 1
        end
      end
    end
    if $valid = 0
      echo supply_settling: no $window average for code $code
      set failed = 1
    end
    let {$window}_{$code}_amps = window_amps
  end

  * Headroom of the IBIAS pin under VDD, settled window
  let headroom_volts = -1
  meas tran headroom_volts avg headroom from=$&window_start to=$&window_stop
  if headroom_volts <= -1
    echo supply_settling: no headroom average for code $code
    set failed = 1
  end
  let headroom_{$code}_v = headroom_volts
  let slot = slot + 1
end
if $failed = 1
  quit 1
end

* Print the settled VDD current of each code
foreach code 110110 110000 110010 000110 010110 000000 010010 100000 100010 000100 010100 100100
  let current_{$code}_ma = 1e3*settled_{$code}_amps
  print current_{$code}_ma
end

* Find the worst distance from settled, 150 ns after a change
let settling_error_pct = 0
foreach code 110000 110010 000110 010110 000000 010010 100000 100010 000100 010100 100100
  let error = 100*abs(early_{$code}_amps/settled_{$code}_amps - 1)
  if error > settling_error_pct
    let settling_error_pct = error
  end
end
print settling_error_pct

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

.end
