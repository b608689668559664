# sectored-gain: reconfigurable 2.4 GHz LNA on SKY130

sectored-gain is the low-noise amplifier of an IEEE 802.15.4 receiver on SKY130. It is an inductively degenerated cascode with an added gate-source capacitor (CX), built from nfet_01v8, the PDK's MIM capacitors and poly resistors, and lumped inductors with a Q of 10 at 2.44 GHz. The input device is split into a fixed two-unit device (M1) and two one-unit branches (M3, M5) that share its gate and its degeneration inductor. Each branch is built as two half-unit sub-branches with a steering pair each. Four static pins enable each branch and steer its current either to the output or to VDD, which gives the specification's five modes of gain and power from one matched input. Two optional pins, FN1 and FN2, dump half of a steered branch and add four finer gain steps at full and three-quarter power.

The circuit is at transistor level. Every block (lna_core, lna_bias, lna_drive, lna_match and lna_supply) is drawn, and the blocks are placed and wired into one drawn macro, lna_macro, which is the cell you place. The three inductors stay outside it. Every row of `signoff/lna.toml` is judged with the macro's extraction (capacitance only) in place of its schematic, so every block's wiring, the wiring between the blocks and the MIM bottom plates are simulated. The top netlist (netlist/lna.spice) holds LG, LS, LD, the gate-resistance estimate R2 at the LG port and one lna_macro.

The bias is a low-voltage cascode mirror. IBIAS enters at the gate of the replica MB, under its cascode MBC, and lna_bias makes vcasc from a copy of IBIAS, one cascode gate-source voltage above the drop of a poly resistor, so the cascode sources sit at about that drop. The off cascode of every enabled branch is held at voff, a tap just under that level, so that no core device sees more than 1.98 V at -20 dBm in LG-FP (row overdrive_lgfp: 1.72 V at worst, at ff_cold, in the CI run on commit c9861cf, extracted macro).

The Python model (lna/model.py) computes S21, S11, the noise figure and IIP3 of every mode from block simulations at the same corner. The model bench (`model`, lna/model_bench.py with benches/model.sp) ramps the core's gate at five source-node offsets for the drain current's Taylor terms in vgs and vs, takes the core's branches and the bias, match and supply networks from AC runs and the input devices' drain noise from .noise, and reads the inductors and R2 from the top netlist. The block runs take the block schematics, because only the whole macro is extracted, and the bench adds the extraction's wiring to them: the capacitors that reach a net inside the core go into the core's own block run, and those between the macro's RF nets (lg, gate, src, drain and rfout) go into the model's networks. It solves the node equations at the gate, the source node and the drain, and takes IIP3 from a third-order Volterra series of that loop. The same bench simulates the whole LNA on transistors in each mode's first form, in a deck of its own (benches/model_lna.sp), since form_s21 holds every other form within 0.1 dB of its first; rows hold the model's HG-FP S21 within 0.5 dB of it (model_agreement) and each mode's gain step within 0.6 dB (step_computed_MODE). LG-FP IIP3 (iip3_lgfp) is the model's figure.

## Block diagram

Everything right of the dotted line is the drawn macro lna_macro; `o` marks its pins.

