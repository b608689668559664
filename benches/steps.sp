Gain steps at 2.44 GHz
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

* supply and bias
vsup sup 0 dc {vdd}
rsup sup supl 1
lsup supl vdd 2n
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* 50 ohm ports
vrf src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

* mode pins
ven1 pen1 0 dc {vdd}
vst1 pst1 0 dc {vdd}
ven2 pen2 0 dc {vdd}
vst2 pst2 0 dc {vdd}
vfn1 pfn1 0 dc 0
vfn2 pfn2 0 dc 0
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpfn1 pfn1 fn1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k
rpfn2 pfn2 fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.control
save v(rfout)
let pin_high = @ven1[dc]
set stale = 0
set plot_last = const

* HG-FP, 1 1 0 1 1 0
ac lin 1 2.44g 2.44g
set plot_hgfp = $curplot
strcmp same $plot_hgfp $plot_last
if $same = 0
  set stale = 1
end
set plot_last = $plot_hgfp

* FP35 through FN1, 1 1 1 1 1 0
alter vfn1 dc = pin_high
ac lin 1 2.44g 2.44g
set plot_fp35 = $curplot
strcmp same $plot_fp35 $plot_last
if $same = 0
  set stale = 1
end
set plot_last = $plot_fp35
alter vfn1 dc = 0

* FP35 through FN2, 1 1 0 1 1 1
alter vfn2 dc = pin_high
ac lin 1 2.44g 2.44g
set plot_fp35_alt = $curplot
strcmp same $plot_fp35_alt $plot_last
if $same = 0
  set stale = 1
end
set plot_last = $plot_fp35_alt
alter vfn2 dc = 0

* MG-MP through branch 1, 1 1 0 0 0 0
alter ven2 dc = 0
alter vst2 dc = 0
ac lin 1 2.44g 2.44g
set plot_mgmp = $curplot
strcmp same $plot_mgmp $plot_last
if $same = 0
  set stale = 1
end
set plot_last = $plot_mgmp

* MG-MP through branch 2, 0 0 0 1 1 0
alter ven1 dc = 0
alter vst1 dc = 0
alter ven2 dc = pin_high
alter vst2 dc = pin_high
ac lin 1 2.44g 2.44g
set plot_mgmp_alt = $curplot
strcmp same $plot_mgmp_alt $plot_last
if $same = 0
  set stale = 1
end
set plot_last = $plot_mgmp_alt

* LG-LP, 0 0 0 0 0 0
alter ven2 dc = 0
alter vst2 dc = 0
ac lin 1 2.44g 2.44g
set plot_lglp = $curplot
strcmp same $plot_lglp $plot_last
if $same = 0
  set stale = 1
end

* steps between codes
* A failed ac run leaves the previous plot current, which would repeat its
* S21, so nothing is printed unless every run made its own plot.
setplot const
if $stale = 0
  let s21_hgfp_db = db(2*{$plot_hgfp}.v(rfout))
  let s21_fp35_db = db(2*{$plot_fp35}.v(rfout))
  let s21_fp35_alt_db = db(2*{$plot_fp35_alt}.v(rfout))
  let s21_mgmp_db = db(2*{$plot_mgmp}.v(rfout))
  let s21_mgmp_alt_db = db(2*{$plot_mgmp_alt}.v(rfout))
  let s21_lglp_db = db(2*{$plot_lglp}.v(rfout))
  let step_hg_fp35_db = s21_hgfp_db - s21_fp35_db
  let step_hg_fp35_alt_db = s21_hgfp_db - s21_fp35_alt_db
  let step_hg_mg_db = s21_hgfp_db - s21_mgmp_db
  let step_hg_mg_alt_db = s21_hgfp_db - s21_mgmp_alt_db
  let step_mg_lg_db = s21_mgmp_db - s21_lglp_db
  print s21_hgfp_db s21_fp35_db s21_fp35_alt_db s21_mgmp_db s21_mgmp_alt_db s21_lglp_db
  print step_hg_fp35_db step_hg_fp35_alt_db step_hg_mg_db step_hg_mg_alt_db step_mg_lg_db
else
  echo no steps printed because an ac run made no plot of its own
end
.endc

.end
