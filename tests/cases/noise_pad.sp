Matched 3 dB pad noise figure at 85 C

.temp 85

* Source at 290 K and noiseless load, as in the noise bench
* ngspice 45 adds TNOM (27 C) to a resistor's instance temp in its noise,
* so -10.15 C gives a 290 K source.
vsrc drive 0 dc 0 ac 1
rsrc drive in 50 temp=-10.15
rload out 0 50 noisy=0

* Pad with a loss factor of exactly 2
r1 in mid {50*(3-2*sqrt(2))}
r2 mid 0 {100*sqrt(2)}
r3 mid out {50*(3-2*sqrt(2))}

* Source probe
vprobe probe_drive 0 dc 0 ac 1
rprobe probe_drive probe 50 temp=-10.15
rprobe_load probe 0 50 noisy=0

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(out) vsrc lin 1 2.44g 2.44g
setplot noise1
wrdata noise_pad.txt inoise_spectrum
destroy all
noise v(probe) vprobe lin 1 2.44g 2.44g
setplot noise1
wrdata noise_probe.txt inoise_spectrum
.endc

.end
