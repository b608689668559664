* Local supply decoupling

.subckt lna_supply vdd vss

* Decoupling bank
* twelve 30 um squares, 21.8 pF, bottom plates on vss
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Snubber
* The bank rings with the 2 nH feed near 600 MHz. Twelve more squares in series
* with 12.4 ohm damp it, one res_high_po_5p73 of 149 ohm per square. The
* resistors are repeated because ngspice ignores m on the kit's res_high_po.
xsnubc1 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc2 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc3 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc4 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc5 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc6 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc7 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc8 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc9 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc10 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc11 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubc12 vdd snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsnubr1 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr2 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr3 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr4 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr5 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr6 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr7 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr8 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr9 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr10 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr11 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
xsnubr12 snub vss vss sky130_fd_pr__res_high_po_5p73 l=1.34
.ends lna_supply
