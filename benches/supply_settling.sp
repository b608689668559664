LNA supply current settling through every mode code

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
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
save i(vvdd)
set failed = 0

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
.endc

.end
