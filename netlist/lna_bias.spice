* LNA bias and gate line
.subckt lna_bias lg gate mirror vcasc vss

* gate line from the mirror node
* RF and CF filter the mirror noise (corner near 8 MHz); RB is over 5 kohm so its noise stays under 0.1 dB
XRF mirror filt vss sky130_fd_pr__res_high_po_0p35 l=5
XCF filt vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XRB filt gate vss sky130_fd_pr__res_high_po_0p35 l=5

* DC block from LG, bottom plate on the LG side
XCIN gate lg sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* vcasc held at RF
XCVC vcasc vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* parasitic estimates, bottom plates near 1 % of each MIM
CBIN lg vss 60f
CWG gate vss 10f
.ends lna_bias
