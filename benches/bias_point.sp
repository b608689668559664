Operating point of the vcasc generator
* Device probes need the schematic's instance names, since the extraction
* renumbers devices, so this bench runs with --schematic. An extraction of
* capacitance alone would not move a DC operating point.

* Fine pins at 0
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

.include ../netlist/lna.spice
.include supply_setup.inc

.control
* HG-FP, then both ends of the supply range
* MQ carries the copy of IBIAS that MP1 and MP2 mirror into MC to make vcasc.
* ngspice gives a PMOS's vds as Vsd. The figures are kept in the const plot,
* because each op makes a plot of its own.
op
set run = $curplot
setplot const
let vcasc_v = {$run}.v(xdut.xmacro.vcasc)
let vcasc_copy_ua = 1e6*@m.xdut.xmacro.xbias.xmq.msky130_fd_pr__nfet_01v8[id]
let mp2_vsd_v = @m.xdut.xmacro.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]
let mp2_vdsat_v = abs(@m.xdut.xmacro.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mp2_margin_v = mp2_vsd_v - mp2_vdsat_v
print vcasc_v vcasc_copy_ua mp2_vsd_v mp2_vdsat_v mp2_margin_v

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
  let vcasc_copy_{$end}_supply_ua = 1e6*@m.xdut.xmacro.xbias.xmq.msky130_fd_pr__nfet_01v8[id]
  let mp2_vsd = @m.xdut.xmacro.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]
  let mp2_margin_{$end}_supply_v = mp2_vsd - abs(@m.xdut.xmacro.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  print vcasc_{$end}_supply_v vcasc_copy_{$end}_supply_ua mp2_margin_{$end}_supply_v
end
let vcasc_supply_slope = (vcasc_high_supply_v - vcasc_low_supply_v)/0.36
print vcasc_supply_slope
.endc

.end
