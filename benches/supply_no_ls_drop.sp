LNA HG-FP supply current with no DC drop across LS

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

* Mode pins, HG-FP (1 1 0 1 1 0)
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

* Top level inline, with LS lossy at RF only
* The deck holds its own copy of the top netlist, because ngspice cannot reach
* the loss resistor inside the LS instance from here.
.subckt lna rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd vss

* input and degeneration inductors
* LS at 1.25 nH raises gm.LS/Cgs, so the input loop loses less of its resistance
* when branches turn off, and the LG-LP step keeps its window at ss_hot with every
* block extracted. LG gives back the 0.15 nH to keep the input resonance.
XLG rfin lgx ind_q10 l=5.75n

* LS as ind_q10, its loss resistor bypassed at DC
* 100 nH is 1.5 kohm at 2.44 GHz, so the 1.92 ohm RF loss stays as it is.
LLS src ls_loss 1.25n
RLS ls_loss vss {2*3.14159265*2.44e9*1.25n/10}
LLSDC ls_loss vss 100n

* drain tank
* 6 nH with C1 of the output divider centres the output match at 2.44 GHz on the extracted core
XLD vdd drain ind_q10 l=6n

* gate resistance estimate, kept here because the macro's extraction carries capacitance only
* hand sum from the PDK's sheet and contact values: each 3 um finger is 80 ohm (a twelfth of
* 964 ohm of poly) plus its two ends in parallel, each 145 ohm (53 of poly neck and bar, 84 for
* two licons, 8 of li1 and mcons), so 153 ohm a finger and 0.96 ohm for 160; the gate rings and
* their via stacks add 0.07 ohm and the met3 gate bus, fed at the array centre, 0.36 ohm; the
* macro's lg lane adds 0.12 ohm and its gate line with 40 via3 cuts 0.16 ohm (make ladder)
* It sits at the LG port because the gate line has no shunt of note between CIN and the gate,
* only RB's 5 kohm and a few femtofarads.
R2 lgx lg 1.66

Xmacro lg src drain rfout en1 st1 fn1 en2 st2 fn2 ibias vdd vss lna_macro
.ends lna

.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
save i(vvdd) v(xdut.src)
let supply_volts = @vvdd[dc]
let bias_amps = @iibias[dc]

* Run the first slot of the supply bench
* HG-FP from the operating point, 600 ns at a 100 ps step cap (6000 points)
tran 100p 600n 0 100p
let time_points = length(time)
print time_points
if time[length(time) - 1] < 599.999n
  echo supply_no_ls_drop: tran stopped early
  quit 1
end
let vdd_amps = -i(vvdd)

* Average the settled window of the supply bench
* Preset out of range, since a failed meas keeps the value of the one before
let settled_amps = 1e30
meas tran settled_amps avg vdd_amps from=570n to=600n
if settled_amps > 1
  echo supply_no_ls_drop: no settled average
  quit 1
end
let source_volts = 1e30
meas tran source_volts avg v(xdut.src) from=570n to=600n
if source_volts > 1
  echo supply_no_ls_drop: no source average
  quit 1
end

* Print HG-FP power, core current and the input devices' source voltage
let core_current_ma = 1e3*settled_amps
let power_hgfp_mw = 1e3*supply_volts*(settled_amps + bias_amps)
let source_mv = 1e3*source_volts
print core_current_ma power_hgfp_mw source_mv
.endc

.end
