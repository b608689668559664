LNA power-up with IBIAS from a pfet_01v8 mirror, HG-FP
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

* Two copies from zero state, one fed from the ideal source of the other
* benches and one from a pfet_01v8 mirror on its own VDD rail.

* supplies through 1 ohm and 2 nH, ramped over 50 ns
vsup_ideal sup_ideal 0 pwl(0 0 50n {vdd})
rsup_ideal sup_ideal supl_ideal 1
lsup_ideal supl_ideal vdd_ideal 2n
vsup_mirror sup_mirror 0 pwl(0 0 50n {vdd})
rsup_mirror sup_mirror supl_mirror 1
lsup_mirror supl_mirror vdd_mirror 2n

* ideal bias, 100 uA beside 1 Mohm
iibias 0 ibias_ideal pwl(0 0 50n 100u)
ribias ibias_ideal 0 1meg

* pfet_01v8 mirror, 1:1 from a 100 uA reference sink
* L of 1 um keeps the copy within about 1 % over the pin's Vds range
iref ref 0 pwl(0 0 50n 100u)
* The mirror hangs on the same rail through a 0 V sense source, so that the
* LNA's own VDD current is the supply's less the mirror's.
vsense vdd_mirror mirror_rail dc 0
xpref ref ref mirror_rail mirror_rail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpout copy ref mirror_rail mirror_rail sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vcopy copy ibias_mirror dc 0

* RF ports idle, 50 ohm
rsrc_ideal rfin_ideal 0 50
rload_ideal rfout_ideal 0 50
rsrc_mirror rfin_mirror 0 50
rload_mirror rfout_mirror 0 50

* mode pins, HG-FP (1 1 0 1 1 0), EN and ST rising with the supply
vpin pin 0 pwl(0 0 50n {vdd})
rpen1 pin en1 1k
rpst1 pin st1 1k
rpen2 pin en2 1k
rpst2 pin st2 1k
vpin_low pin_low 0 dc 0
rpfn1 pin_low fn1 1k
rpfn2 pin_low fn2 1k

xideal rfin_ideal rfout_ideal en1 st1 fn1 en2 st2 fn2 ibias_ideal vdd_ideal 0 lna
xmirror rfin_mirror rfout_mirror en1 st1 fn1 en2 st2 fn2 ibias_mirror vdd_mirror 0 lna

.control
save i(vsup_ideal) i(vsup_mirror) i(vsense) i(vcopy) v(ibias_ideal) v(ibias_mirror) v(vdd_mirror)

* run from zero state
* The 100 ps step cap over 1 us gives about 10,000 time points.
tran 100p 1u 0 100p uic
let time_points = length(time)
print time_points
if time[length(time) - 1] < 0.999u
  echo powerup_pmirror: tran stopped early
  quit 1
end

* settled VDD currents of each LNA over the last 100 ns
let lna_ideal_amps = -i(vsup_ideal)
let lna_mirror_amps = -i(vsup_mirror) - i(vsense)
let current_ideal = -1
let current_mirror = -1
let current_copy = -1
meas tran current_ideal avg lna_ideal_amps from=900n to=1u
meas tran current_mirror avg lna_mirror_amps from=900n to=1u
meas tran current_copy avg i(vcopy) from=900n to=1u
if current_ideal <= 0
  echo powerup_pmirror: no settled current
  quit 1
end
if current_mirror <= 0
  echo powerup_pmirror: no settled current
  quit 1
end
let core_current_ideal_ma = 1e3*current_ideal
let core_current_mirror_ma = 1e3*current_mirror
let ibias_copy_ua = 1e6*current_copy
let mirror_error_pct = 100*(core_current_mirror_ma/core_current_ideal_ma - 1)
print core_current_ideal_ma core_current_mirror_ma ibias_copy_ua mirror_error_pct

* pin voltages and the mirror's room
meas tran pin_ideal_v avg v(ibias_ideal) from=900n to=1u
meas tran pin_mirror_v avg v(ibias_mirror) from=900n to=1u
let mirror_room = v(vdd_mirror) - v(ibias_mirror)
meas tran mirror_vds_v avg mirror_room from=900n to=1u
print pin_ideal_v pin_mirror_v mirror_vds_v
.endc

.end
