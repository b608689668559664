* LNA bias and gate line
.subckt lna_bias lg gate mirror vcasc voff vdd vss

* gate line from the mirror node
* RF and CF filter the mirror noise (corner near 35 MHz); RB is over 5 kohm so its noise stays under 0.1 dB
* the line charges CIN and CF from IBIAS alone, so both are kept small for a power-up within 300 ns
XRF mirror filt vss sky130_fd_pr__res_high_po_0p35 l=2
XCF filt vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRB filt gate vss sky130_fd_pr__res_high_po_0p35 l=5

* DC block from LG, 3 pF, bottom plate on the LG side
XCIN gate lg sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* copy of IBIAS for the cascode bias
* The PMOS mirror is 80 um wide, so that MP2 keeps about 50 mV over the
* model's vdsat under vcasc at 1.62 V and 85 C. MQ is not cascoded: its
* drain sits at VDD less MP1's Vsg, so the copy, and vcasc with it, follows VDD
* at DC. A cascode gated from vcasc would leave the loop a zero-current state.
XMQ pmir mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMP1 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=12.76 pd=84.64 ps=93.1
XMP2 vcasc pmir vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=12.76 pd=84.64 ps=93.1

* vcasc, one cascode Vgs above the drop of RX
* MC runs at M2's density, so the cascode sources sit at the RX drop, near 0.55 V.
* voff, 0.9 of that drop, is the off level of a dumping branch's output cascode.
XMC vcasc vcasc vref vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRXA vref voff vss sky130_fd_pr__res_high_po_5p73 l=7.7
XRXB voff vss vss sky130_fd_pr__res_high_po_0p69 l=8.7

* vcasc held at RF
XCVC vcasc vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends lna_bias
