Output match off centre and too narrow
======================================

The output match (lna_match) couples the cascode drain to RFOUT, a 50 ohm
port, through a capacitive divider. C1 runs in series from the drain to RFOUT
and CP shunts RFOUT to vss. The drain tank is LD, a lumped inductor with a Q
of 10 at 2.44 GHz, with the drain capacitance of the cascodes and the divider.
The MIM capacitors move by about 12 % either way between the cap high and cap
low corners, while LD does not.

Symptom
-------

No row held S22 in the first cut. Once the sp bench printed the worst S22 from
2.40 to 2.48 GHz of every mode, it read -7.85 dB at tt, -6.80 dB at ss_hot,
-6.56 dB at ss_cold and -3.86 dB at ff_cold, against the -8 dB that the
specification allows for S11. At 2.44 GHz RFOUT looked like 30 - j19 ohm in
HG-FP at tt, 32 - j32 ohm at ss_cold and 19 - j17 ohm at ff_cold.

Cause
-----

The divider (C1 0.52 pF, CP 1.6 pF, RSH 740 ohm) left RFOUT low and
capacitive at every corner. Its large CP gave a high transformation ratio,
so the drain was loaded lightly and the output network had a high loaded Q.
About 60 % of the tank capacitance was MIM, so each cap corner moved the
output resonance by about 3.5 %, which that narrow match could not absorb.
HG-FP and the low-gain modes also differ in drain conductance (about 550 and
700 ohm at tt), so no single centre served both.

Fix
---

The match was sized again against every mode at the four corners and at the
crossings. The two-port up to the drain came from a copy of the sp deck in
which a DC block replaced the match.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Purpose
   * - RD with CS
     - 1.36 kohm (res_high_po_1p41, l = 4.7) in series with 2 pF (MIM, 31.5 um square)
     - damps the drain from about 570 to 400 ohm, which lowers the loaded Q
   * - C1
     - 0.51 pF (MIM, 15.8 um square)
     - series arm, centres the output at 2.44 GHz midway between the cap corners
   * - CP
     - 0.21 pF (MIM, 10 um square)
     - shunt arm, brings the damped drain to about 65 ohm at RFOUT
   * - RSH
     - 237 ohm (res_high_po_5p73, l = 2.9)
     - carries a fifth of the port's conductance, which the cap corners do not move
   * - LD
     - 6 nH on the extracted core (6.3 nH on the schematic)
     - recentres the tank with the new C1

The metal resistor under CP is gone. CP now has 77 ohm of reactance at
10 GHz instead of shorting RFOUT, so 1/\|S22\| there stays above 1.18, and
at 0.1 GHz, where C1 blocks, RSH holds it above 1.44. RFOUT now looks like
50 + j2 ohm in HG-FP at tt, 61 + j13 ohm at ss_cold and 42 - j11 ohm at
ff_cold.

Damping costs gain. HG-FP S21 falls by 0.8 to 1.4 dB, to 12.2 dB at ss_hot.
The gain steps move by -0.7 to +0.25 dB and stay inside their windows. The
closest are MG-MP and LG-LP at ss_hot (-1.20 and -3.23 dB, against -1.4 and
-3.5 dB). The lower drain swing brings the overdrive figure at ff_cold
(``signoff sim signoff/lna.toml overdrive --corner ff_cold``) from 1.90 to
1.76 V.

Results
-------

The figures below come from ``signoff sim signoff/lna.toml sp --corner X``
on the schematic: before the fix at commit cc94b22, and after it at commit
4807633. Each S22 is the worst of every mode and form, and the least mu is
that of every mode from 0.1 to 10 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst S22 (dB)
     - HG-FP S21 (dB)
     - Least mu
     - LG-FP step (dB)
   * - tt
     - -7.85 to -16.84
     - 14.20 to 12.79
     - 1.074 to 1.239
     - -5.01 to -5.35
   * - ss_hot
     - -6.80 to -13.49
     - 12.93 to 12.17
     - 1.103 to 1.185
     - -4.62 to -5.32
   * - ss_cold
     - -6.56 to -14.04
     - 13.94 to 12.94
     - 1.069 to 1.192
     - -4.65 to -5.35
   * - ff_cold
     - -3.86 to -11.51
     - 14.29 to 13.03
     - 1.051 to 1.320
     - -5.78 to -5.53

The crossings were run with the same bench and a configuration that lists
their corners, kept outside the repository, at the same two commits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst S22 (dB)
     - HG-FP S21 (dB)
     - Least mu
     - LG-FP step (dB)
   * - ss, -40 C, 1.62 V, passives low
     - -5.38 to -14.84
     - 14.16 to 12.42
     - 1.051 to 1.310
     - -5.43 to -5.40
   * - ff, 85 C, 1.62 V, passives low
     - -4.33 to -12.45
     - 13.03 to 11.83
     - 1.074 to 1.304
     - -5.49 to -5.34
   * - ff, 85 C, 1.62 V, passives high
     - -7.81 to -14.55
     - 13.19 to 12.39
     - 1.104 to 1.189
     - -4.50 to -5.23
   * - tt, passives high
     - -7.60 to -14.37
     - 13.87 to 12.88
     - 1.088 to 1.191
     - -4.66 to -5.34
   * - tt, passives low
     - -4.60 to -13.09
     - 13.77 to 12.32
     - 1.063 to 1.308
     - -5.56 to -5.43

After the fix the HG-FP noise figure is 2.73 dB at ss_hot (2.68 dB before),
and the supply sideband is -53.0 dBc at ff_cold (-51.5 dBc before), from the
noise and ripple benches at the same commits.

Note that the drawn core will add capacitance on the drain net. A copy of the
sp deck with 30 fF added from the drain to vss gives a worst S22 of -12.0 dB
and an HG-FP S21 of 11.9 dB, both at ss_hot, and with 50 fF it gives
-11.0 dB and 11.7 dB. The rows s22_hgfp to s22_lgfp hold the worst S22 of
each mode to -8 dB at every corner.

On the extracted core the drain net carries 84.5 fF of wiring against the
20 fF of the schematic's estimate, which moved the output resonance down.
With LD at 6.3 nH the worst S22 was -10.8 dB at ss_hot, and LD went back to
6 nH. ``signoff sim signoff/lna.toml sp`` on the extracted core at commit
995847a then gives a worst S22 of -22.8 dB (HG-FP) to -17.8 dB (LG-LP) at
tt, -12.7 dB at ss_hot, -13.4 dB at ss_cold and -12.0 dB at ff_cold, each
in LG-LP, with HG-FP S21 of 12.5, 11.9, 12.7 and 12.7 dB.
