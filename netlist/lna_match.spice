* LNA output match
.subckt lna_match drain rfout vss

* capacitive divider, drain side near 600 ohm
XC1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCP rfout vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* shunt for low-frequency stability, about 500 ohm
XRSH rfout vss vss sky130_fd_pr__res_high_po_1p41 l=2

* parasitic estimates, bottom plates near 1 % of each MIM
CBC1 rfout vss 13f
CWD drain vss 10f
.ends lna_match
