Block simulations for the LNA model

* Core block: lna_core with its bias and drivers
* The gate and drain are held by sources and the source node sits on a
* noiseless resistor equal to LS's loss, so that the gate ramps, AC and .noise
* see the bias of the whole LNA and nothing but the core's own noise.
vdda vdda 0 dc {vdd}
iibiasa 0 ibiasa dc 100u
xbiasa lga gbiasa ibiasa vcasca voffa vdda 0 lna_bias

* One driver a half-branch, wired as in the top netlist
* Half a never takes the fine bit, and both halves drive the branch's one
* compensation switch.
xdrive1aa en1 st1 0 casc_out1aa casc_dump1aa comp1a vcasca voffa 0 lna_drive
xdrive1ba en1 st1 fn1 casc_out1ba casc_dump1ba comp1a vcasca voffa 0 lna_drive
xdrive2aa en2 st2 0 casc_out2aa casc_dump2aa comp2a vcasca voffa 0 lna_drive
xdrive2ba en2 st2 fn2 casc_out2ba casc_dump2ba comp2a vcasca voffa 0 lna_drive
xcorea gatea srca draina dumpa vcasca ibiasa casc_out1aa casc_dump1aa casc_out1ba casc_dump1ba
+ comp1a casc_out2aa casc_dump2aa casc_out2ba casc_dump2ba comp2a 0 lna_core
vga gatemid 0 dc 0 ac 0
vramp gatea gatemid dc 0 pwl(0 0 100u -0.06 700u 0.06)
vsa srca srcm dc 0 ac 0
rlsa srcm 0 {ls_loss} noisy=0
vda vdda draina dc 0 ac 0
vdumpa vdda dumpa dc 0

* Bias block ports, driven by currents so that the DC point stays put
* The 1 Gohm resistor only gives the lg node a DC path.
rlga lga 0 1g
ilga 0 lga dc 0 ac 0
igbiasa 0 gbiasa dc 0 ac 0

* Match block with its ports driven by currents
xmatchd draind rfoutd 0 lna_match
rdraind draind 0 1g
idraind 0 draind dc 0 ac 0
irfoutd 0 rfoutd dc 0 ac 0

* Supply block behind the testbench feed of 1 ohm and 2 nH
xsupplye vdde 0 lna_supply
rfeede vdde feede 1
lfeede feede 0 2n
ivdde 0 vdde dc 0 ac 0

* Mode pins
* The whole LNA runs in model_lna.sp on pins of its own, so that its RF drive
* cannot reach these blocks through the pins.
ven1 pen1 0 dc {vdd}
vst1 pst1 0 dc {vdd}
vfn1 pfn1 0 dc 0
ven2 pen2 0 dc {vdd}
vst2 pst2 0 dc {vdd}
vfn2 pfn2 0 dc 0
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpfn1 pfn1 fn1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k
rpfn2 pfn2 fn2 1k

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=12

* Start every operating point with gmin stepping
* At the cold corners the plain Newton start diverges at once and spends its
* 100 iterations before gmin stepping takes over.
option noopiter

let high = @ven1[dc]

* Hold the gate at the mirror node, as the gate line carries no DC current
op
let gate_value = v(ibiasa)
set gate_text = $&gate_value
setplot const
let gate_bias = $gate_text
alter vga dc = gate_bias
op
wrdata model_op.txt v(gatea) v(srca) v(vcasca) v(voffa) i(vsa) i(vda) i(vdumpa)

* Bias, match and supply blocks, once, at the carrier, twice the carrier
* and the two-tone spacing
alter ilga acmag = 1
alter idraind acmag = 1
alter ivdde acmag = 1
ac lin 3 2.44g 4.88g
wrdata model_passive_1.txt v(lga) v(gbiasa) v(draind) v(rfoutd) v(vdde)
destroy all
ac lin 1 20meg 20meg
wrdata model_passive_1_low.txt v(lga) v(gbiasa) v(draind) v(rfoutd) v(vdde)
destroy all
alter ilga acmag = 0
alter idraind acmag = 0
alter ivdde acmag = 0
alter igbiasa acmag = 1
alter irfoutd acmag = 1
ac lin 3 2.44g 4.88g
wrdata model_passive_2.txt v(lga) v(gbiasa) v(draind) v(rfoutd)
destroy all
ac lin 1 20meg 20meg
wrdata model_passive_2_low.txt v(lga) v(gbiasa) v(draind) v(rfoutd)
destroy all
alter igbiasa acmag = 0
alter irfoutd acmag = 0

