# sectored-gain: reconfigurable 2.4 GHz LNA on SKY130

sectored-gain is the low-noise amplifier of an IEEE 802.15.4 receiver on SKY130. It is an inductively degenerated cascode with an added gate-source capacitor (CX), built from nfet_01v8, the PDK's MIM capacitors and poly resistors, and lumped inductors with a Q of 10 at 2.44 GHz. The input device is split into a fixed two-unit device (M1) and two one-unit branches (M3, M5) that share its gate and its degeneration inductor. Each branch is built as two half-unit sub-branches with a steering pair each. Four static pins enable each branch and steer its current either to the output or to VDD, which gives the specification's five modes of gain and power from one matched input. Two optional pins, FN1 and FN2, dump half of a steered branch and add four finer gain steps at full and three-quarter power.

The circuit is at transistor level. Every block (lna_core, lna_bias, lna_drive, lna_match and lna_supply) is drawn, and every row of `signoff/lna.toml` is judged with each block's extraction (capacitance only) in place of its schematic. Each extraction holds its own block's wiring and MIM bottom plates. The wiring between the blocks is still an estimate in the top netlist (CWG on the gate line, CWD on the drain), until the blocks are placed and wired in one macro.

The bias is a low-voltage cascode mirror. IBIAS enters at the gate of the replica MB, under its cascode MBC, and lna_bias makes vcasc from a copy of IBIAS, one cascode gate-source voltage above the drop of a poly resistor, so the cascode sources sit near 0.55 V. The off cascode of every enabled branch is held at voff, a tap just under that level, so that no core device sees more than 1.98 V at -20 dBm in LG-FP.

The Python model (lna/model.py) computes S21, S11, the noise figure and IIP3 of every mode from block simulations of the drawn blocks at the same corner. The model bench (`model`, lna/model_bench.py with benches/model.sp) ramps the core's gate at five source-node offsets for the drain current's Taylor terms in vgs and vs, takes the core's branches and the bias, match and supply networks from AC runs and the input devices' drain noise from .noise, and reads the inductors, R2 and the wiring estimates CWG and CWD from the top netlist. It solves the node equations at the gate, the source node and the drain, and takes IIP3 from a third-order Volterra series of that loop. The same bench simulates the whole LNA on transistors in each mode's first form, in a deck of its own (benches/model_lna.sp), since form_s21 holds every other form within 0.1 dB of its first; rows hold the model's HG-FP S21 within 0.5 dB of it (model_agreement) and each mode's gain step within 0.6 dB (step_computed_MODE). LG-FP IIP3 (iip3_lgfp) is the model's figure.

## Block diagram

```
 RFIN --[LG 5.75n]-[CIN 3p]--+-- R2 --- gate -----------------------------+
                             |                                            |
           RB 5k <-- CF 2p <-- RF 2k <-- mirror = IBIAS pin (MB gate)     |
                                                                          |
 lna_bias: MQ copies IBIAS, MP1/MP2 return it into MC over RX
           --> vcasc (M2 gate, driver supply, CVC 3.9p), voff (tap of RX)
                                                                          |
 lna_core: M1 (2 units), M3, M5 (1 unit each) on gate, CX gate-src,
           compensation capacitor and switch per branch,
           cascode M2, a steering pair on each half-branch (1a, 1b, 2a, 2b), MB under MBC
               | src                               | drain
             [LS 1.25n]                            +--[LD 6n]-- VDD
               |                                   |
              VSS            lna_match: RD 1.36k and 2p to VSS at the drain,
                             C1 0.51p series, CP 0.21p and RSH 237 to VSS -- RFOUT
 EN1 ST1 0   -> lna_drive -> casc_out1a, casc_dump1a, comp1   (supplied from vcasc, off levels at voff)
 EN1 ST1 FN1 -> lna_drive -> casc_out1b, casc_dump1b, comp1   (FN pulled down inside)
 EN2 ST2 0   -> lna_drive -> casc_out2a, casc_dump2a, comp2
 EN2 ST2 FN2 -> lna_drive -> casc_out2b, casc_dump2b, comp2
 VDD -> lna_supply: 22 pF of MIM plus a 22 pF, 12 ohm snubber
```

## Modes

