* LNA core
.subckt lna_core gate src drain vdd vcasc mirror casc_out1a casc_dump1a casc_out1b casc_dump1b comp1
+ casc_out2a casc_dump2a casc_out2b casc_dump2b comp2 vss

* fixed device M1, two units as four halves
* a unit is 40 fingers of 3 um at about 0.9 mA (gm/ID near 15, fT near 14 GHz); 3 um fingers keep the gate resistance under 1 ohm
XM1A n1 gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM1B n1 gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM1C n1 gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM1D n1 gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* branch devices M3 and M5, one unit each as two half-unit sub-branches a and b
* each half has a drain node of its own, so that its steering pair can dump it alone
XM3A n3a gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM3B n3b gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM5A n5a gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM5B n5b gate src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* cascode M2 of the fixed device, one unit per unit below
XM2A drain vcasc n1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XM2B drain vcasc n1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18

* steering pairs, output and dump, one pair a half at M2's density
XM41A drain casc_out1a n3a vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM42A vdd casc_dump1a n3a vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM41B drain casc_out1b n3b vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM42B vdd casc_dump1b n3b vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM61A drain casc_out2a n5a vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM62A vdd casc_dump2a n5a vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM61B drain casc_out2b n5b vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM62B vdd casc_dump2b n5b vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* bias replica, a tenth of a unit under a tenth of a cascode unit
* IBIAS enters at MBC's drain, which is MB's gate, so the pin sits one Vgs up;
* MBC runs at M2's density under the same vcasc, so MB sees the units' drain voltage
XMB mbd mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMBC mirror vcasc mbd vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* added gate-source capacitor CX, about 100 fF beside 580 fF of input devices
XCX gate src sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* compensation capacitors and their switches, one a branch
* a disabled unit loses 18.5 fF of gate capacitance, so each switch closes while its branch is disabled;
* a 3.66 um square steps 18.5 fF through the 20 um switch and its wiring (cgate bench, tt, extracted core)
XCC1 gate cc1 sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
XMS1 cc1 comp1 src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCC2 gate cc2 sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66
XMS2 cc2 comp2 src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* array end dummies, one finger each because the kit's bin at w=6 fails its -40 C parameter check
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends lna_core