```
 outside the macro         :  lna_macro
                           :
 RFIN --[LG 5.75n]--[R2]---o lg --[CIN 3p]--+-- gate --------------------------+
                           :                |                                  |
                           :  RB 5k <-- CF 2p <-- RF 2k <-- mirror             |
                           :                                 |                 |
 IBIAS 100u ---------------o ibias ---------------------------+ (MB gate)       |
                           :                                                   |
                           :  lna_bias: MQ copies IBIAS, MP1/MP2 return it into MC over RX
                           :         --> vcasc (M2 gate, driver supply, CVC 3.9p), voff (tap of RX)
                           :                                                   |
                           :  lna_core: M1 (2 units), M3, M5 (1 unit each) on gate, CX gate-src,
                           :           compensation capacitor and switch per branch,
                           :           cascode M2, a steering pair on each half-branch, MB under MBC
                           :             | src                     | drain
 VSS --[LS 1.25n]----------o src --------+                         |
 VDD --[LD 6n]-------------o drain ---------------------------------+
                           :  lna_match: RD 1.36k and 2p to VSS at the drain,
                           :             C1 0.51p series, CP 0.21p and RSH 237 to VSS --o rfout -- RFOUT
 EN1 ST1 FN1 EN2 ST2 FN2 --o  4 x lna_drive -> casc_out, casc_dump, comp of halves 1a, 1b, 2a, 2b
                           :  (half a takes its fine bit on VSS; FN pulled down inside half b)
 VDD, VSS -----------------o  lna_supply: 22 pF of MIM plus a 22 pF, 12 ohm snubber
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
| FN1, FN2 | in, optional | static fine-step pins at VDD levels, default 0: each is pulled down inside by a long nfet_01v8, so an open pin reads 0. A high pin feeds it 2.5 to 4.7 uA, the most at 1.98 V and -40 C (codes bench of the CI run on commit c9861cf at the four signoff corners, extracted macro) |
| IBIAS | in | bias current, 100 uA into the gate of the replica MB; the pin sits one gate-source voltage up, 0.77 to 0.84 V over the four signoff corners (top bench in `make settling` on commit 4270388, every block extracted), so a pfet_01v8 mirror on VDD can feed it |
| VDD, VSS | supply | 1.62 to 1.98 V |

The drawn macro lna_macro is 356.77 by 226.25 um, with its origin at the lower left corner. Its pins sit on metal at its edge, as lef/lna_macro.lef gives them, and LG, LS and LD go outside it. RFIN reaches the macro at lg through LG and R2.

| Pin | Edge | Metal | Width of the pin (um) | Connect to |
|---|---|---|---|---|
| lg | bottom | met3 | 5.0 | LG (from RFIN) |
| src | bottom | met4 | 29.5 | LS to VSS |
| ibias | bottom | met2 | 1.0 | IBIAS |
| vss | bottom | met2 | 2.05, over the guard ring | VSS |
| drain | left | met4 | 1.0 | LD to VDD |
| rfout | left | met4 | 2.8 | RFOUT |
| vdd | top | met4 | 4.0 | VDD |
| en1, st1, fn1, en2, st2, fn2 | right | met3 | 0.4, at a pitch of 0.7 | mode pins |

`make views` builds the macro's views for integration and checks them. Magic writes lef/lna_macro.lef from the drawn macro (scripts/macro_lef.tcl), and `signoff run signoff/lna_macro.toml` holds the committed copy equal to the one just built and checks its size, pins and obstructions. verilog/lna_macro.v models the mode pins, with VDD and VSS behind `ifdef USE_POWER_PINS`: it decodes EN1 to FN2 into the mode, the units on and the half-units at the output, and drops code_valid for a code outside the specification's use or without power. Its testbench (verilog/lna_macro_tb.sv, under iverilog) applies all 64 codes with FN1 and FN2 driven and open and compares the decode with the mode table of lna/modes.py (scripts/check_pin_model.py). xschem/lna_macro.sym and xschem/lna.sym are the symbols of the macro and of the whole LNA with its inductors, and scripts/check_symbols.py netlists a schematic of each with xschem in batch mode and compares the pins with the `.subckt` lines. netlist/lna_macro.spice is the macro's netlist for LVS and simulation, with its blocks' netlists beside it in netlist/.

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

![lna_macro layout](doc/lna_macro_layout.png)

layout/lna_macro.py places the blocks' GDS cells and draws the wires between them itself, as straight segments and via stacks with no router. The core lies in the middle. The bias sits under it, mirrored so that CIN's top plate faces the core's gate bus, and the gate line is one 4 um metal 4 strap, 7.4 um long, that lands on the gate bus through 40 via3 cuts and crosses no other line. The lg lane and the src sheet leave the bottom edge beside it, the src sheet on metal 4 from the centre of the core's source bus. The decoupling bank lies over the core, fed from the core's vdd bus by metal 4 straps, and the output match sits at the core's left end, turned so that its drain pin faces the drain line. The four drivers stand in a row right of the core, their MIMs over the drive tracks, with the bus lines of the mode pins, vcasc, voff and the compensation switches above them. Every block's guard ring is joined to its neighbours' on metal 1. `signoff run signoff/lna_macro.toml` clears the macro on its own: zero DRC errors in Magic and KLayout, an LVS match, the extraction, the LEF, and HG-FP S21 at its three corners.

The outer edges of each block and of the macro, guard rings included, as `make layout` draws them:

| Cell | Width (um) | Height (um) | Area (um2) | Instances |
|---|---|---|---|---|
| lna_core | 172.93 | 28.80 | 4980 | 1 |
| lna_bias | 120.91 | 48.89 | 5911 | 1 |
| lna_drive | 34.29 | 29.95 | 1027 | 4 |
| lna_match | 58.58 | 36.89 | 2161 | 1 |
| lna_supply | 196.25 | 137.75 | 27033 | 1 |
| sum of the block instances | | | 44194 | |
| lna_macro | 356.77 | 226.25 | 80718 | 1 |

The macro is 1.8 times the sum of its blocks. Its floorplan follows the blocks' ports and keeps the gate line short, and it leaves empty space above the drivers and beside the bias, which a later floorplan can take back.

## Results

Every row of the specification's limits and the project's own rows (gain steps, S22, IBIAS headroom and overdrive), with its worst figure at each corner. Every transistor figure comes with the capacitance-only extraction of the whole macro (every block and the wiring between them) in place of its schematic, and with the lumped inductors and R2 outside it. LG-FP IIP3 is the Python model's figure, and the model_agreement and step_computed rows hold the model against the transistors. The From column says which.

<!-- results table: generated by scripts/results_table.py, do not edit by hand -->
Every mode at tt, from the sp, noise and top benches of signoff run signoff/lna.toml in CI on a clean clone of commit c9861cf (2026-12-25, 469 s of wall time and 2558 s of processor time for the whole of .ci/run):

| Mode | S21 (dB) | worst S11 (dB) | worst S22 (dB) | least mu | noise figure (dB) | transient gain (dB) | largest input, tt (dBm) | largest input, ff_cold (dBm) |
|---|---|---|---|---|---|---|---|---|
| HG-FP | 11.81 | -18.24 | -21.36 | 1.187 | 2.49 | 11.75 | -14 | -18 |
| MG-MP | 10.64 | -18.86 | -19.29 | 1.184 | 2.98 | 10.54 | -26 | under -30 |
| LG-LP | 8.67 | -18.19 | -17.47 | 1.182 | 3.78 | 8.54 | -24 | under -30 |
| LG-MP | 7.37 | -16.68 | -17.72 | 1.183 | 4.78 | 7.29 | -23 | under -30 |
| LG-FP | 6.28 | -14.78 | -17.79 | 1.185 | 5.67 | 6.27 | -10 | -15 |
| FP35 | 10.79 | -17.05 | -20.33 | 1.187 | 3.08 | 10.72 | -15 | -20 |
| FP30 | 9.57 | -16.12 | -19.44 | 1.186 | 3.78 | 9.51 | -14 | -18 |
| FP25 | 8.12 | -15.37 | -18.56 | 1.185 | 4.62 | 8.06 | -12 | -17 |
| MP25 | 9.18 | -17.63 | -18.47 | 1.184 | 3.78 | 9.09 | -24 | under -30 |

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
| VDD current 150 ns after the change from HG-FP to LG-LP, off its settled value | 0.273 |
| vcasc 300 ns after power-up, off its settled value | 0.127 |
| gate 300 ns after power-up, off its settled value | 0.017 |

Every row, worst figure at each corner:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|
| s21_hgfp | at least 10 | dB | 11.81 | 11.09 | 11.89 | 12.17 | extracted lna_macro | met |
| nf_hgfp | at most 4.5 | dB | 2.487 | 3.228 | 2.009 | 1.771 | extracted lna_macro | met |
| s11_hgfp | at most -8 | dB | -18.24 | -19.91 | -17.42 | -16.17 | extracted lna_macro | met |
| s11_mgmp | at most -8 | dB | -18.86 | -21.48 | -20.12 | -15.76 | extracted lna_macro | met |
| s11_lglp | at most -8 | dB | -18.19 | -19.21 | -22.9 | -15.82 | extracted lna_macro | met |
| s11_lgmp | at most -8 | dB | -16.68 | -19.23 | -17.95 | -13.96 | extracted lna_macro | met |
| s11_lgfp | at most -8 | dB | -14.78 | -16.98 | -14.96 | -12.54 | extracted lna_macro | met |
| mu_hgfp | at least 1 |  | 1.187 | 1.14 | 1.147 | 1.255 | extracted lna_macro | met |
| mu_mgmp | at least 1 |  | 1.184 | 1.138 | 1.144 | 1.252 | extracted lna_macro | met |
| mu_lglp | at least 1 |  | 1.182 | 1.136 | 1.142 | 1.25 | extracted lna_macro | met |
| mu_lgmp | at least 1 |  | 1.183 | 1.137 | 1.143 | 1.253 | extracted lna_macro | met |
| mu_lgfp | at least 1 |  | 1.185 | 1.138 | 1.145 | 1.255 | extracted lna_macro | met |
| sideband | at most -36 | dBc | -53.33 | -53.74 | -53.05 | -53.2 | extracted lna_macro | met |
| power_hgfp | at most 9 | mW | 7.206 | not run | not run | not run | extracted lna_macro | met |
| lglp_current | at most 60 | % | 56.74 | 56.24 | 56.63 | 57.44 | extracted lna_macro | met |
| equal_current | at most 1 | % | 0.06792 | 0.05655 | 0.06933 | 0.0799 | extracted lna_macro | met |
| iip3_lgfp | at least -10 | dBm | 2.704 | 3.164 | 2.355 | 1.943 | Python model, from block simulations (extracted lna_macro) | met |
| model_agreement | at most 0.5 | dB | 0.01867 | 0.0967 | 0.06837 | 0.06792 | Python model against transistors (extracted lna_macro) | met |
| main_gain_typical | at least 10 | dB | 11.73 | not run | not run | not run | extracted lna_macro | met |
| main_gain | at least 10 | dB | 11.73 | 10.96 | 11.77 | 12.16 | extracted lna_macro | met |
| spread_hg_mg | sigma at most 0.3 | dB | 0.03665 | not run | not run | not run | extracted lna_macro | met |
| spread_hg_mg_alt | sigma at most 0.3 | dB | 0.04419 | not run | not run | not run | extracted lna_macro | met |
| spread_mg_lg | sigma at most 0.3 | dB | 0.05719 | not run | not run | not run | extracted lna_macro | met |
| nf_hgfp_stretch (stretch) | at most 3.5 | dB | 2.487 | not run | not run | not run | extracted lna_macro | met |
| sideband_stretch (stretch) | at most -46 | dBc | -53.33 | -53.74 | -53.05 | -53.2 | extracted lna_macro | met |
| s22_hgfp | at most -8 | dB | -21.36 | -13.06 | -13.73 | -14.7 | extracted lna_macro | met |
| s22_mgmp | at most -8 | dB | -19.29 | -12.38 | -13.05 | -14.08 | extracted lna_macro | met |
| s22_lglp | at most -8 | dB | -17.47 | -11.76 | -12.38 | -13.23 | extracted lna_macro | met |
| s22_lgmp | at most -8 | dB | -17.72 | -11.86 | -12.46 | -13.47 | extracted lna_macro | met |
| s22_lgfp | at most -8 | dB | -17.79 | -11.88 | -12.45 | -13.63 | extracted lna_macro | met |
| step_mgmp | at least -1.4 and at most -0.4 | dB | -1.175 | -1.31 | -1.285 | -1.053 | extracted lna_macro | met |
| step_lglp | at least -3.5 and at most -1.9 | dB | -3.143 | -3.423 | -3.332 | -2.891 | extracted lna_macro | met |
| step_lgmp | at least -4.9 and at most -3 | dB | -4.443 | -4.576 | -4.598 | -4.341 | extracted lna_macro | met |
| step_lgfp | at least -6.1 and at most -4 | dB | -5.531 | -5.562 | -5.611 | -5.537 | extracted lna_macro | met |
| s11_fp35 | at most -8 | dB | -17.05 | -18.97 | -16.64 | -14.88 | extracted lna_macro | met |
| s11_fp30 | at most -8 | dB | -16.12 | -18.19 | -15.99 | -13.9 | extracted lna_macro | met |
| s11_fp25 | at most -8 | dB | -15.37 | -17.52 | -15.42 | -13.13 | extracted lna_macro | met |
| s11_mp25 | at most -8 | dB | -17.63 | -20.22 | -18.9 | -14.76 | extracted lna_macro | met |
| s22_fp35 | at most -8 | dB | -20.33 | -12.73 | -13.37 | -14.54 | extracted lna_macro | met |
| s22_fp30 | at most -8 | dB | -19.44 | -12.44 | -13.05 | -14.37 | extracted lna_macro | met |
| s22_fp25 | at most -8 | dB | -18.56 | -12.15 | -12.73 | -13.98 | extracted lna_macro | met |
| s22_mp25 | at most -8 | dB | -18.47 | -12.11 | -12.74 | -13.84 | extracted lna_macro | met |
| mu_fp35 | at least 1 |  | 1.187 | 1.14 | 1.147 | 1.256 | extracted lna_macro | met |
| mu_fp30 | at least 1 |  | 1.186 | 1.139 | 1.147 | 1.257 | extracted lna_macro | met |
| mu_fp25 | at least 1 |  | 1.185 | 1.138 | 1.146 | 1.256 | extracted lna_macro | met |
| mu_mp25 | at least 1 |  | 1.184 | 1.138 | 1.144 | 1.253 | extracted lna_macro | met |
| step_fp35 | at least -1.33 and at most -0.67 | dB | -1.023 | -1.044 | -1.048 | -1.007 | extracted lna_macro | met |
| step_fp30 | at least -2.54 and at most -1.86 | dB | -2.238 | -2.273 | -2.285 | -2.215 | extracted lna_macro | met |
| step_fp25 | at least -4 and at most -3.31 | dB | -3.695 | -3.735 | -3.761 | -3.678 | extracted lna_macro | met |
| step_mp25 | at least -3.07 and at most -2.17 | dB | -2.604 | -2.774 | -2.77 | -2.483 | extracted lna_macro | met |
| step_computed_mgmp | at most 0.6 | dB | 0.001134 | 0.001143 | 0.03567 | 0.004927 | Python model against transistors (extracted lna_macro) | met |
| step_computed_lglp | at most 0.6 | dB | 0.01099 | 0.009434 | 0.0491 | 0.01886 | Python model against transistors (extracted lna_macro) | met |
| step_computed_lgmp | at most 0.6 | dB | 0.1105 | 0.09275 | 0.1383 | 0.1205 | Python model against transistors (extracted lna_macro) | met |
| step_computed_lgfp | at most 0.6 | dB | 0.2334 | 0.2011 | 0.2075 | 0.2574 | Python model against transistors (extracted lna_macro) | met |
| step_computed_fp35 | at most 0.6 | dB | 0.02791 | 0.02427 | 0.02486 | 0.03007 | Python model against transistors (extracted lna_macro) | met |
| step_computed_fp30 | at most 0.6 | dB | 0.0721 | 0.06236 | 0.06405 | 0.07828 | Python model against transistors (extracted lna_macro) | met |
| step_computed_fp25 | at most 0.6 | dB | 0.1347 | 0.1162 | 0.1197 | 0.1477 | Python model against transistors (extracted lna_macro) | met |
| step_computed_mp25 | at most 0.6 | dB | 0.04162 | 0.03459 | 0.07569 | 0.04319 | Python model against transistors (extracted lna_macro) | met |
| form_current | at most 0.3 | % | 8.936e-07 | 5.637e-07 | 2.28e-07 | 3.756e-07 | extracted lna_macro | met |
| form_s21 | at most 0.1 | dB | 0.03182 | 0.03028 | 0.03535 | 0.03355 | extracted lna_macro | met |
| equal_current_fp | at most 1 | % | 0.06792 | 0.05655 | 0.06933 | 0.07991 | extracted lna_macro | met |
| equal_current_mp | at most 1 | % | 0.03862 | 0.032 | 0.03966 | 0.04577 | extracted lna_macro | met |
| spread_hg_fp35 | sigma at most 0.3 | dB | 0.02958 | not run | not run | not run | extracted lna_macro | met |
| spread_hg_fp35_alt | sigma at most 0.3 | dB | 0.02314 | not run | not run | not run | extracted lna_macro | met |
| ibias_headroom | at least 0.4 | V | 1.03 | 0.8453 | 0.7765 | 1.21 | extracted lna_macro | met |
| overdrive_lgfp | at most 1.98 | V | 1.489 | 1.263 | 1.354 | 1.721 | extracted lna_macro | met |

Figures from signoff run signoff/lna.toml in CI on a clean clone of commit c9861cf (2026-12-25, 469 s of wall time and 2558 s of processor time for the whole of .ci/run). A row that holds at fewer corners shows 'not run' at the others.
<!-- end of results table -->

The macro and each drawn block are also signed off on their own, each by its configuration in signoff/ in the same CI run: zero DRC errors in Magic and KLayout, an LVS match, and its row at its three corners. signoff/lna_macro.toml simulates the whole macro extracted and also checks its LEF. Each block's configuration simulates that block extracted and every other block, and the macro around them, as schematics. Each S21 row is HG-FP S21 of the whole LNA, and the supply row is the sideband from 20 mV of VDD ripple.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| macro_s21_hgfp | at least 10 | dB | 11.81 | 11.09 | 12.17 | extracted lna_macro | met |
| core_s21_hgfp | at least 10 | dB | 11.92 | 11.31 | 12.06 | extracted lna_core | met |
| bias_s21_hgfp | at least 10 | dB | 12.24 | 11.92 | 12.03 | extracted lna_bias | met |
| drive_s21_hgfp | at least 10 | dB | 12.20 | 11.89 | 11.98 | extracted lna_drive | met |
| match_s21_hgfp | at least 10 | dB | 12.21 | 11.79 | 12.17 | extracted lna_match | met |
| supply_sideband | at most -36 | dBc | -53.79 | -53.96 | -54.11 | extracted lna_supply | met |

Every row of the specification and every project row is met at every corner, and `signoff run signoff/lna.toml` ends in SIGNOFF PASS. The transient gain of the new modes comes from the top_fine bench, a recorded run outside CI with every block extracted (`make settling` on commit 4270388, doc/records.rst): 10.72 dB in FP35, 9.51 dB in FP30, 8.06 dB in FP25 and 9.09 dB in MP25 at tt. The largest step between adjacent full-power modes is the last, 1.84 dB from FP25 to LG-FP at tt (sp bench of the CI run above, extracted macro).

Seven planted faults must be caught on every run, and all seven were caught in the CI run above. Three are decode slips in signoff/lna.toml: a dump decode that loses EN (caught by form_current, on the codes bench), a decoder that ignores ST (caught by step_lgfp), and a half-b output decode that loses EN (caught by form_current, on the codes bench that applies all 64 codes). Each patches the driver's netlist and its layout script alike, so the patched macro still clears LVS and its extraction carries the fault. Two are in signoff/lna_macro.toml and caught by its LVS: the gate-line and mirror pins of lna_bias swapped in the macro's netlist, and the via3 array left out where the gate line lands on the core's gate bus in the macro's layout. Two are layout slips in a block's own configuration: drain straps dropped on the n1 track of the core (caught by LVS in signoff/lna_core.toml), and the via stack missing on C1's top plate in lna_match (caught by LVS in signoff/lna_match.toml).

The model's IIP3 was checked against a two-tone run on the transistors at the four signoff corners (`make two-tone` on commit 2155c2d, extracted core). The model reads 1.0 to 1.8 dB above the transistors in LG-FP and 0.5 to 2.2 dB above them in HG-FP, and both put the worst corner at ff_cold, where LG-FP reads 0.01 dBm on the transistors. doc/datasheet.md gives every mode's figures at every corner with their source, and the model's error at each corner.

The runs that CI does not make (crossings, largest input of every mode, drain-gate feedback, late IBIAS, IBIAS from a pfet_01v8 mirror, settling, power without LS's DC drop, two-tone IIP3, FN1 and FN2 open, the bias operating point and the source-bus ladder) are recorded in doc/records.rst, each with its commit and date. The crossings were rerun with every block extracted (commit 4270388), before the blocks went into the macro, and no row is missed at any crossing. The feedback, power without LS's DC drop, bias and ladder runs were made on the macro.

## Open items

`signoff/pending` is empty, and CI prints "no open rows". Every row is met, and every configuration in signoff/ ends SIGNOFF PASS. A few figures that are not rows of the specification are worth knowing. Each comes from a recorded run of doc/records.rst or from the CI run named with it.

- In MG-MP, MP25, LG-LP and LG-MP the disabled branch's input device pulls its drain node to 0 V, so that branch's off output cascode holds VDD plus the output swing from drain to source. These modes stay under the 1.98 V rule up to -26, -24, -24 and -23 dBm at tt, but at ff_cold, where VDD alone is 1.98 V, no input does. Every full-power mode holds to -20 dBm at both corners, FP35 by the least margin (1.932 V at ff_cold), and LG-FP, the mode for large inputs, holds to -15 dBm at ff_cold (`make largest-input` on commit d0adc6f). With no input, the disabled branch's dump cascode in these modes holds the whole supply from drain to source: 1.974 V at VDD = 1.98 V at every process and temperature of the signoff corners (supply bench, disabled_dump_vds_v, in the CI run on commit c9861cf, extracted macro), and about 1.99 V with the 20 mV ripple of the sideband row on top.
- The supply current settles within 1 % in 150 ns at ff_cold only, for the changes of the supply_settling bench, each of which enables at most one branch (1.34 % at tt, 2.02 % at ss_hot and 2.15 % at ss_cold). A change from LG-LP to a full-power mode, which enables both branches at once, is more than 1 % from its settled value 150 ns after the change at every corner, ff_cold included (LG-LP to HG-FP on the extracted macro, in a deck that was not committed). Changes between full-power modes, or into MP25, settle within 0.17 %, and the change from HG-FP to LG-LP that the top bench of CI makes settles within 0.71 %. vcasc and the gate line settle within 0.52 % in 300 ns of power-up at every corner (`make settling` on commit 4270388, every block extracted).
- The LG-LP step sits 0.08 dB inside its window at ss_hot (-3.423 dB against -3.5 dB, sp bench of the CI run on commit c9861cf, extracted macro). With every block extracted at LS = 1.1 nH it fell outside (-3.554 dB), and LS is now 1.25 nH and LG 5.75 nH (the note "LG-LP step outside its window with every block extracted" in doc/). The window came from the first cut and was kept as it was.
- The macro's extraction holds capacitance only. R2 carries the hand resistance of the lg lane and the gate line, but two others are in no bench: 0.19 ohm of src sheet in series with LS, and about 2.3 ohm of the core's drain bus, which the macro reaches at one end only because the core's vdd bus lies over it (`make ladder` on commit 9b29087). The same 2.31 ohm in series with the drain of a schematic copy of the top netlist lowered HG-FP S21 at tt by 0.09 dB (sp bench at tt, a working copy that was not committed).
- CI's processor time is over its 60-minute budget on a slower host of eight cores, as the section on using the project gives, and its cost has not been cut since.
- The crossings, settling, largest-input, two-tone and fn-open records were made before the blocks went into the macro, on the blocks extracted one by one or on the extracted core, and were not rerun on the macro.

## Using the project

You need the `signoff` command of this machine, ngspice, Magic, the SKY130 PDK under `$PDK_ROOT`, and for the macro's views iverilog and xschem, which `.ci/run` installs from Debian when they are missing. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. Every configuration in signoff/ ends in SIGNOFF PASS: lna.toml, lna_macro.toml, which clears the drawn macro, and lna_core, lna_bias, lna_drive, lna_match and lna_supply, each of which clears its own block.

Run every bench at tt, side by side with one ngspice thread each, and print the figures and rows:

    make table

On a fresh clone this first installs the Python packages (`make setup`) and draws every block that has a layout script (`make layout`). It runs the model bench too, so every row has a figure, and took 2 min 20 s at tt on a fresh clone of commit a3d7109 with an empty HOME on this machine (8 cores), its set-up included.

Run what CI runs (packages, gm/ID tables, tests, the layout, then `signoff run` on every configuration, side by side):

    bash .ci/run

On this machine (8 cores) the whole of `.ci/run` took 469 s of wall time and 2558 s of processor time on a clean clone of commit c9861cf with an empty HOME, within its budget of 15 minutes and 60 minutes. `signoff/lna.toml` took 451 s of that, 348 s for its rows at the four corners and 102 s for its three faults, and the six configurations beside it took 36 to 109 s each. Every fault is caught on a bench that takes under a minute a corner (sp, codes or model), and the long transients (every mode change, every mode's transient gain) are in `make settling`. CI was not run on two cores, where its 2558 s of processor time alone would take at least 21 minutes. On a slower host of eight cores, a clean clone of commit 490d207 with an empty HOME took 883 s of wall time and 5262 s of processor time, over the 60-minute budget, although CI simulated the same circuits (the note "CI over its time budget" in doc/).

Other targets: `make setup` (the Python packages that the benches and tests import), `make gmid` (gm/ID tables of nfet_01v8 in build/gmid), `make test` (measurement tests), `make cgate` (gate capacitance of one unit enabled and disabled), `make layout` (build/gds/CELL.gds from each layout/CELL.py), `make views` (the macro's LEF in build/lef, the symbol check and the pin-model testbench; CI runs it), `make lef` (copies the built LEF into lef/ after the macro's layout changes, and is never run in CI, so that signoff compares the committed copy with a fresh one), `make layout-png` (doc/CELL_layout.png for every drawn block), `make datasheet` and `make plots` (the tables and plots of doc/datasheet.md, from a finished `signoff run signoff/lna.toml`).

Recorded runs, outside CI, each writing its tables into doc/records.rst. Each first draws the blocks and the macro (`make layout`, after `make setup` on a fresh clone), because the runs read the macro extracted:

- `make crossings`: the sp, noise, supply, overdrive, ripple and top benches at the seven crossings of the specification's ranges.
- `make largest-input`: the largest input of every mode under the 1.98 V rule, at tt and ff_cold.
- `make feedback`: the sp bench with 5 fF from drain to gate, at tt and ff_cold.
- `make powerup-late`: power-up with IBIAS 100 ns late, at tt.
- `make powerup-pmirror`: power-up at ss_cold with IBIAS from a pfet_01v8 mirror on VDD, beside a copy fed from the ideal source.
- `make settling`: settling after power-up and after the mode changes of its benches, and the transient gain of every mode, at the four signoff corners (the supply_settling, top, top_modes and top_fine benches).
- `make power-no-ls-drop`: HG-FP power with LS's DC drop removed, at tt.
- `make fn-open`: the sp and supply benches with FN1 and FN2 left open, at the four signoff corners.
- `make bias`: the operating point of the bias (vcasc, the copy that makes it, and MP2's margin over saturation) at the four signoff corners.
- `make ladder`: HG-FP current and S21 with the src bus as a ladder of hand resistances, before and after the bus was fed at the array centre.
- `make two-tone`: two-tone IIP3 on the transistors in LG-FP and HG-FP beside the model's figures, at the corners in TWO_TONE_CORNERS (tt and ss_cold, the corner of the model's lowest LG-FP IIP3, unless set).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block: lna (top, with the inductors and R2), lna_macro (the drawn macro), lna_core, lna_bias, lna_drive, lna_match, lna_supply, ind_q10 |
| benches/ | ngspice testbenches: sp, noise, ripple, supply, top, codes, steps, overdrive, cgate, powerup_late, the model's block simulations (model.sp, model_lna.sp), and the recorded runs' largest_input, sp_feedback, supply_no_ls_drop, supply_settling, top_modes, two_tone, top_fine, sp_fn_open and supply_fn_open |
| lna/ | the model and its bench, and the measurement code: S-parameter metrics, noise figure, sideband spectrum, tone gain, two-tone IIP3 |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | gdstk script of each drawn block and of the macro, and primitives.py, the shapes that the scripts share |
| lef/ | lna_macro.lef, written by Magic from the drawn macro (`make lef`) |
| verilog/ | pin model of the macro and its iverilog testbench |
| xschem/ | symbols of the macro and of the whole LNA |
| scripts/ | gm/ID sweep, the results-table, records and datasheet generators with their shared table helpers, the check of inline top netlists, the source-bus ladder with the macro's routes, the layout picture, the macro's LEF script and the checks of its pin model and symbols |
| signoff/ | configuration, the locked limits and the pending list |
| runs/ | configuration of the recorded runs: the crossing corners and the benches without rows |
| doc/ | datasheet, design review table, notes on each design failure, and the records of the runs outside CI |
