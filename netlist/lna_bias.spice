* LNA bias and gate line
.subckt lna_bias lg gate mirror vcasc vss

* gate line from the mirror node
* RF and CF filter the mirror noise (corner near 35 MHz); RB is over 5 kohm so its noise stays under 0.1 dB
* the line charges CIN and CF from IBIAS alone, so both are kept small for a power-up within 300 ns
XRF mirror filt vss sky130_fd_pr__res_high_po_0p35 l=2
XCF filt vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRB filt gate vss sky130_fd_pr__res_high_po_0p35 l=5

* DC block from LG, 3 pF, bottom plate on the LG side
XCIN gate lg sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* vcasc held at RF
XCVC vcasc vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* parasitic estimates, bottom plates near 1 % of each MIM
CBIN lg vss 30f
CWG gate vss 10f
.ends lna_bias
