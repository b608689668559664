* LNA output match
.subckt lna_match drain rfout vss

* drain damping
* RD, 1.36 kohm, takes the drain from about 570 to 400 ohm. The tank's loaded Q
* falls with it, so the +-12 % MIM corners move S22 less, and the LG-FP drain
* swing at -20 dBm falls too. CS, 2 pF (33 ohm at 2.44 GHz), only blocks the DC.
XRD drain snub vss sky130_fd_pr__res_high_po_1p41 l=4.7
XCS snub vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* capacitive divider
* C1, 0.51 pF, centres the output at 2.44 GHz with LD, midway between the cap corners
* CP, 0.21 pF, brings the damped drain down to about 65 ohm at RFOUT
XC1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCP rfout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* resistive shunt at RFOUT
* RSH, 237 ohm, carries a fifth of the port's conductance and does not move
* with the MIM corners. At 0.1 GHz, where C1 blocks, it alone terminates RFOUT
* and holds 1/|S22| near 1.5.
XRSH rfout vss vss sky130_fd_pr__res_high_po_5p73 l=2.9
.ends lna_match
