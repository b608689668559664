LNA S-parameters with 5 fF from drain to gate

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
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc {vdd}
rst2 st2_drive st2 1k

xdut rfin rfout en1 st1 en2 st2 ibias vdd 0 lna

* Top level inline, with 5 fF from the drain net to the gate net
* The deck holds its own copy of the top netlist, because ngspice cannot reach
* a net inside an instance from here. The added capacitor stands for layout
* coupling, so it is a plain capacitor as the wire estimates are.
.subckt lna rfin rfout en1 st1 en2 st2 ibias vdd vss

* input and degeneration inductors
XLG rfin lg ind_q10 l=5.9n
XLS src vss ind_q10 l=1.1n

* drain tank
XLD vdd drain ind_q10 l=6n

Xbias lg gline ibias vcasc voff vdd vss lna_bias

* gate resistance estimate of 160 fingers of 3 um contacted at both ends
* kept here because the core's extraction carries capacitance only
R2 gline gate 0.5

Xcore gate src drain vdd vcasc ibias casc_out1 casc_dump1 comp1 casc_out2 casc_dump2 comp2 vss lna_core
Xdrive1 en1 st1 casc_out1 casc_dump1 comp1 vcasc voff vss lna_drive
Xdrive2 en2 st2 casc_out2 casc_dump2 comp2 vcasc voff vss lna_drive
Xmatch drain rfout vss lna_match
Xsupply vdd vss lna_supply

* drain to gate coupling
CFB drain gate 5f
.ends lna

.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/ind_q10.spice

.csparam rbase=50

.control
* Keep the default save, because with any save list the sp analysis
* stores no S-parameters and wrs2p writes nothing
let high = @vvdd[dc]

* Sweep each code, ignored bits at 0 and at 1
foreach code 1111 1100 1101 0011 0111 0000 0101 1000 1001 0010 0110 1010 1110 1011
  setplot const
  let code_value = $code
  let level_en1 = high*floor(code_value/1000)
  let level_st1 = high*(floor(code_value/100) - 10*floor(code_value/1000))
  let level_en2 = high*(floor(code_value/10) - 10*floor(code_value/100))
  let level_st2 = high*(code_value - 10*floor(code_value/10))
  alter ven1 dc = level_en1
  alter vst1 dc = level_st1
  alter ven2 dc = level_en2
  alter vst2 dc = level_st2

  * Drop the old plots so that a failed sweep writes no file
  destroy all
  sp dec 100 0.1g 10g
  wrs2p sp_{$code}_wide.s2p
  destroy all
  sp lin 81 2.40g 2.48g
  wrs2p sp_{$code}_band.s2p
end
.endc

.end