| Mode | EN1 ST1 FN1 EN2 ST2 FN2 | Units on | Units at the output |
|---|---|---|---|
| HG-FP | 1 1 0 1 1 0 | 4 | 4 |
| FP35 | 1 1 1 1 1 0, or 1 1 0 1 1 1 | 4 | 3.5 |
| FP30 | 1 1 1 1 1 1 | 4 | 3 |
| FP25 | 1 1 1 1 0 x, or 1 0 x 1 1 1 | 4 | 2.5 |
| LG-FP | 1 0 x 1 0 x | 4 | 2 |
| MG-MP | 1 1 0 0 x x, or 0 x x 1 1 0 | 3 | 3 |
| MP25 | 1 1 1 0 x x, or 0 x x 1 1 1 | 3 | 2.5 |
| LG-MP | 1 0 x 0 x x, or 0 x x 1 0 x | 3 | 2 |
| LG-LP | 0 x x 0 x x | 2 | 2 |

Power follows the units that are on and gain follows the units at the output. A steering bit is ignored while its branch is disabled, and a fine bit while its branch is disabled or dumping. With FN1 and FN2 at 0 or open, the LNA is the five-mode amplifier of the specification (HG-FP, MG-MP, LG-LP, LG-MP and LG-FP, with the codes EN1 ST1 EN2 ST2 of its mode table). The codes 1 1 0 1 0 x and 1 0 x 1 1 0 are not used. They give full power with one whole branch at the output and the other dumped, and the sp bench prints their figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF input, 2.40 to 2.48 GHz, DC blocked inside |
| RFOUT | out | 50 ohm RF output, DC blocked inside |
| EN1, ST1, EN2, ST2 | in | static mode pins at VDD levels |
| FN1, FN2 | in, optional | static fine-step pins at VDD levels, default 0: each is pulled down inside by a long nfet_01v8, so an open pin reads 0. A high pin feeds it 2.5 to 4.7 uA, the most at 1.98 V and -40 C (codes bench of the CI run on commit af7e117 at the four signoff corners, every block extracted) |
| IBIAS | in | bias current, 100 uA into the gate of the replica MB; the pin sits one gate-source voltage up, 0.75 to 0.84 V, so a pfet_01v8 mirror on VDD can feed it |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Layout

`make layout` draws every block with its script in layout/ into build/gds/CELL.gds. The scripts share one module of shapes, layout/primitives.py (layers, cut arrays, via stacks, a MOS of vertical fingers as an nfet_01v8 or a pfet_01v8, a res_high_po, a MIM, taps and the guard ring), and there is no router. Each block sits in its own substrate guard ring on vss, with every port labelled on metal in its top cell, and has a configuration of its own, `signoff/lna_BLOCK.toml`, that clears DRC (Magic and KLayout), LVS and extraction and holds one row of the whole LNA with that block extracted. `make layout-png` draws the pictures below from the GDS.

![lna_core layout](doc/lna_core_layout.png)

The core's input row holds the halves of M1 (A), M3 (B) and M5 (C) in the order A B C A, MB, A C B A, with a one-finger dummy at each end. Each B and C column is one diffusion whose drains are shared out between the branch's halves a and b, ten fingers each, under four steering pieces in the same order, and the right-hand columns are mirrored, so each half and each of its steering pieces sits at plus and minus x about the centre. Every input finger is 3 um wide, with its gate contacted at both ends by two licons. The cascode row above holds a piece of M2 over each A half and MBC over MB. CX, the compensation capacitors and their switches sit to the left of the array. The src bus runs on metals 2, 3 and 4 under the input row, and LS lands on it at the array centre.

![lna_bias layout](doc/lna_bias_layout.png)

The bias places CIN, CF and CVC in one row. MP1 and MP2 share one diffusion of 32 fingers above CIN, their drains alternating between pmir and vcasc strip by strip, in an n-well tied to vdd. The gate line is CIN's top plate, one short metal 4 tab and RB's lower head, in the corner between CIN and CF, and no other wire crosses it. RF and RB stand side by side, and so do the two RX segments above CF, each pair in one resistor implant.

![lna_drive layout](doc/lna_drive_layout.png)

The driver holds its nfets in one row on a substrate rail and its pfets above them in one n-well under the vcasc rail, with six metal 3 tracks between the rows. The two 0.5 pF MIMs share one vss plate below the logic. All four half-branch drivers are this one cell.

