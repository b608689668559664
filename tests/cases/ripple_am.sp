Carrier with 1 % AM at 16 MHz on the ripple bench grid

bam rfout 0 v = 0.01*(1 + 0.01*cos(2*pi*16e6*time))*sin(2*pi*2.448e9*time)
rload rfout 0 50

.control
save v(rfout)
tran 12.5p 124.9875n 62.5n 12.5p
linearize v(rfout)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata ripple_rfout.txt v(rfout)
.endc

.end
