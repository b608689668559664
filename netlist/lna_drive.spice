* Half-branch mode driver

.subckt lna_drive en st fn casc_out casc_dump comp vcasc voff vss

* Fine-step pin pull-down
* A long nfet_01v8 under vcasc sinks about 2 uA from a high pin, so that an
* open pin reads 0. Half a of each branch has its fn tied to vss.
xfn_pd fn vcasc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Fine bit inverter
* small 1 um and 2 um pair, since its only load is one NAND input
xfn_n fn_b fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn_p fn_b fn vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering decode, steer_b = !(ST.!FN)
* 2 um throughout, as the decodes below
xsteer_na steer_b st steer_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteer_nb steer_mid fn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteer_pa steer_b st vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteer_pb steer_b fn_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering inverter, steer = ST.!FN
xsteer_n steer steer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_p steer steer_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output decode, out_b = !(EN.ST.!FN)
* 2 um throughout, the series NMOS pair then pulls down about as fast as one PMOS pulls up
xout_na out_b en out_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_nb out_mid steer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_pa out_b en vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_pb out_b steer vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dump decode, dump_b = !(EN.!(ST.!FN))
* sized as the output decode
xdump_na dump_b en dump_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_nb dump_mid steer_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_pa dump_b en vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_pb dump_b steer_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Active-high decodes for the off levels
* small 1 um and 2 um pairs, each loads one 2 um NMOS gate
xout_act_n out_act out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_act_p out_act out_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_act_n dump_act dump_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_act_p dump_act dump_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate pull-ups
* The 4 um PMOS has only vcasc as overdrive. It drives half the gate load
* of a whole-branch driver in the same time.
xout_p casc_out out_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump_p casc_dump dump_b vcasc vcasc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Off levels of the cascode gates
* In an enabled branch the drain node swings above VDD and the dump drain
* sits at VDD, so the off cascode of the pair is held at voff, just under
* the branch's source node, and not at 0 V. A disabled branch pulls its
* source node to 0 V, so there both gates go to vss. The pull-downs are
* gated by the decodes and never by the other output, to avoid a latch.
xout_off casc_out dump_act voff vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_dis casc_out comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_off casc_dump out_act voff vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_dis casc_dump comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate RF ground
* 0.5 pF is 130 ohm at 2.44 GHz, against about 920 ohm for a half-size
* cascode gate, the ratio that 1 pF kept on a whole one. Each rising output
* takes C times vcasc from the 100 uA vcasc source, so the value is kept at
* the low end of what holds the gate.
xout_c casc_out vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xdump_c casc_dump vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* Compensation switch driver
* comp = !EN: a disabled unit shows 18.5 fF less gate capacitance than an enabled one,
* so the switch closes while its branch is disabled. Both halves of a branch
* drive the one switch of the branch, from the same EN.
xcomp_n comp en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_p comp en vcasc vcasc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lna_drive
