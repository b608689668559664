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
XLG rfin lg ind_q10 l=5.9n
XLS src vss ind_q10 l=1.1n

* drain tank
* 6 nH with C1 of the output divider centres the output match at 2.44 GHz on the extracted core
XLD vdd drain ind_q10 l=6n

Xbias lg gline ibias vcasc voff vdd vss lna_bias

* gate resistance estimate of 160 fingers of 3 um contacted at both ends
* kept here because the core's extraction carries capacitance only
R2 gline gate 0.5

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
