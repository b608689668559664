LNA gate capacitance, one branch enabled and disabled

* core with its own replica bias, source grounded
xcore gate 0 drain vdd vcasc mirror out1a dump1a out1b dump1b comp1 out2a dump2a out2b dump2b comp2 0 lna_core
vsup vdd 0 {vdd}
ld vdd drain 4n
iib 0 mirror dc 100u
vcasc vcasc 0 dc 1.35

* gate biased from the mirror through a large resistor, driven by the AC probe
rgate mirror gbias 100k
cgate gbias 0 100p
vprobe gate gbias dc 0 ac 1

* branch 2 enabled and at the output throughout, branch 1 switched as a whole
vout2a out2a 0 dc 0
vout2b out2b 0 dc 0
vdump2a dump2a 0 dc 0
vdump2b dump2b 0 dc 0
vcomp2 comp2 0 dc 0
vout1a out1a 0 dc 0
vout1b out1b 0 dc 0
vdump1a dump1a 0 dc 0
vdump1b dump1b 0 dc 0
vcomp1 comp1 0 dc 0

.control
set wr_singlescale

* enabled, switch open and closed
alter vout1a dc = 1.5
alter vout1b dc = 1.5
alter vout2a dc = 1.5
alter vout2b dc = 1.5
alter vcomp1 dc = 0
ac lin 1 2.44g 2.44g
let c_on_open = -1e15*imag(i(vprobe))/(2*pi*2.44e9)
echo "cgate_enabled_open_ff = $&c_on_open"
alter vcomp1 dc = 1.5
ac lin 1 2.44g 2.44g
let c_on_closed = -1e15*imag(i(vprobe))/(2*pi*2.44e9)
echo "cgate_enabled_closed_ff = $&c_on_closed"

* disabled, switch open and closed
alter vout1a dc = 0
alter vout1b dc = 0
alter vcomp1 dc = 0
ac lin 1 2.44g 2.44g
let c_off_open = -1e15*imag(i(vprobe))/(2*pi*2.44e9)
echo "cgate_disabled_open_ff = $&c_off_open"
alter vcomp1 dc = 1.5
ac lin 1 2.44g 2.44g
let c_off_closed = -1e15*imag(i(vprobe))/(2*pi*2.44e9)
echo "cgate_disabled_closed_ff = $&c_off_closed"
.endc
.end
