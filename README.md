# sectored-gain: reconfigurable 2.4 GHz LNA on SKY130

sectored-gain is the low-noise amplifier of an IEEE 802.15.4 receiver on SKY130. It is an inductively degenerated cascode with an added gate-source capacitor (CX), built from nfet_01v8, the PDK's MIM capacitors and poly resistors, and lumped inductors with a Q of 10 at 2.44 GHz. The input device is split into a fixed two-unit device (M1) and two one-unit branches (M3, M5) that share its gate and its degeneration inductor. Each branch is built as two half-unit sub-branches with a steering pair each. Four static pins enable each branch and steer its current either to the output or to VDD, which gives the specification's five modes of gain and power from one matched input. Two optional pins, FN1 and FN2, dump half of a steered branch and add four finer gain steps at full and three-quarter power.

The circuit is at transistor level. The core (lna_core) is drawn, and every row of `signoff/lna.toml` is judged with the core's extraction (capacitance only) in place of its schematic. The other blocks are schematics with estimated wire loads.

The bias is a low-voltage cascode mirror. IBIAS enters at the gate of the replica MB, under its cascode MBC, and lna_bias makes vcasc from a copy of IBIAS, one cascode gate-source voltage above the drop of a poly resistor, so the cascode sources sit near 0.55 V. The off cascode of every enabled branch is held at voff, a tap just under that level, so that no core device sees more than 1.98 V at -20 dBm in LG-FP.

The Python model (lna/model.py) computes S21, S11, the noise figure and IIP3 of every mode from block simulations of the drawn core at the same corner. The model bench (`model`, lna/model_bench.py with benches/model.sp) ramps the core's gate at five source-node offsets for the drain current's Taylor terms in vgs and vs, takes the core's branches and the bias, match and supply networks from AC runs and the input devices' drain noise from .noise, and reads the inductors and R2 from the top netlist. It solves the node equations at the gate, the source node and the drain, and takes IIP3 from a third-order Volterra series of that loop. The same bench simulates the whole LNA on transistors, and rows hold the model's HG-FP S21 within 0.5 dB of it (model_agreement) and each mode's gain step within 0.6 dB (step_computed_MODE). LG-FP IIP3 (iip3_lgfp) is the model's figure.

## Block diagram

