* LNA macro, every block without the inductors
.subckt lna_macro lg src drain rfout en1 st1 fn1 en2 st2 fn2 ibias vdd vss

Xbias lg gate ibias vcasc voff vdd vss lna_bias

Xcore gate src drain vdd vcasc ibias casc_out1a casc_dump1a casc_out1b casc_dump1b comp1
+ casc_out2a casc_dump2a casc_out2b casc_dump2b comp2 vss lna_core

* one driver a half-branch; half a never takes the fine bit
Xdrive1a en1 st1 vss casc_out1a casc_dump1a comp1 vcasc voff vss lna_drive
Xdrive1b en1 st1 fn1 casc_out1b casc_dump1b comp1 vcasc voff vss lna_drive
Xdrive2a en2 st2 vss casc_out2a casc_dump2a comp2 vcasc voff vss lna_drive
Xdrive2b en2 st2 fn2 casc_out2b casc_dump2b comp2 vcasc voff vss lna_drive

Xmatch drain rfout vss lna_match
Xsupply vdd vss lna_supply
.ends lna_macro
