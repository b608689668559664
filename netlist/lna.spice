* Reconfigurable 2.4 GHz LNA
.subckt lna rfin rfout en1 st1 en2 st2 ibias vdd vss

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

Xcore gate src drain vdd vcasc ibias casc_out1 casc_dump1 comp1 casc_out2 casc_dump2 comp2 vss lna_core
Xdrive1 en1 st1 casc_out1 casc_dump1 comp1 vcasc voff vss lna_drive
Xdrive2 en2 st2 casc_out2 casc_dump2 comp2 vcasc voff vss lna_drive
Xmatch drain rfout vss lna_match
Xsupply vdd vss lna_supply
.ends lna
