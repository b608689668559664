Matched 3 dB pad S-parameters

vp1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in mid {50*(3-2*sqrt(2))}
r2 mid 0 {100*sqrt(2)}
r3 mid out {50*(3-2*sqrt(2))}
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

.csparam rbase=50

.control
sp dec 100 0.1g 10g
wrs2p sp_110110_wide.s2p
destroy all
sp lin 81 2.40g 2.48g
wrs2p sp_110110_band.s2p
.endc

.end
