LNA S-parameters with 5 fF from drain to gate

* Fine pins
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

* Top level inline, with 5 fF from the drain net to the gate net
* The deck holds its own copy of the top netlist, because ngspice cannot reach
* a net inside an instance from here. The added capacitor stands for layout
* coupling, so it is a plain capacitor as the wire estimates are.
.subckt lna rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd vss

* input and degeneration inductors
* LS at 1.25 nH raises gm.LS/Cgs, so the input loop loses less of its resistance
* when branches turn off, and the LG-LP step keeps its window at ss_hot with every
* block extracted. LG gives back the 0.15 nH to keep the input resonance.
XLG rfin lg ind_q10 l=5.75n
XLS src vss ind_q10 l=1.25n

* drain tank
* 6 nH with C1 of the output divider centres the output match at 2.44 GHz on the extracted core
XLD vdd drain ind_q10 l=6n

Xbias lg gline ibias vcasc voff vdd vss lna_bias

* gate resistance estimate, kept here because the core's extraction carries capacitance only
* hand sum from the PDK's sheet and contact values: each 3 um finger is 80 ohm (a twelfth of
* 964 ohm of poly) plus its two ends in parallel, each 145 ohm (53 of poly neck and bar, 84 for
* two licons, 8 of li1 and mcons), so 153 ohm a finger and 0.96 ohm for 160; the gate rings and
* their via stacks add 0.07 ohm and the met3 gate bus, fed at the array centre, 0.36 ohm
R2 gline gate 1.39

* wiring estimates between the blocks, until the assembled macro is extracted
* each block's extraction holds its own wiring, and these hold the lines that join them
CWG gline vss 10f
CWD drain vss 10f

Xcore gate src drain vdd vcasc ibias casc_out1a casc_dump1a casc_out1b casc_dump1b comp1
+ casc_out2a casc_dump2a casc_out2b casc_dump2b comp2 vss lna_core

* one driver a half-branch; half a never takes the fine bit
Xdrive1a en1 st1 vss casc_out1a casc_dump1a comp1 vcasc voff vss lna_drive
Xdrive1b en1 st1 fn1 casc_out1b casc_dump1b comp1 vcasc voff vss lna_drive
Xdrive2a en2 st2 vss casc_out2a casc_dump2a comp2 vcasc voff vss lna_drive
Xdrive2b en2 st2 fn2 casc_out2b casc_dump2b comp2 vcasc voff vss lna_drive

Xmatch drain rfout vss lna_match
Xsupply vdd vss lna_supply

* drain to gate coupling
CFB drain gate 5f
.ends lna

.include sp_body.inc

.end
