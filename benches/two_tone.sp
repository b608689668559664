LNA two-tone intermodulation in LG-FP and HG-FP

* Two equal tones at 2.43 and 2.45 GHz from 50 ohm, amplitudes set per run
vtone1 source tone_mid dc 0 sin(0 0 2.43g)
vtone2 tone_mid 0 dc 0 sin(0 0 2.45g)
rsrc source rfin 50
rload rfout 0 50

* Supply through 1 ohm and 2 nH
vvdd supply 0 dc {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* Mode pins, set per run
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

.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
save v(source) v(rfout)
let high = @vvdd[dc]

set wr_singlescale
set wr_vecnames
set polydegree = 3
option numdgt=15

* Tighten reltol to 1e-4
* At the default the Newton tolerance leaves an error near -65 dBc at the
* output, as large as the products at -30 dBm.
option reltol=1e-4

* Run LG-FP and HG-FP at two levels each
* A level is the available power of each tone in dBm below 0 dBm.
foreach code 100100 110110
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

  foreach level 30 24
    setplot const
    let tone_amplitude = 2*sqrt(2*50*1e-3*10^(-$level/10))
    alter @vtone1[sin] = [ 0 $&tone_amplitude 2.43g ]
    alter @vtone2[sin] = [ 0 $&tone_amplitude 2.45g ]

    * Settle 40 ns from the operating point, then keep a window of 100 ns
    * The window holds 243 and 245 tone cycles and 241 and 247 cycles of the
    * third-order products. Points are kept from 39 ns so that the cubic fit
    * has neighbours on both sides of the window's first sample.
    destroy all
    tran 12.5p 140n 39n 12.5p
    let time_points = length(time)
    print time_points
    if time[length(time) - 1] < 139.999n
      echo two_tone: tran stopped early for code $code at -$level dBm
      quit 1
    end

    * Resample on 8000 points at 12.5 ps
    * Cubic interpolation is used because linearize reads the tones about
    * 0.03 dB low at this step.
    set run = $curplot
    setplot new
    let time = 40n + vector(8000)*12.5p
    setscale time
    let source = interpolate({$run}.v(source))
    let rfout = interpolate({$run}.v(rfout))
    wrdata two_tone_{$code}_minus{$level}dbm_source.txt source
    wrdata two_tone_{$code}_minus{$level}dbm_rfout.txt rfout
  end
end
.endc

.end
