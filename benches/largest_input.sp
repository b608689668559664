LNA largest input of every mode under the 1.98 V rule

* Tone at 2.44 GHz from 50 ohm, amplitude set per run
vrf rf_drive 0 dc 0 sin(0 0 2.44g)
rsrc rf_drive rfin 50
rload rfout 0 50

* Supply through 1 ohm and 2 nH
vvdd supply 0 dc {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 2n

* Bias current
iibias 0 ibias dc 100u
ribias ibias 0 1meg

* Mode pins, set per code
ven1 en1_drive 0 dc {vdd}
ren1 en1_drive en1 1k
vst1 st1_drive 0 dc {vdd}
rst1 st1_drive st1 1k
vfn1 fn1_drive 0 dc 0
rfn1 fn1_drive fn1 1k
ven2 en2_drive 0 dc {vdd}
ren2 en2_drive en2 1k
vst2 st2_drive 0 dc {vdd}
rst2 st2_drive st2 1k
vfn2 fn2_drive 0 dc 0
rfn2 fn2_drive fn2 1k

xdut rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd 0 lna

.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_drive.spice
.include ../netlist/lna_match.spice
.include ../netlist/lna_supply.spice
.include ../netlist/lna_macro.spice
.include ../netlist/ind_q10.spice

.control
* The core's inner nets go by their names in the macro's flat extraction
* (xcore_n1), because the macro is extracted as one cell.
save v(xdut.xmacro.gate) v(xdut.src) v(xdut.drain) v(vdd) v(ibias) v(xdut.xmacro.vcasc)
+ v(xdut.xmacro.casc_out1a) v(xdut.xmacro.casc_dump1a) v(xdut.xmacro.casc_out1b) v(xdut.xmacro.casc_dump1b) v(xdut.xmacro.comp1)
+ v(xdut.xmacro.casc_out2a) v(xdut.xmacro.casc_dump2a) v(xdut.xmacro.casc_out2b) v(xdut.xmacro.casc_dump2b) v(xdut.xmacro.comp2)
+ v(xdut.xmacro.xcore_n1) v(xdut.xmacro.xcore_n3a) v(xdut.xmacro.xcore_n3b) v(xdut.xmacro.xcore_n5a) v(xdut.xmacro.xcore_n5b)
+ v(xdut.xmacro.xcore_mbd) v(xdut.xmacro.xcore_cc1) v(xdut.xmacro.xcore_cc2)

let high = @vvdd[dc]
let limit_v = 1.98

* Search limits in dBm available from 50 ohm
* Every code starts at -20 dBm, the standard's largest input, then probes
* 6 dB further on the side that -20 dBm leaves open. Each next level is where
* a straight line in the tone's amplitude through two probes meets the limit,
* rounded down to whole dB and kept strictly inside the bracket. The line
* runs between the last passing and the first failing level once both are
* known, else through the last two probes. The search takes the stress to
* rise with the input power.
let lowest_dbm = -30
let highest_dbm = 0
let start_dbm = -20
let first_step_db = 6

* Every mode, through one code
* A disabled branch's drivers give the same gate levels whatever its ST and
* FN, so the forms that differ only in those ignored bits are one circuit.
* Where a mode can use either branch, branch 1 is run and branch 2, its
* mirror image in the array, is not.
set failed = 0
foreach mode hgfp fp35 fp30 fp25 lgfp mgmp mp25 lgmp lglp
  setplot const
  let mode_dbm = highest_dbm + 2
  let mode_stress_v = 0
  let mode_start_v = 0
  set mode_code = none
  set mode_at = none
  set mode_start_code = none
  set mode_start_at = none
  foreach device m2 m41a m42a m41b m42b m61a m62a m61b m62b
    let start_{$device}_v = 0
  end

  foreach entry 110110:hgfp 111110:fp35 111111:fp30 111100:fp25 100100:lgfp 110000:mgmp 111000:mp25 100000:lgmp 000000:lglp
    strslice code $entry 0 6
    strslice form_mode $entry 7 4
    strcmp differs $form_mode $mode
    if $differs = 0

      * Set the mode pins
      setplot const
      let code_value = $code
      let level_en1 = high*floor(code_value/100000)
      let level_st1 = high*(floor(code_value/10000) - 10*floor(code_value/100000))
      let level_fn1 = high*(floor(code_value/1000) - 10*floor(code_value/10000))
      let level_en2 = high*(floor(code_value/100) - 10*floor(code_value/1000))
      let level_st2 = high*(floor(code_value/10) - 10*floor(code_value/100))
      let level_fn2 = high*(code_value - 10*floor(code_value/10))
      alter ven1 dc = level_en1
      alter vst1 dc = level_st1
      alter vfn1 dc = level_fn1
      alter ven2 dc = level_en2
      alter vst2 dc = level_st2
      alter vfn2 dc = level_fn2

      * Bracket the limit between a passing and a failing level
      * The brackets start one step outside the range, which stands for
      * "no level passed" and "no level failed".
      let passed_dbm = lowest_dbm - 1
      let failed_dbm = highest_dbm + 1
      let passed_stress_v = 0
      let failed_stress_v = 0
      set passed_at = none
      set failed_at = none
      let probe_dbm = start_dbm
      let probes = 0
      let last_dbm = start_dbm
      let last_stress_v = 0
      while probes < 12
        setplot const
        let probe_amplitude = 2*sqrt(2*50*1e-3*10^(probe_dbm/10))
        alter @vrf[sin] = [ 0 $&probe_amplitude 2.44g ]

        * Settle 30 ns from the operating point, then 12 carrier cycles
        destroy all
        tran 5p 34.918n 0 5p
        let time_points = length(time)
        print time_points
        set run = $curplot
        if time[length(time) - 1] < 34.9n
          echo largest_input: tran stopped early for code $code at $&probe_dbm dBm
          quit 1
        end

        * Peak gate-source, gate-drain and drain-source voltage of every core device
        * The dummies are tied to vss on every terminal and are left out.
        let window = time ge 30n

        * Input devices, M1 as one node for its four halves
        let peak_m1_gs = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.src))*window)
        let peak_m1_gd = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.xmacro.xcore_n1))*window)
        let peak_m1_ds = vecmax(abs(v(xdut.xmacro.xcore_n1) - v(xdut.src))*window)
        foreach half m3a:n3a m3b:n3b m5a:n5a m5b:n5b
          strslice device $half 0 3
          strslice node $half 4 3
          let peak_{$device}_gs = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.src))*window)
          let peak_{$device}_gd = vecmax(abs(v(xdut.xmacro.gate) - v(xdut.xmacro.xcore_{$node}))*window)
          let peak_{$device}_ds = vecmax(abs(v(xdut.xmacro.xcore_{$node}) - v(xdut.src))*window)
        end

        * Cascode of the fixed device
        let peak_m2_gs = vecmax(abs(v(xdut.xmacro.vcasc) - v(xdut.xmacro.xcore_n1))*window)
        let peak_m2_gd = vecmax(abs(v(xdut.xmacro.vcasc) - v(xdut.drain))*window)
        let peak_m2_ds = vecmax(abs(v(xdut.drain) - v(xdut.xmacro.xcore_n1))*window)

        * Steering pairs, one a half
        foreach half m41a:m42a:1a:n3a m41b:m42b:1b:n3b m61a:m62a:2a:n5a m61b:m62b:2b:n5b
          strslice output $half 0 4
          strslice dump $half 5 4
          strslice name $half 10 2
          strslice node $half 13 3
          let peak_{$output}_gs = vecmax(abs(v(xdut.xmacro.casc_out{$name}) - v(xdut.xmacro.xcore_{$node}))*window)
          let peak_{$output}_gd = vecmax(abs(v(xdut.xmacro.casc_out{$name}) - v(xdut.drain))*window)
          let peak_{$output}_ds = vecmax(abs(v(xdut.drain) - v(xdut.xmacro.xcore_{$node}))*window)
          let peak_{$dump}_gs = vecmax(abs(v(xdut.xmacro.casc_dump{$name}) - v(xdut.xmacro.xcore_{$node}))*window)
          let peak_{$dump}_gd = vecmax(abs(v(xdut.xmacro.casc_dump{$name}) - v(vdd))*window)
          let peak_{$dump}_ds = vecmax(abs(v(vdd) - v(xdut.xmacro.xcore_{$node}))*window)
        end

        * Bias replica and its cascode
        let peak_mb_gs = vecmax(abs(v(ibias) - 0)*window)
        let peak_mb_gd = vecmax(abs(v(ibias) - v(xdut.xmacro.xcore_mbd))*window)
        let peak_mb_ds = vecmax(abs(v(xdut.xmacro.xcore_mbd) - 0)*window)

        let peak_mbc_gs = vecmax(abs(v(xdut.xmacro.vcasc) - v(xdut.xmacro.xcore_mbd))*window)
        let peak_mbc_gd = vecmax(abs(v(xdut.xmacro.vcasc) - v(ibias))*window)
        let peak_mbc_ds = vecmax(abs(v(ibias) - v(xdut.xmacro.xcore_mbd))*window)

        * Compensation switches
        let peak_ms1_gs = vecmax(abs(v(xdut.xmacro.comp1) - v(xdut.src))*window)
        let peak_ms1_gd = vecmax(abs(v(xdut.xmacro.comp1) - v(xdut.xmacro.xcore_cc1))*window)
        let peak_ms1_ds = vecmax(abs(v(xdut.xmacro.xcore_cc1) - v(xdut.src))*window)

        let peak_ms2_gs = vecmax(abs(v(xdut.xmacro.comp2) - v(xdut.src))*window)
        let peak_ms2_gd = vecmax(abs(v(xdut.xmacro.comp2) - v(xdut.xmacro.xcore_cc2))*window)
        let peak_ms2_ds = vecmax(abs(v(xdut.xmacro.xcore_cc2) - v(xdut.src))*window)

        * Take the largest and name its device and pair
        let stress_v = 0
        set stress_at = none
        foreach device m1 m3a m3b m5a m5b m2 m41a m42a m41b m42b m61a m62a m61b m62b mb mbc ms1 ms2
          foreach pair gs gd ds
            let peak = peak_{$device}_{$pair}
            if peak > stress_v
              let stress_v = peak
              set stress_at = {$device}_{$pair}
            end
          end
        end

        * Keep the probe's figure in the const plot, which destroy leaves alone
        setplot const
        let stress_v = {$run}.stress_v
        let probes = probes + 1
        echo largest_input: code $code at $&probe_dbm dBm reaches $&stress_v V at $stress_at
        if probe_dbm = start_dbm
          if stress_v > mode_start_v
            let mode_start_v = stress_v
            set mode_start_code = "$code"
            set mode_start_at = $stress_at
          end

          * Keep the cascodes' and steering pairs' own peaks at -20 dBm
          foreach device m2 m41a m42a m41b m42b m61a m62a m61b m62b
            foreach pair gs gd ds
              let peak = {$run}.peak_{$device}_{$pair}
              let kept = start_{$device}_v
              if peak > kept
                let start_{$device}_v = peak
              end
            end
          end
        end
        if stress_v <= limit_v
          let passed_dbm = probe_dbm
          let passed_stress_v = stress_v
          set passed_at = $stress_at
        else
          let failed_dbm = probe_dbm
          let failed_stress_v = stress_v
          set failed_at = $stress_at
        end

        * Stop once whole dB bracket the limit
        if failed_dbm - passed_dbm <= 1
          break
        end

        * Pick the two points of the line
        let next_dbm = floor((passed_dbm + failed_dbm)/2)
        if probes = 1
          let next_dbm = probe_dbm + first_step_db
          if stress_v > limit_v
            let next_dbm = probe_dbm - first_step_db
          end
        else
          let low_dbm = last_dbm
          let low_v = last_stress_v
          let high_dbm = probe_dbm
          let high_v = stress_v
          if passed_dbm >= lowest_dbm
            if failed_dbm <= highest_dbm
              let low_dbm = passed_dbm
              let low_v = passed_stress_v
              let high_dbm = failed_dbm
              let high_v = failed_stress_v
            end
          end

          * Meet the limit on the line, in amplitude
          let low_amplitude = 10^(low_dbm/20)
          let high_amplitude = 10^(high_dbm/20)
          let slope = (high_v - low_v)/(high_amplitude - low_amplitude)
          if slope > 0
            let target_amplitude = low_amplitude + (limit_v - low_v)/slope
            if target_amplitude > 10^((lowest_dbm - 1)/20)
              let next_dbm = floor(20*log10(target_amplitude))
            else
              let next_dbm = lowest_dbm
            end
          end
        end

        * Keep the level strictly inside the bracket, which lies in the range
        if next_dbm <= passed_dbm
          let next_dbm = passed_dbm + 1
        end
        if next_dbm >= failed_dbm
          let next_dbm = failed_dbm - 1
        end
        let last_dbm = probe_dbm
        let last_stress_v = stress_v
        let probe_dbm = next_dbm
      end
      if failed_dbm - passed_dbm > 1
        echo largest_input: code $code found no limit in $&probes runs
        set failed = 1
      end

      * Report the code and keep the mode's worst form
      if passed_dbm < lowest_dbm
        echo largest_input: code $code fails at -30 dBm already with $&failed_stress_v V at $failed_at
      else
        if failed_dbm > highest_dbm
          echo largest_input: code $code holds up to 0 dBm with $&passed_stress_v V at $passed_at
        else
          echo largest_input: code $code holds to $&passed_dbm dBm with $&passed_stress_v V at $passed_at and reaches $&failed_stress_v V at $failed_at at $&failed_dbm dBm
        end
      end
      if passed_dbm < mode_dbm
        let mode_dbm = passed_dbm
        set mode_code = "$code"
        if passed_dbm < lowest_dbm
          let mode_stress_v = failed_stress_v
          set mode_at = $failed_at
        else
          let mode_stress_v = passed_stress_v
          set mode_at = $passed_at
        end
      end
    end
  end

  * Print the limit, or say plainly that it lies outside the range
  setplot const
  if mode_dbm < lowest_dbm
    echo largest_input_{$mode}_dbm is under -30 dBm: code $mode_code already reaches $&mode_stress_v V at $mode_at at -30 dBm
    let overdrive_{$mode}_at_lowest_v = mode_stress_v
    print overdrive_{$mode}_at_lowest_v
  else
    if mode_dbm > highest_dbm
      echo largest_input_{$mode}_dbm is above 0 dBm: every form stays at or under 1.98 V at 0 dBm with at most $&mode_stress_v V at $mode_at in code $mode_code
      let overdrive_{$mode}_at_highest_v = mode_stress_v
      print overdrive_{$mode}_at_highest_v
    else
      echo largest_input: $mode is limited by code $mode_code with $&mode_stress_v V at $mode_at
      let largest_input_{$mode}_dbm = mode_dbm
      let overdrive_{$mode}_at_largest_v = mode_stress_v
      print largest_input_{$mode}_dbm overdrive_{$mode}_at_largest_v
    end
  end

  * Print the stress at -20 dBm, worst form and each cascode
  echo largest_input: $mode at -20 dBm reaches $&mode_start_v V at $mode_start_at in code $mode_start_code
  let overdrive_{$mode}_minus20dbm_v = mode_start_v
  print overdrive_{$mode}_minus20dbm_v
  foreach device m2 m41a m42a m41b m42b m61a m62a m61b m62b
    let peak_{$mode}_{$device}_minus20dbm_v = start_{$device}_v
    print peak_{$mode}_{$device}_minus20dbm_v
  end
end
if $failed = 1
  quit 1
end
.endc

.end
