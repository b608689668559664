LNA supply current and S-parameters of all 64 pin codes

* RF ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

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
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc {vdd}
rst2 st2_drive st2 1k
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

.csparam rbase=50

.control
* Keep the default save, because with any save list the sp analysis
* stores no S-parameters and wrs2p writes nothing
let high = @vvdd[dc]
let bias_amps = @iibias[dc]
set numdgt = 12

* Apply every code, EN1 ST1 FN1 EN2 ST2 FN2
foreach code 000000 000001 000010 000011 000100 000101 000110 000111 001000 001001 001010 001011 001100 001101 001110 001111 010000 010001 010010 010011 010100 010101 010110 010111 011000 011001 011010 011011 011100 011101 011110 011111 100000 100001 100010 100011 100100 100101 100110 100111 101000 101001 101010 101011 101100 101101 101110 101111 110000 110001 110010 110011 110100 110101 110110 110111 111000 111001 111010 111011 111100 111101 111110 111111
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

  * Supply current, VDD current plus IBIAS
  * A failed op leaves const as the current plot, so the code then gets no line.
  destroy all
  op
  strcmp stale $curplot const
  if $stale = 0
    echo codes: no operating point for code $code
  else
    let supply_{$code}_amps = bias_amps - i(vvdd)
    print supply_{$code}_amps >> codes_current.txt

    * Fine-pin pull-down current from a high pin
    strcmp both_fine $code 111111
    if $both_fine = 0
      let fn1_pulldown_ua = -1e6*i(vfn1)
      let fn2_pulldown_ua = -1e6*i(vfn2)
      print fn1_pulldown_ua fn2_pulldown_ua
    end
  end

  * S-parameters at the band's edges and centre
  destroy all
  sp lin 3 2.40g 2.48g
  wrs2p codes_{$code}.s2p
end
.endc

.end
