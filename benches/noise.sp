LNA noise figure at 2.44 GHz in every mode

* Source at 290 K and noiseless load
* ngspice 45 adds TNOM (27 C) to a resistor's instance temp in its noise,
* so -10.15 C gives a 290 K source. The probe run below checks it.
vsrc rf_drive 0 dc 0 ac 1
rsrc rf_drive rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

* Supply through 1 ohm and 2 nH
vvdd supply 0 dc {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* Mode pins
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

* Source probe, a copy of the source into a noiseless load
vprobe probe_drive 0 dc 0 ac 1
rprobe probe_drive probe 50 temp=-10.15
rprobe_load probe 0 50 noisy=0

.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
option numdgt=12
let high = @vvdd[dc]

* Run each code, EN1 ST1 FN1 EN2 ST2 FN2, ignored bits at 0 and at 1
foreach code 110110 111110 110111 111111 111100 111101 100111 101111 100100 101101 110000 110011 000110 011110 111000 111011 000111 011111 100000 101011 000100 011101 000000 011011
  setplot const
  let code_value = $code
  let level_en1 = high*floor(code_value/100000)
  let level_st1 = high*(floor(code_value/10000) - 10*floor(code_value/100000))
  let level_fn1 = high*(floor(code_value/1000) - 10*floor(code_value/10000))
  let level_en2 = high*(floor(code_value/100) - 10*floor(code_value/1000))
  let level_st2 = high*(floor(code_value/10) - 10*floor(code_value/100))
  let level_fn2 = high*(code_value - 10*floor(code_value/10))
  alter ven1 dc = level_en1
  alter vst1 dc = level_st1
  alter vfn1 dc = level_fn1
  alter ven2 dc = level_en2
  alter vst2 dc = level_st2
  alter vfn2 dc = level_fn2

  * Drop the old plots so that a failed run writes no file
  destroy all
  noise v(rfout) vsrc lin 1 2.44g 2.44g
  setplot noise1
  wrdata noise_{$code}.txt inoise_spectrum
end

* Check the source temperature
destroy all
noise v(probe) vprobe lin 1 2.44g 2.44g
setplot noise1
wrdata noise_probe.txt inoise_spectrum
.endc

.end
