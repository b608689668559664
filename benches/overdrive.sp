LNA terminal voltages at -20 dBm in LG-FP

* -20 dBm available at 2.44 GHz from 50 ohm
vrf rf_drive 0 dc 0 sin(0 {2*sqrt(2*50*1e-5)} 2.44g)
rsrc rf_drive rfin 50
rload rfout 0 50

* Supply through 1 ohm and 2 nH
vvdd supply 0 dc {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* Mode pins, LG-FP (1 0 0 1 0 0)
ven1 en1_drive 0 dc {vdd}
ren1 en1_drive en1 1k
vst1 st1_drive 0 dc 0
rst1 st1_drive st1 1k
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc 0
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
* The core's inner nets go by their names in the macro's flat extraction
* (xcore_n1), because the macro is extracted as one cell.
save v(xdut.xmacro.gate) v(xdut.src) v(xdut.drain) v(vdd) v(ibias) v(xdut.xmacro.vcasc)
+ v(xdut.xmacro.casc_out1a) v(xdut.xmacro.casc_dump1a) v(xdut.xmacro.casc_out1b) v(xdut.xmacro.casc_dump1b) v(xdut.xmacro.comp1)
+ v(xdut.xmacro.casc_out2a) v(xdut.xmacro.casc_dump2a) v(xdut.xmacro.casc_out2b) v(xdut.xmacro.casc_dump2b) v(xdut.xmacro.comp2)
+ v(xdut.xmacro.xcore_n1) v(xdut.xmacro.xcore_n3a) v(xdut.xmacro.xcore_n3b) v(xdut.xmacro.xcore_n5a) v(xdut.xmacro.xcore_n5b)
+ v(xdut.xmacro.xcore_mbd) v(xdut.xmacro.xcore_cc1) v(xdut.xmacro.xcore_cc2)

* Settle 30 ns from the operating point, then 12 carrier cycles
tran 5p 34.918n 0 5p
let time_points = length(time)
print time_points
if time[length(time) - 1] < 34.9n
  echo overdrive: tran stopped early
  quit 1
end

* Peak gate-source, gate-drain and drain-source voltage of every core device
* The dummies are tied to vss on every terminal and are left out.
let window = time ge 30n

* Input devices, M1 as one node for its four halves
let peak_m1_gs = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.src))*window)
let peak_m1_gd = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.xmacro.xcore_n1))*window)
let peak_m1_ds = vecmax(abs(v(xdut.xmacro.xcore_n1) - v(xdut.src))*window)
foreach half m3a:n3a m3b:n3b m5a:n5a m5b:n5b
  strslice device $half 0 3
  strslice node $half 4 3
  let peak_{$device}_gs = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.src))*window)
  let peak_{$device}_gd = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.xmacro.xcore_{$node}))*window)
  let peak_{$device}_ds = vecmax(abs(v(xdut.xmacro.xcore_{$node}) - v(xdut.src))*window)
end

* Cascode of the fixed device
let peak_m2_gs = vecmax(abs(v(xdut.xmacro.vcasc) - v(xdut.xmacro.xcore_n1))*window)
let peak_m2_gd = vecmax(abs(v(xdut.xmacro.vcasc) - v(xdut.drain))*window)
let peak_m2_ds = vecmax(abs(v(xdut.drain) - v(xdut.xmacro.xcore_n1))*window)

* Steering pairs, one a half
foreach half m41a:m42a:1a:n3a m41b:m42b:1b:n3b m61a:m62a:2a:n5a m61b:m62b:2b:n5b
  strslice output $half 0 4
  strslice dump $half 5 4
  strslice name $half 10 2
  strslice node $half 13 3
  let peak_{$output}_gs = vecmax(abs(v(xdut.xmacro.casc_out{$name}) - v(xdut.xmacro.xcore_{$node}))*window)
  let peak_{$output}_gd = vecmax(abs(v(xdut.xmacro.casc_out{$name}) - v(xdut.drain))*window)
  let peak_{$output}_ds = vecmax(abs(v(xdut.drain) - v(xdut.xmacro.xcore_{$node}))*window)
  let peak_{$dump}_gs = vecmax(abs(v(xdut.xmacro.casc_dump{$name}) - v(xdut.xmacro.xcore_{$node}))*window)
  let peak_{$dump}_gd = vecmax(abs(v(xdut.xmacro.casc_dump{$name}) - v(vdd))*window)
  let peak_{$dump}_ds = vecmax(abs(v(vdd) - v(xdut.xmacro.xcore_{$node}))*window)
end

* Bias replica and its cascode
let peak_mb_gs = vecmax(abs(v(ibias) - 0)*window)
let peak_mb_gd = vecmax(abs(v(ibias) - v(xdut.xmacro.xcore_mbd))*window)
let peak_mb_ds = vecmax(abs(v(xdut.xmacro.xcore_mbd) - 0)*window)

let peak_mbc_gs = vecmax(abs(v(xdut.xmacro.vcasc) - v(xdut.xmacro.xcore_mbd))*window)
let peak_mbc_gd = vecmax(abs(v(xdut.xmacro.vcasc) - v(ibias))*window)
let peak_mbc_ds = vecmax(abs(v(ibias) - v(xdut.xmacro.xcore_mbd))*window)

* Compensation switches
let peak_ms1_gs = vecmax(abs(v(xdut.xmacro.comp1) - v(xdut.src))*window)
let peak_ms1_gd = vecmax(abs(v(xdut.xmacro.comp1) - v(xdut.xmacro.xcore_cc1))*window)
let peak_ms1_ds = vecmax(abs(v(xdut.xmacro.xcore_cc1) - v(xdut.src))*window)

let peak_ms2_gs = vecmax(abs(v(xdut.xmacro.comp2) - v(xdut.src))*window)
let peak_ms2_gd = vecmax(abs(v(xdut.xmacro.comp2) - v(xdut.xmacro.xcore_cc2))*window)
let peak_ms2_ds = vecmax(abs(v(xdut.xmacro.xcore_cc2) - v(xdut.src))*window)

* Take the largest
let overdrive_lgfp_v = 0
foreach device m1 m3a m3b m5a m5b m2 m41a m42a m41b m42b m61a m62a m61b m62b mb mbc ms1 ms2
  foreach pair gs gd ds
    let peak = peak_{$device}_{$pair}
    let overdrive_lgfp_v = overdrive_lgfp_v + (peak - overdrive_lgfp_v)*(peak gt overdrive_lgfp_v)
    print peak_{$device}_{$pair}
  end
end
print overdrive_lgfp_v
.endc

.end
