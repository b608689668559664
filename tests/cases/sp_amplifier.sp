Unilateral amplifier S-parameters

* S11 = 0.5, S22 = 1/3, S12 = 0, S21 = -5 and mu = 3
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
rin in 0 150
gamp out 0 in 0 0.1
rout out 0 100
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