* Core block in one form of each mode
foreach code 110110 111110 111111 111100 100100 110000 111000 100000 000000
  let code_value = $code
  alter ven1 dc = high*floor(code_value/100000)
  alter vst1 dc = high*(floor(code_value/10000) - 10*floor(code_value/100000))
  alter vfn1 dc = high*(floor(code_value/1000) - 10*floor(code_value/10000))
  alter ven2 dc = high*(floor(code_value/100) - 10*floor(code_value/1000))
  alter vst2 dc = high*(floor(code_value/10) - 10*floor(code_value/100))
  alter vfn2 dc = high*(code_value - 10*floor(code_value/10))

  * Ramp the gate 60 mV either side of its bias at five source-node offsets
  * A slow transient ramp stands in for a DC sweep, because under the
  * HSPICE-compatible mode every DC sweep point needs a gmin stepping of its own.
  foreach offset -0.04 -0.02 0 0.02 0.04
    alter vsa dc = $offset
    tran 10u 700u 0 10u
    let time_points = length(time)
    print time_points
    wrdata model_sweep_{$code}_{$offset}.txt v(gatea) v(srca) i(vsa) i(vda)
    destroy all
  end
  alter vsa dc = 0

  * Drive the gate, the source node and the drain in turn, at the same points
  alter vga acmag = 1
  ac lin 3 2.44g 4.88g
  wrdata model_ac_{$code}_gate.txt v(gatea) v(srca) v(draina) i(vga) i(vsa) i(vda)
  destroy all
  ac lin 1 20meg 20meg
  wrdata model_ac_{$code}_gate_low.txt v(gatea) v(srca) v(draina) i(vga) i(vsa) i(vda)
  destroy all
  alter vga acmag = 0
  alter vsa acmag = 1
  ac lin 3 2.44g 4.88g
  wrdata model_ac_{$code}_src.txt v(gatea) v(srca) v(draina) i(vga) i(vsa) i(vda)
  destroy all
  ac lin 1 20meg 20meg
  wrdata model_ac_{$code}_src_low.txt v(gatea) v(srca) v(draina) i(vga) i(vsa) i(vda)
  destroy all
  alter vsa acmag = 0
  alter vda acmag = 1
  ac lin 3 2.44g 4.88g
  wrdata model_ac_{$code}_drain.txt v(gatea) v(srca) v(draina) i(vga) i(vsa) i(vda)
  destroy all
  ac lin 1 20meg 20meg
  wrdata model_ac_{$code}_drain_low.txt v(gatea) v(srca) v(draina) i(vga) i(vsa) i(vda)
  destroy all
  alter vda acmag = 0

  * Gate and drain capacitance at offsets of their DC levels, for the
  * curvature of the devices' charge; the drive runs above give the bias level
  alter vga acmag = 1
  foreach offset -0.04 -0.02 0.02 0.04
    let gate_level = gate_bias + $offset
    alter vga dc = gate_level
    ac lin 1 2.44g 2.44g
    wrdata model_cgate_{$code}_{$offset}.txt v(gatea) v(srca) i(vga)
    destroy all
  end
  alter vga dc = gate_bias
  alter vga acmag = 0
  alter vda acmag = 1
  foreach offset -0.3 -0.15 0.15 0.3
    let drain_level = 0 - $offset
    alter vda dc = drain_level
    ac lin 1 2.44g 2.44g
    wrdata model_cdrain_{$code}_{$offset}.txt v(draina) i(vda)
    destroy all
  end
  alter vda dc = 0
  alter vda acmag = 0

  * Drain noise of the enabled units, read at the source node
  noise v(srca) vga lin 1 2.44g 2.44g
  setplot noise1
  wrdata model_noise_{$code}.txt onoise_spectrum
  destroy all
end
.endc

.end
