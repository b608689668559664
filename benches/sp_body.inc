* S-parameter bench without its fine pins and top netlist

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

* Enable and steering pins
ven1 en1_drive 0 dc {vdd}
ren1 en1_drive en1 1k
vst1 st1_drive 0 dc {vdd}
rst1 st1_drive st1 1k
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc {vdd}
rst2 st2_drive st2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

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

* Take every form of every mode and the unused codes, unless the deck names its own
* Codes are quoted so that the list keeps their leading zeros.
if $?sp_codes = 0
  set sp_codes = ( "110110" "111110" "110111" "111111" "111100" "111101" "100111" "101111" "100100" "101101" "110000" "110011" "000110" "011110" "111000" "111011" "000111" "011111" "100000" "101011" "000100" "011101" "000000" "011011" "110100" "110101" "100110" "101110" )
end

* Sweep each code, EN1 ST1 FN1 EN2 ST2 FN2
foreach code $sp_codes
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
  alter ven2 dc = level_en2
  alter vst2 dc = level_st2
  if $?fine_pins_open = 0
    alter vfn1 dc = level_fn1
    alter vfn2 dc = level_fn2
  end

  * Drop the old plots so that a failed sweep writes no file
  destroy all
  sp dec 100 0.1g 10g
  wrs2p sp_{$code}_wide.s2p
  destroy all
  sp lin 81 2.40g 2.48g
  wrs2p sp_{$code}_band.s2p
end
.endc
