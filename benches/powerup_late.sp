LNA power-up with IBIAS 100 ns late, HG-FP
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

* supply from zero, bias ramp 100 ns behind it
vsup sup 0 pwl(0 0 50n {vdd})
rsup sup supl 1
lsup supl vdd 2n
iibias 0 ibias pwl(0 0 100n 0 150n 100u)
ribias ibias 0 1meg

* -40 dBm available at 2.44 GHz from 50 ohm
vrf src 0 sin(0 {2*sqrt(2*50*1e-7)} 2.44g 0 0 0)
rsrc src rfin 50
rload rfout 0 50

* mode pins, HG-FP (1 1 0 1 1 0), EN and ST rising with the supply
ven1 pen1 0 pwl(0 0 50n {vdd})
vst1 pst1 0 pwl(0 0 50n {vdd})
ven2 pen2 0 pwl(0 0 50n {vdd})
vst2 pst2 0 pwl(0 0 50n {vdd})
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k
vfn1 pfn1 0 dc 0
vfn2 pfn2 0 dc 0
rpfn1 pfn1 fn1 1k
rpfn2 pfn2 fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.control
save v(rfout) v(xdut.xmacro.vcasc) v(xdut.xmacro.gate)

* run from zero state
* The 20 ps step cap over 750 ns gives about 37,500 time points.
tran 20p 750n 0 20p uic
set run = $curplot
let time_points = length(time)
print time_points

* settled bias, end of the run
meas tran vcasc_v avg v(xdut.xmacro.vcasc) from=725n to=750n
meas tran gate_v avg v(xdut.xmacro.gate) from=725n to=750n

* bias 300 ns after the IBIAS ramp starts, averaged over five carrier cycles
meas tran vcasc_300ns_v avg v(xdut.xmacro.vcasc) from=398.97541n to=401.02459n
meas tran gate_300ns_v avg v(xdut.xmacro.gate) from=398.97541n to=401.02459n
let vcasc_settle_err_pct = 100*abs(vcasc_300ns_v/vcasc_v - 1)
let gate_settle_err_pct = 100*abs(gate_300ns_v/gate_v - 1)
print vcasc_settle_err_pct gate_settle_err_pct

* output window, 61 carrier cycles on a 32-point-a-cycle grid
set polydegree = 3
set wr_vecnames
set numdgt = 15
if time[length(time) - 1] < 749.999n
  echo tran stopped early, no window written
else
  setplot new
  let time = 725n + vector(1952)*25n/1952
  setscale time
  let rfout = interpolate({$run}.v(rfout))
  wrdata tone_110110.txt rfout
end
.endc

.end