![lna_match layout](doc/lna_match_layout.png)

The output match places CS on the left and C1 over CP on the right, with RD upright between them, so the drain pin reaches RD and C1's top plate on short metal 4. RFOUT is C1's bottom plate joined to CP's top plate in the gap between them, and RSH stands beside CP.

![lna_supply layout](doc/lna_supply_layout.png)

The decoupling bank (twelve 30 um MIMs on one vss plate) and the snubber (twelve on one snub plate) sit side by side under one metal 4 sheet on vdd, with the twelve snubber resistors in a row above the snubber squares.

The outer edges of each block, guard ring included, as `make layout` draws them on commit af7e117:

| Block | Width (um) | Height (um) | Area (um2) | Instances |
|---|---|---|---|---|
| lna_core | 172.93 | 28.80 | 4980 | 1 |
| lna_bias | 120.91 | 48.89 | 5911 | 1 |
| lna_drive | 34.29 | 29.95 | 1027 | 4 |
| lna_match | 58.58 | 36.89 | 2161 | 1 |
| lna_supply | 196.25 | 137.75 | 27033 | 1 |
| all instances | | | 44194 | |

The blocks are not yet placed into one macro, so the lines between them are still the estimates CWG and CWD of the top netlist.

## Results

Every row of the specification's limits and the project's own rows (gain steps, S22, IBIAS headroom and overdrive), with its worst figure at each corner. Every transistor figure comes with the capacitance-only extraction of all five blocks in place of their schematics, and with the wiring between the blocks as the estimates CWG and CWD of the top netlist. LG-FP IIP3 is the Python model's figure, and the model_agreement and step_computed rows hold the model against the transistors. The From column says which.

<!-- results table: generated by scripts/results_table.py, do not edit by hand -->
Every mode at tt, from the sp, noise and top benches of signoff run signoff/lna.toml in CI on a clean clone of commit af7e117 (2026-12-24, 529 s of wall time and 3055 s of processor time for the whole of .ci/run):

| Mode | S21 (dB) | worst S11 (dB) | worst S22 (dB) | least mu | noise figure (dB) | transient gain (dB) | largest input, tt (dBm) | largest input, ff_cold (dBm) |
|---|---|---|---|---|---|---|---|---|
| HG-FP | 11.84 | -18.11 | -20.46 | 1.184 | 2.45 | 11.75 | -14 | -18 |
| MG-MP | 10.67 | -18.51 | -18.77 | 1.182 | 2.94 | 10.54 | -26 | under -30 |
| LG-LP | 8.70 | -17.57 | -17.19 | 1.180 | 3.74 | 8.54 | -24 | under -30 |
| LG-MP | 7.40 | -16.39 | -17.41 | 1.181 | 4.73 | 7.29 | -23 | under -30 |
| LG-FP | 6.31 | -14.63 | -17.47 | 1.183 | 5.62 | 6.27 | -10 | -15 |
| FP35 | 10.81 | -16.91 | -19.62 | 1.184 | 3.04 | 10.72 | -15 | -20 |
| FP30 | 9.60 | -15.98 | -18.87 | 1.184 | 3.73 | 9.51 | -14 | -18 |
| FP25 | 8.14 | -15.22 | -18.13 | 1.183 | 4.57 | 8.06 | -12 | -17 |
| MP25 | 9.21 | -17.32 | -18.07 | 1.182 | 3.73 | 9.09 | -24 | under -30 |

Transient gains from the recorded run `make settling` on commit 4270388, largest inputs from the recorded run `make largest-input` on commit d0adc6f. A cell reads 'not run' where its bench or run printed no figure.

| Step at 2.44 GHz, largest over forms | dB |
|---|---|
| HG-FP to FP35 | 1.02 |
| FP35 to FP30 | 1.22 |
| FP30 to FP25 | 1.46 |
| FP25 to LG-FP | 1.84 |
| largest between adjacent full-power modes | 1.84 |

| Settling | tt (%) |
|---|---|
| VDD current 150 ns after the change from HG-FP to LG-LP, off its settled value | 0.307 |
| vcasc 300 ns after power-up, off its settled value | 0.120 |
| gate 300 ns after power-up, off its settled value | 0.012 |

