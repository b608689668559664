* LNA output match
.subckt lna_match drain rfout vss

* capacitive divider, drain side near 600 ohm
XC1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCP rfout cpb sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* 2 ohm of metal1 under CP
* Near 10 GHz CP shorts RFOUT and 1/|S22| caps mu at 1.005. This series loss lifts
* that cap to 1.07 for 0.2 dB of gain.
RCP cpb vss sky130_fd_pr__res_generic_m1 w=1 l=16

* shunt for low-frequency stability, about 500 ohm
XRSH rfout vss vss sky130_fd_pr__res_high_po_1p41 l=2

* parasitic estimates, bottom plates near 1 % of each MIM
CBC1 rfout vss 5f
CBCP cpb vss 16f
CWD drain vss 10f
.ends lna_match