```
 RFIN --[LG 5.9n]--[CIN 3p]--+-- R2 --- gate -----------------------------+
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
             [LS 1.1n]                             +--[LD 6n]-- VDD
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
| FN1, FN2 | in, optional | static fine-step pins at VDD levels, default 0: each is pulled down inside by a long nfet_01v8 (about 2 uA from a high pin), so an open pin reads 0 |
| IBIAS | in | bias current, 100 uA into the gate of the replica MB; the pin sits one gate-source voltage up, 0.75 to 0.84 V, so a pfet_01v8 mirror on VDD can feed it |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Layout

![lna_core layout](doc/lna_core_layout.png)

`make layout` draws the core with layout/lna_core.py into build/gds/lna_core.gds. The input row holds the halves of M1 (A), M3 (B) and M5 (C) in the order A B C A, MB, A C B A, with a one-finger dummy at each end. Each B and C column is one diffusion whose drains are shared out between the branch's halves a and b, ten fingers each, under four steering pieces in the same order, and the right-hand columns are mirrored, so each half and each of its steering pieces sits at plus and minus x about the centre. Every input finger is 3 um wide, with its gate contacted at both ends by two licons. The cascode row above holds a piece of M2 over each A half and MBC over MB. CX, the compensation capacitors and their switches sit to the left of the array. The src bus runs on metals 2, 3 and 4 under the input row, and LS lands on it at the array centre. `signoff run signoff/lna_core.toml` clears DRC (Magic and KLayout), LVS and extraction, and holds HG-FP S21 on the extracted core.

## Results

Every row of the specification's limits and the project's own rows (gain steps, S22, IBIAS headroom and overdrive), with its worst figure at each corner. Every transistor figure comes with the core's capacitance-only extraction in place of its schematic and the other blocks as schematics with estimated wire loads. LG-FP IIP3 is the Python model's figure, and the model_agreement and step_computed rows hold the model against the transistors. The From column says which.

<!-- results table: generated by scripts/results_table.py, do not edit by hand -->
Every mode at tt, from the sp, noise and top benches of signoff run signoff/lna.toml in CI on a clean clone of commit e97b635 (2026-12-24, 964 s for the whole of .ci/run):

| Mode | S21 (dB) | worst S11 (dB) | worst S22 (dB) | least mu | noise figure (dB) | transient gain (dB) |
|---|---|---|---|---|---|---|
| HG-FP | 12.52 | -21.43 | -22.78 | 1.198 | 2.32 | 12.45 |
| MG-MP | 11.37 | -18.99 | -20.31 | 1.196 | 2.78 | 11.27 |
| LG-LP | 9.36 | -15.71 | -17.75 | 1.194 | 3.56 | 9.25 |
| LG-MP | 8.12 | -17.24 | -18.06 | 1.195 | 4.44 | 8.04 |
| LG-FP | 7.05 | -16.09 | -18.25 | 1.197 | 5.26 | 7.03 |

Every row, worst figure at each corner:

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|
| s21_hgfp | at least 10 | dB | 12.52 | 11.87 | 12.7 | 12.73 | extracted lna_core, other blocks schematic | met |
| nf_hgfp | at most 4.5 | dB | 2.317 | 3.011 | 1.857 | 1.653 | extracted lna_core, other blocks schematic | met |
| s11_hgfp | at most -8 | dB | -21.43 | -23.63 | -21.29 | -18.13 | extracted lna_core, other blocks schematic | met |
| s11_mgmp | at most -8 | dB | -18.99 | -20.38 | -22.48 | -16.2 | extracted lna_core, other blocks schematic | met |
| s11_lglp | at most -8 | dB | -15.71 | -15.48 | -18.06 | -14.72 | extracted lna_core, other blocks schematic | met |
| s11_lgmp | at most -8 | dB | -17.24 | -18.9 | -19.84 | -14.72 | extracted lna_core, other blocks schematic | met |
| s11_lgfp | at most -8 | dB | -16.09 | -18.44 | -16.82 | -13.55 | extracted lna_core, other blocks schematic | met |
| mu_hgfp | at least 1 |  | 1.198 | 1.148 | 1.156 | 1.273 | extracted lna_core, other blocks schematic | met |
| mu_mgmp | at least 1 |  | 1.196 | 1.147 | 1.153 | 1.27 | extracted lna_core, other blocks schematic | met |
| mu_lglp | at least 1 |  | 1.194 | 1.145 | 1.151 | 1.268 | extracted lna_core, other blocks schematic | met |
| mu_lgmp | at least 1 |  | 1.195 | 1.145 | 1.152 | 1.271 | extracted lna_core, other blocks schematic | met |
| mu_lgfp | at least 1 |  | 1.197 | 1.146 | 1.154 | 1.274 | extracted lna_core, other blocks schematic | met |
| sideband | at most -36 | dBc | -53.06 | -52.91 | -52.56 | -53.03 | extracted lna_core, other blocks schematic | met |
| power_hgfp | at most 9 | mW | 7.276 | not run | not run | not run | extracted lna_core, other blocks schematic | met |
| lglp_current | at most 60 | % | 56.31 | 55.91 | 56.26 | 56.86 | extracted lna_core, other blocks schematic | met |
| equal_current | at most 1 | % | 0.07045 | 0.0643 | 0.07144 | 0.08264 | extracted lna_core, other blocks schematic | met |
| iip3_lgfp | at least -10 | dBm | 1.922 | 2.437 | 1.604 | 1.65 | Python model, from block simulations (extracted lna_core, other blocks schematic) | met |
| model_agreement | at most 0.5 | dB | 0.09587 | 0.1154 | 0.08781 | 0.0671 | Python model against transistors (extracted lna_core, other blocks schematic) | met |
| main_gain_typical | at least 10 | dB | 12.45 | not run | not run | not run | extracted lna_core, other blocks schematic | met |
| main_gain | at least 10 | dB | 12.45 | 11.75 | 12.58 | 12.74 | extracted lna_core, other blocks schematic | met |
| spread_hg_mg | sigma at most 0.3 | dB | 0.03147 | not run | not run | not run | extracted lna_core, other blocks schematic | met |
| spread_hg_mg_alt | sigma at most 0.3 | dB | 0.03079 | not run | not run | not run | extracted lna_core, other blocks schematic | met |
| spread_mg_lg | sigma at most 0.3 | dB | 0.04089 | not run | not run | not run | extracted lna_core, other blocks schematic | met |
| nf_hgfp_stretch (stretch) | at most 3.5 | dB | 2.317 | not run | not run | not run | extracted lna_core, other blocks schematic | met |
| sideband_stretch (stretch) | at most -46 | dBc | -53.06 | -52.91 | -52.56 | -53.03 | extracted lna_core, other blocks schematic | met |
| s22_hgfp | at most -8 | dB | -22.78 | -14.24 | -15.04 | -13.13 | extracted lna_core, other blocks schematic | met |
| s22_mgmp | at most -8 | dB | -20.31 | -13.42 | -14.21 | -12.71 | extracted lna_core, other blocks schematic | met |
| s22_lglp | at most -8 | dB | -17.75 | -12.67 | -13.37 | -12 | extracted lna_core, other blocks schematic | met |
| s22_lgmp | at most -8 | dB | -18.06 | -12.76 | -13.43 | -12.14 | extracted lna_core, other blocks schematic | met |
| s22_lgfp | at most -8 | dB | -18.25 | -12.79 | -13.42 | -12.23 | extracted lna_core, other blocks schematic | met |
| step_mgmp | at least -1.4 and at most -0.4 | dB | -1.15 | -1.297 | -1.249 | -1.03 | extracted lna_core, other blocks schematic | met |
| step_lglp | at least -3.5 and at most -1.9 | dB | -3.159 | -3.46 | -3.327 | -2.913 | extracted lna_core, other blocks schematic | met |
| step_lgmp | at least -4.9 and at most -3 | dB | -4.4 | -4.553 | -4.544 | -4.306 | extracted lna_core, other blocks schematic | met |
| step_lgfp | at least -6.1 and at most -4 | dB | -5.471 | -5.522 | -5.552 | -5.481 | extracted lna_core, other blocks schematic | met |
| step_computed_mgmp | at most 0.6 | dB | 0.002823 | 0.006749 | 0.01268 | 0.008369 | Python model against transistors (extracted lna_core, other blocks schematic) | met |
| step_computed_lglp | at most 0.6 | dB | 0.004436 | 0.003349 | 0.01659 | 0.005916 | Python model against transistors (extracted lna_core, other blocks schematic) | met |
| step_computed_lgmp | at most 0.6 | dB | 0.1258 | 0.1202 | 0.1065 | 0.1347 | Python model against transistors (extracted lna_core, other blocks schematic) | met |
| step_computed_lgfp | at most 0.6 | dB | 0.2502 | 0.2314 | 0.2283 | 0.2684 | Python model against transistors (extracted lna_core, other blocks schematic) | met |
| ibias_headroom | at least 0.4 | V | 1.029 | 0.8453 | 0.7769 | 1.208 | extracted lna_core, other blocks schematic | met |
| overdrive_lgfp | at most 1.98 | V | 1.521 | 1.281 | 1.369 | 1.77 | extracted lna_core, other blocks schematic | met |

Figures from signoff run signoff/lna.toml in CI on a clean clone of commit e97b635 (2026-12-24, 964 s for the whole of .ci/run). A row that holds at fewer corners shows 'not run' at the others.
<!-- end of results table -->

The drawn core is signed off on its own by `signoff run signoff/lna_core.toml` in the same CI run: zero DRC errors in Magic and KLayout, an LVS match, and HG-FP S21 of the whole LNA with the extracted core at its three corners.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| core_s21_hgfp | at least 10 | dB | 12.52 | 11.87 | 12.73 | extracted lna_core | met |

Every row of the specification is met at every corner, and `signoff run signoff/lna.toml` ends in SIGNOFF PASS. `signoff/pending`, which CI prints, holds no row. Four planted faults must be caught on every run: a dump decode that loses EN (caught by lglp_current), a decoder that ignores ST (caught by step_lgfp), the gate-line and mirror pins of lna_bias swapped in the top netlist (caught by model_agreement, because the model is built from each block on its own), and drain straps dropped on the n1 track of the layout (caught by LVS).

The model's LG-FP IIP3 was checked against a two-tone run on the transistors at tt and ss_cold (`make two-tone`): the model reads 0.8 to 0.9 dB above the transistors in LG-FP and 1.4 to 1.9 dB above them in HG-FP. On the transistors LG-FP reads 1.13 dBm at tt and 0.74 dBm at ss_cold. doc/datasheet.md gives every mode's figures at every corner with their source.

The runs that CI does not make (crossings, largest input of every mode, drain-gate feedback, late IBIAS, IBIAS from a pfet_01v8 mirror, settling, power without LS's DC drop, two-tone IIP3) are recorded in doc/records.rst, each with its commit and date. Every row is met at all seven crossings.

## Open items

No row of the specification is open. Two figures that are not rows of the specification are worth knowing. Both are recorded in doc/records.rst on the extracted core.

- In MG-MP, LG-LP and LG-MP the disabled branch's input device pulls its drain node to 0 V, so that branch's off output cascode holds VDD plus the output swing from drain to source. These modes stay under the 1.98 V rule up to -26, -24 and -23 dBm at tt, but at ff_cold, where VDD alone is 1.98 V, no input does (`make largest-input`). HG-FP holds to -19 dBm and LG-FP, the mode for large inputs, to -15 dBm at ff_cold.
- The supply current settles within 1 % in 150 ns of a mode change at ff_cold only (1.13 % at tt, 1.66 % at ss_hot and 1.88 % at ss_cold, `make settling`), because each rising cascode gate takes its MIM's charge from vcasc. vcasc and the gate line settle within 0.35 % in 300 ns of power-up at every corner.

## Using the project

You need the `signoff` command of this machine, ngspice, and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off. Both `signoff/lna.toml` and `signoff/lna_core.toml` end in SIGNOFF PASS.

Run every bench at tt and print its figures and rows:

    make table

On a fresh clone this first installs the Python packages (`make setup`) and draws every block that has a layout script (`make layout`).

Run what CI runs (packages, gm/ID tables, tests, the layout, then `signoff run` on every configuration):

    bash .ci/run

On this machine (8 cores) the whole of `.ci/run` took 964 s on a clean clone of commit e97b635, with an empty HOME. The model bench takes under a minute a corner. The extracted core holds each finger as a device of its own, which makes the transient benches several times slower than on the schematic.

Other targets: `make setup` (the Python packages that the benches and tests import), `make gmid` (gm/ID tables of nfet_01v8 in build/gmid), `make test` (measurement tests), `make cgate` (gate capacitance of one unit enabled and disabled), `make layout` (build/gds/CELL.gds from each layout/CELL.py), `make layout-png` (doc/lna_core_layout.png), `make datasheet` and `make plots` (the tables and plots of doc/datasheet.md, from a finished `signoff run signoff/lna.toml`).

Recorded runs, outside CI, each writing its tables into doc/records.rst:

- `make crossings`: the sp, noise, supply, overdrive, ripple and top benches at the seven crossings of the specification's ranges.
- `make largest-input`: the largest input of every mode under the 1.98 V rule, at tt and ff_cold.
- `make feedback`: the sp bench with 5 fF from drain to gate, at tt and ff_cold.
- `make powerup-late`: power-up with IBIAS 100 ns late, at tt.
- `make powerup-pmirror`: power-up at ss_cold with IBIAS from a pfet_01v8 mirror on VDD, beside a copy fed from the ideal source.
- `make settling`: settling after power-up and after a mode change, at the four signoff corners.
- `make power-no-ls-drop`: HG-FP power with LS's DC drop removed, at tt.
- `make fn-open`: the sp and supply benches with FN1 and FN2 left open, at the four signoff corners.
- `make bias`: the operating point of the bias (vcasc, the copy that makes it, and MP2's margin over saturation) at the four signoff corners.
- `make ladder`: HG-FP current and S21 with the src bus as a ladder of hand resistances, before and after the bus was fed at the array centre.
- `make two-tone`: two-tone IIP3 on the transistors in LG-FP and HG-FP beside the model's figures, at the corners in TWO_TONE_CORNERS (tt and ss_cold, the corner of the model's lowest LG-FP IIP3, unless set).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block: lna (top), lna_core, lna_bias, lna_drive, lna_match, lna_supply, ind_q10 |
| benches/ | ngspice testbenches: sp, noise, ripple, supply, top, steps, overdrive, cgate, powerup_late, the model's block simulations (model.sp), and the recorded runs' largest_input, sp_feedback, supply_no_ls_drop and two_tone |
| lna/ | the model and its bench, and the measurement code: S-parameter metrics, noise figure, sideband spectrum, tone gain, two-tone IIP3 |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | gdstk script that draws lna_core |
| scripts/ | gm/ID sweep, the results-table, records and datasheet generators, the check of inline top netlists, and the layout picture |
| signoff/ | configuration, the locked limits and the pending list |
| runs/ | configuration of the recorded runs: the crossing corners and the benches without rows |
| doc/ | datasheet, design review table, notes on each design failure, and the records of the runs outside CI |
