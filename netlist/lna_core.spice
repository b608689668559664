* LNA core
.subckt lna_core gate src drain vdd vcasc mirror casc_out1 casc_dump1 comp1 casc_out2 casc_dump2 comp2 vss

* fixed device M1, two units as four halves
* a unit is 40 fingers of 3 um at about 0.9 mA (gm/ID near 15, fT near 14 GHz); 3 um fingers keep the gate resistance under 1 ohm
XM1A n1 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM1B n1 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM1C n1 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM1D n1 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* branch devices M3 and M5, one unit each as two halves
XM3A n3 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM3B n3 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM5A n5 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM5B n5 gin src vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* cascode M2 of the fixed device, one unit per unit below
XM2A drain vcasc n1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XM2B drain vcasc n1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18

* steering pairs, output and dump
XM41 drain casc_out1 n3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XM42 vdd casc_dump1 n3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XM61 drain casc_out2 n5 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XM62 vdd casc_dump2 n5 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18

* bias replica, a tenth of a unit under a tenth of a cascode unit
XMB mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMBC vcasc vcasc mirror vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* added gate-source capacitor CX, about 100 fF beside 580 fF of input devices
XCX gin src sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* compensation capacitors and their switches
* a disabled unit loses 21 fF of gate capacitance, so each switch closes while its branch is disabled;
* a 3.8 um square steps 21 fF through the 20 um switch (cgate bench at tt)
XCC1 gin cc1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XMS1 cc1 comp1 src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCC2 gin cc2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XMS2 cc2 comp2 src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* array end dummies
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* parasitic estimates, removed once the core is drawn
* R2 is the gate resistance of 160 fingers of 3 um contacted at both ends
R2 gate gin 0.5
CWG gate vss 15f
CWS src vss 10f
CWD drain vss 20f
CW1 n1 vss 5f
CW3 n3 vss 5f
CW5 n5 vss 5f
CWV vcasc vss 10f
.ends lna_core