Every row, worst figure at each corner:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|
| s21_hgfp | at least 10 | dB | 11.84 | 11.1 | 11.9 | 12.23 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| nf_hgfp | at most 4.5 | dB | 2.447 | 3.183 | 1.975 | 1.74 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_hgfp | at most -8 | dB | -18.11 | -19.71 | -17.37 | -16.11 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_mgmp | at most -8 | dB | -18.51 | -20.81 | -19.88 | -15.61 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_lglp | at most -8 | dB | -17.57 | -18.44 | -21.84 | -15.44 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_lgmp | at most -8 | dB | -16.39 | -18.7 | -17.74 | -13.81 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_lgfp | at most -8 | dB | -14.63 | -16.75 | -14.86 | -12.45 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_hgfp | at least 1 |  | 1.184 | 1.139 | 1.145 | 1.252 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_mgmp | at least 1 |  | 1.182 | 1.137 | 1.143 | 1.25 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_lglp | at least 1 |  | 1.18 | 1.135 | 1.141 | 1.248 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_lgmp | at least 1 |  | 1.181 | 1.135 | 1.142 | 1.25 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_lgfp | at least 1 |  | 1.183 | 1.136 | 1.143 | 1.253 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| sideband | at most -36 | dBc | -53.37 | -53.83 | -53.12 | -53.18 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| power_hgfp | at most 9 | mW | 7.206 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| lglp_current | at most 60 | % | 56.74 | 56.24 | 56.63 | 57.44 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| equal_current | at most 1 | % | 0.06792 | 0.05655 | 0.06933 | 0.0799 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| iip3_lgfp | at least -10 | dBm | 2.568 | 3.164 | 2.35 | 2.297 | Python model, from block simulations (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| model_agreement | at most 0.5 | dB | 0.08676 | 0.1067 | 0.07746 | 0.05773 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| main_gain_typical | at least 10 | dB | 11.75 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| main_gain | at least 10 | dB | 11.75 | 10.97 | 11.78 | 12.21 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| spread_hg_mg | sigma at most 0.3 | dB | 0.03042 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| spread_hg_mg_alt | sigma at most 0.3 | dB | 0.02972 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| spread_mg_lg | sigma at most 0.3 | dB | 0.04377 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| nf_hgfp_stretch (stretch) | at most 3.5 | dB | 2.447 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| sideband_stretch (stretch) | at most -46 | dBc | -53.37 | -53.83 | -53.12 | -53.18 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_hgfp | at most -8 | dB | -20.46 | -12.71 | -13.36 | -15.42 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_mgmp | at most -8 | dB | -18.77 | -12.08 | -12.74 | -14.83 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_lglp | at most -8 | dB | -17.19 | -11.5 | -12.12 | -13.92 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_lgmp | at most -8 | dB | -17.41 | -11.59 | -12.19 | -14.16 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_lgfp | at most -8 | dB | -17.47 | -11.62 | -12.18 | -14.32 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_mgmp | at least -1.4 and at most -0.4 | dB | -1.168 | -1.307 | -1.278 | -1.041 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_lglp | at least -3.5 and at most -1.9 | dB | -3.138 | -3.427 | -3.331 | -2.873 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_lgmp | at least -4.9 and at most -3 | dB | -4.434 | -4.573 | -4.591 | -4.324 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_lgfp | at least -6.1 and at most -4 | dB | -5.526 | -5.562 | -5.61 | -5.524 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_fp35 | at most -8 | dB | -16.91 | -18.75 | -16.57 | -14.81 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_fp30 | at most -8 | dB | -15.98 | -17.95 | -15.9 | -13.82 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_fp25 | at most -8 | dB | -15.22 | -17.29 | -15.33 | -13.04 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s11_mp25 | at most -8 | dB | -17.32 | -19.63 | -18.68 | -14.61 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_fp35 | at most -8 | dB | -19.62 | -12.4 | -13.03 | -15.27 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_fp30 | at most -8 | dB | -18.87 | -12.13 | -12.73 | -15.11 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_fp25 | at most -8 | dB | -18.13 | -11.86 | -12.44 | -14.69 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| s22_mp25 | at most -8 | dB | -18.07 | -11.83 | -12.45 | -14.54 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_fp35 | at least 1 |  | 1.184 | 1.138 | 1.145 | 1.253 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_fp30 | at least 1 |  | 1.184 | 1.138 | 1.145 | 1.254 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_fp25 | at least 1 |  | 1.183 | 1.137 | 1.144 | 1.253 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| mu_mp25 | at least 1 |  | 1.182 | 1.136 | 1.143 | 1.25 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_fp35 | at least -1.33 and at most -0.67 | dB | -1.022 | -1.044 | -1.048 | -1.005 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_fp30 | at least -2.54 and at most -1.86 | dB | -2.235 | -2.273 | -2.284 | -2.209 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_fp25 | at least -4 and at most -3.31 | dB | -3.691 | -3.735 | -3.761 | -3.67 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_mp25 | at least -3.07 and at most -2.17 | dB | -2.6 | -2.77 | -2.763 | -2.471 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| step_computed_mgmp | at most 0.6 | dB | 0.006216 | 0.004066 | 0.01259 | 0.004294 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_lglp | at most 0.6 | dB | 0.008714 | 0.002217 | 0.02132 | 0.008535 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_lgmp | at most 0.6 | dB | 0.1137 | 0.106 | 0.09713 | 0.125 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_lgfp | at most 0.6 | dB | 0.2436 | 0.2242 | 0.2222 | 0.2613 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_fp35 | at most 0.6 | dB | 0.03076 | 0.02946 | 0.02833 | 0.03179 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_fp30 | at most 0.6 | dB | 0.07547 | 0.07119 | 0.06918 | 0.07912 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_fp25 | at most 0.6 | dB | 0.1404 | 0.1308 | 0.1284 | 0.1494 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| step_computed_mp25 | at most 0.6 | dB | 0.04019 | 0.03898 | 0.03003 | 0.04528 | Python model against transistors (extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply) | met |
| form_current | at most 0.3 | % | 7.71e-06 | 5.628e-07 | 2.262e-07 | 3.757e-07 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| form_s21 | at most 0.1 | dB | 0.02598 | 0.02368 | 0.02832 | 0.03043 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| equal_current_fp | at most 1 | % | 0.06792 | 0.05655 | 0.06933 | 0.07991 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| equal_current_mp | at most 1 | % | 0.03862 | 0.032 | 0.03966 | 0.04577 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| spread_hg_fp35 | sigma at most 0.3 | dB | 0.02261 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| spread_hg_fp35_alt | sigma at most 0.3 | dB | 0.02103 | not run | not run | not run | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| ibias_headroom | at least 0.4 | V | 1.03 | 0.8453 | 0.7765 | 1.21 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |
| overdrive_lgfp | at most 1.98 | V | 1.489 | 1.263 | 1.354 | 1.722 | extracted lna_core, lna_bias, lna_drive, lna_match, lna_supply | met |

Figures from signoff run signoff/lna.toml in CI on a clean clone of commit af7e117 (2026-12-24, 529 s of wall time and 3055 s of processor time for the whole of .ci/run). A row that holds at fewer corners shows 'not run' at the others.
<!-- end of results table -->

Each drawn block is also signed off on its own, by signoff/lna_BLOCK.toml in the same CI run: zero DRC errors in Magic and KLayout, an LVS match, and its row at its three corners with that block extracted and every other block as its schematic. Each S21 row is HG-FP S21 of the whole LNA, and the supply row is the sideband from 20 mV of VDD ripple.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| core_s21_hgfp | at least 10 | dB | 11.89 | 11.24 | 12.10 | extracted lna_core | met |
| bias_s21_hgfp | at least 10 | dB | 12.27 | 11.90 | 12.13 | extracted lna_bias | met |
| drive_s21_hgfp | at least 10 | dB | 12.23 | 11.87 | 12.07 | extracted lna_drive | met |
| match_s21_hgfp | at least 10 | dB | 12.22 | 11.76 | 12.24 | extracted lna_match | met |
| supply_sideband | at most -36 | dBc | -53.78 | -53.99 | -54.02 | extracted lna_supply | met |

Every row of the specification and every project row is met at every corner, and `signoff run signoff/lna.toml` ends in SIGNOFF PASS. The transient gain of the new modes comes from the top_fine bench, a recorded run outside CI with every block extracted (`make settling` on commit 4270388, doc/records.rst): 10.72 dB in FP35, 9.51 dB in FP30, 8.06 dB in FP25 and 9.09 dB in MP25 at tt. The largest step between adjacent full-power modes is the last, 1.84 dB from FP25 to LG-FP at tt (sp bench of the CI run above, every block extracted).

Six planted faults must be caught on every run, and all six were caught in the CI run above. Four are in signoff/lna.toml: a dump decode that loses EN (caught by form_current, on the codes bench), a decoder that ignores ST (caught by step_lgfp), a half-b output decode that loses EN (caught by form_current, on the codes bench that applies all 64 codes), and the gate-line and mirror pins of lna_bias swapped in the top netlist (caught by model_agreement, because the model is built from each block on its own). The three driver faults patch the driver's netlist and its layout script alike, so the patched driver still clears LVS and its extraction carries the fault. Two are layout slips in a block's own configuration: drain straps dropped on the n1 track of the core (caught by LVS in signoff/lna_core.toml), and the via stack missing on C1's top plate in lna_match (caught by LVS in signoff/lna_match.toml).

The model's IIP3 was checked against a two-tone run on the transistors at the four signoff corners (`make two-tone` on commit 2155c2d, extracted core). The model reads 1.0 to 1.8 dB above the transistors in LG-FP and 0.5 to 2.2 dB above them in HG-FP, and both put the worst corner at ff_cold, where LG-FP reads 0.01 dBm on the transistors. doc/datasheet.md gives every mode's figures at every corner with their source, and the model's error at each corner.

The runs that CI does not make (crossings, largest input of every mode, drain-gate feedback, late IBIAS, IBIAS from a pfet_01v8 mirror, settling, power without LS's DC drop, two-tone IIP3, FN1 and FN2 open, the bias operating point and the source-bus ladder) are recorded in doc/records.rst, each with its commit and date. The crossings were rerun with every block extracted (commit 4270388), and no row is missed at any crossing.

## Open items

One entry stands in `signoff/pending`, which CI prints: the assembled macro lna_macro, "not built yet". Its locked limits are copied into signoff/, but it has no configuration, layout or netlist yet, so the lines between the blocks are still the estimates CWG and CWD. Every other row is met, and every configuration in signoff/ ends SIGNOFF PASS. Three figures that are not rows of the specification are worth knowing. Each comes from a recorded run of doc/records.rst or from the CI run named with it.

- In MG-MP, MP25, LG-LP and LG-MP the disabled branch's input device pulls its drain node to 0 V, so that branch's off output cascode holds VDD plus the output swing from drain to source. These modes stay under the 1.98 V rule up to -26, -24, -24 and -23 dBm at tt, but at ff_cold, where VDD alone is 1.98 V, no input does. Every full-power mode holds to -20 dBm at both corners, FP35 by the least margin (1.932 V at ff_cold), and LG-FP, the mode for large inputs, holds to -15 dBm at ff_cold (`make largest-input` on commit d0adc6f). With no input, the disabled branch's dump cascode in these modes holds the whole supply from drain to source: 1.974 V at VDD = 1.98 V at every process and temperature of the signoff corners (supply bench, disabled_dump_vds_v, in the CI run on commit af7e117, every block extracted), and about 1.99 V with the 20 mV ripple of the sideband row on top.
- The supply current settles within 1 % in 150 ns of every mode change at ff_cold only (1.34 % at tt, 2.02 % at ss_hot and 2.15 % at ss_cold, the supply_settling bench), because each rising cascode gate takes its MIM's charge from vcasc. Changes between full-power modes, or into MP25, settle within 0.17 %, and the change from HG-FP to LG-LP that the top bench of CI makes settles within 0.71 %. vcasc and the gate line settle within 0.52 % in 300 ns of power-up at every corner (`make settling` on commit 4270388, every block extracted).
- The LG-LP step sits 0.07 dB inside its window at ss_hot (-3.427 dB against -3.5 dB, sp bench of the CI run on commit af7e117, every block extracted). With every block extracted at LS = 1.1 nH it fell outside (-3.554 dB), and LS is now 1.25 nH and LG 5.75 nH (the note "LG-LP step outside its window with every block extracted" in doc/). The window came from the first cut and was kept as it was.

## Using the project

You need the `signoff` command of this machine, ngspice, and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. Every configuration in signoff/ ends in SIGNOFF PASS: lna.toml, and lna_core, lna_bias, lna_drive, lna_match and lna_supply, each of which clears its own block.

Run every bench at tt, side by side with one ngspice thread each, and print the figures and rows:

    make table

On a fresh clone this first installs the Python packages (`make setup`) and draws every block that has a layout script (`make layout`). It runs the model bench too, so every row has a figure, and took 2 min 20 s at tt on a fresh clone of commit a3d7109 with an empty HOME on this machine (8 cores), its set-up included.

Run what CI runs (packages, gm/ID tables, tests, the layout, then `signoff run` on every configuration, side by side):

    bash .ci/run

On this machine (8 cores) the whole of `.ci/run` took 529 s of wall time and 3055 s of processor time on a clean clone of commit af7e117 with an empty HOME, within its budget of 15 minutes and 60 minutes. `signoff/lna.toml` took 514 s of that, 352 s for its rows at the four corners and 161 s for its four faults, and the five block configurations beside it took 32 to 84 s each. Every fault is caught on a bench that takes under a minute a corner (sp, codes or model), and the long transients (every mode change, every mode's transient gain) are in `make settling`. CI was not run on two cores, where its 3055 s of processor time alone would take at least 26 minutes.

Other targets: `make setup` (the Python packages that the benches and tests import), `make gmid` (gm/ID tables of nfet_01v8 in build/gmid), `make test` (measurement tests), `make cgate` (gate capacitance of one unit enabled and disabled), `make layout` (build/gds/CELL.gds from each layout/CELL.py), `make layout-png` (doc/CELL_layout.png for every drawn block), `make datasheet` and `make plots` (the tables and plots of doc/datasheet.md, from a finished `signoff run signoff/lna.toml`).

Recorded runs, outside CI, each writing its tables into doc/records.rst. Each first draws the blocks (`make layout`, after `make setup` on a fresh clone), because the runs read every block extracted:

- `make crossings`: the sp, noise, supply, overdrive, ripple and top benches at the seven crossings of the specification's ranges.
- `make largest-input`: the largest input of every mode under the 1.98 V rule, at tt and ff_cold.
- `make feedback`: the sp bench with 5 fF from drain to gate, at tt and ff_cold.
- `make powerup-late`: power-up with IBIAS 100 ns late, at tt.
- `make powerup-pmirror`: power-up at ss_cold with IBIAS from a pfet_01v8 mirror on VDD, beside a copy fed from the ideal source.
- `make settling`: settling after power-up and after every mode change, and the transient gain of every mode, at the four signoff corners (the supply_settling, top, top_modes and top_fine benches).
- `make power-no-ls-drop`: HG-FP power with LS's DC drop removed, at tt.
- `make fn-open`: the sp and supply benches with FN1 and FN2 left open, at the four signoff corners.
- `make bias`: the operating point of the bias (vcasc, the copy that makes it, and MP2's margin over saturation) at the four signoff corners.
- `make ladder`: HG-FP current and S21 with the src bus as a ladder of hand resistances, before and after the bus was fed at the array centre.
- `make two-tone`: two-tone IIP3 on the transistors in LG-FP and HG-FP beside the model's figures, at the corners in TWO_TONE_CORNERS (tt and ss_cold, the corner of the model's lowest LG-FP IIP3, unless set).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block: lna (top), lna_core, lna_bias, lna_drive, lna_match, lna_supply, ind_q10 |
| benches/ | ngspice testbenches: sp, noise, ripple, supply, top, codes, steps, overdrive, cgate, powerup_late, the model's block simulations (model.sp, model_lna.sp), and the recorded runs' largest_input, sp_feedback, supply_no_ls_drop, supply_settling, top_modes, two_tone, top_fine, sp_fn_open and supply_fn_open |
| lna/ | the model and its bench, and the measurement code: S-parameter metrics, noise figure, sideband spectrum, tone gain, two-tone IIP3 |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | gdstk script of each drawn block, and primitives.py, the shapes that the scripts share |
| scripts/ | gm/ID sweep, the results-table, records and datasheet generators with their shared table helpers, the check of inline top netlists, the source-bus ladder, and the layout picture |
| signoff/ | configuration, the locked limits and the pending list |
| runs/ | configuration of the recorded runs: the crossing corners and the benches without rows |
| doc/ | datasheet, design review table, notes on each design failure, and the records of the runs outside CI |
