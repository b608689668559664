Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case.
The table keeps the failing case, its severity, the fix and the test or run
that covers it.

The landed first cut was reviewed in turn, by reading its netlists and
operating points at the four corners and by short runs on the schematic.
Its cases are B1 to B6.

The signed-off drawn core and the plan for finer gain steps were reviewed
next, the core with operating points at the four corners, a resistor ladder
for the drawn source bus and the noise contributions (D1 to D4), and the plan
by hand against the requirements and the recorded figures (F1 to F5).

The nine-mode design was reviewed last, from its netlists, configurations,
records and the run folders of a clean-clone CI run, together with the plans
for the simulation cost and the assembled macro (G1 to G5). Their cases follow,
and H1, found later on the extracted macro, closes the table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain diode mirror holds MB near 0.55 V while the input devices sit
       near 0.9 V, so DIBL copies the unit current 20 to 28 % high and HG-FP
       power reaches 8.7 to 9.1 mW at tt.
     - serious
     - Stacked replica. MBC is diode-connected on MB and its top (vcasc) biases
       M2 and supplies the drivers, so MB and the input devices share one
       drain voltage.
     - supply bench at every corner (power_hgfp, lglp_current), and the HG-FP
       core current it prints at 1.62 V (ss corners) and 1.98 V (ff_cold).
   * - R2
     - Gate resistance is in no bench (rgatemod = 0, capacitance-only
       extraction). Long fingers contacted at one end add about 0.4 dB to the
       noise figure at ss_hot.
     - serious
     - Fingers of 3 um contacted at both ends. The top netlist carries the
       estimate (0.5 ohm for 160 fingers) as R2, since the core's extraction
       has capacitance only.
     - noise bench with R2 in place, and the hand figure in the
       datasheet's section on estimates.
   * - R3
     - ngspice holds the source at the circuit temperature and the load adds
       its own noise, so at ss_hot the printed figure can move by 0.6 dB
       either way.
     - serious
     - Source resistor at 290 K through its instance temperature, load
       noiseless, F taken as input-referred noise over 4kT0 times 50 ohm.
     - pytest and an ngspice run of a matched 3 dB pad at 85 C, which must
       read 3.49 dB.
   * - R4
     - A 62.5 ns window at a 12.8 ps step holds 4882.8 steps. The carrier
       then sits off its bin and leaks -32 dBc into the sideband bins.
     - serious
     - Exactly 5000 points over exactly 62.5 ns, 12.5 ps step.
     - pytest: pure carrier below -100 dBc, 1 % AM at 16 MHz reads -46.0 dBc,
       unequal sidebands in both orders, wrong point counts fail.
   * - R5
     - With every ignored steering bit at 1, a decoder slip casc_dump = !ST
       is invisible, although code 0 0 0 0 then draws full power in LG-LP.
     - serious
     - Every bench applies each mode with its ignored bits at 0 and at 1 and
       keeps the worst.
     - codes bench over all 64 codes, and the planted fault drop_en_dump,
       which drops EN from the dump term and must fail form_current. It was
       first aimed at lglp_current, which it missed at ss_cold (G1).
   * - R6
     - Rollett mu cannot exceed 1/|S22|, which is within 0.1 % of 1 at the
       sweep ends, so a pass there has no margin and a few fF of drain-gate
       coupling can fail it.
     - serious
     - RSH poly shunt at RFOUT. Since the output match was widened (see
       the note on the output match), RSH is 237 ohm and CP only 0.21 pF,
       so 1/\|S22\| is at least 1.44 at 0.1 GHz and 1.18 at 10 GHz at every
       corner (sp bench on the schematic), and the metal resistor that sat
       under CP is gone.
       The sp bench prints each mode's least mu with its frequency and
       1/|S22| there, and runs the unused codes.
     - sp bench on the extracted core; ``make feedback``, the sp bench with
       5 fF from drain to gate (doc/records.rst).
   * - R7
     - At -20 dBm in LG-FP the drain swings above VDD while an off output
       cascode holds its gate at 0 V, so Vgd can pass the 1.95 V model range.
     - serious
     - Budget of 1.98 V, the highest supply, on every terminal pair. The
       first cut exceeded it, and the off levels changed (B2).
     - covered by B2.
   * - R8
     - The gain steps do not follow the current shares, because the input
       loop resistance falls as units switch off. A share-based model is off
       by up to 2.4 dB.
     - minor
     - Each mode is computed with its own input loop.
     - model bench rows step_computed_MODE at every corner, which hold each
       form's step against the model's within 0.6 dB, and its printed S21 of
       every mode (LG-LP included) against the transistors.
   * - R9
     - The IBIAS source is not the VDD source, so I(VDD) alone understates
       the power.
     - minor
     - Power and the LG-LP share count VDD times (I(VDD) + IBIAS).
     - supply bench.
   * - R10
     - IBIAS on from t = 0 and an operating point before the transient hide
       start-up.
     - minor
     - The top bench starts from zero state with VDD and IBIAS ramped
       together over 50 ns.
     - top bench; recorded power-up with IBIAS 100 ns late
       (``make powerup-late``).
   * - R11
     - One MG-MP code in the steps bench leaves the other branch's mismatch
       unmeasured, and the unused codes were never run.
     - minor
     - Rows for both MG-MP codes. The unused codes run in the sp bench and
       are printed.
     - steps and sp benches.
   * - R12
     - The MIM model has no bottom-plate element.
     - minor
     - Every block is drawn, and its capacitance-only extraction carries each
       MIM's bottom plate and wiring, so the schematics carry no estimate.
       Magic also extracts metal 4 to metal 3 coupling across each capm
       (126 fF across CIN), which capm screens on silicon, so the extraction
       is pessimistic there.
     - every row of signoff/lna.toml with all five blocks extracted (CI run
       on commit af7e117), and each block's own configuration.
   * - S1
     - If lna_drive ignored ST (casc_out = EN, casc_dump = 0), LG-FP would
       have the gain of HG-FP and LG-MP that of MG-MP, while supply current,
       S11, mu and the spread rows still pass. The low-gain modes at medium
       and full power would ship broken.
     - serious
     - Rows of the project's own hold the S21 step of every form of every
       mode against HG-FP inside a window, and the model bench holds each
       form's step within 0.6 dB of the step that the model computes at the
       same corner.
     - sp bench rows step_mgmp, step_lglp, step_lgmp and step_lgfp and
       model bench rows step_computed_MODE at every corner, and the planted
       fault that ignores ST and must fail step_lgfp.
   * - B1
     - The stacked replica put the IBIAS pin two gate-source voltages up, at
       1.60 V at tt and 1.74 V at ss_cold, above VDD at the pin (1.62 V).
       A pfet_01v8 mirror on the 1.8 V rail cannot feed it, and the benches'
       ideal source hid it.
     - serious
     - Low-voltage cascode mirror. IBIAS enters at MBC's drain (MB's gate),
       and vcasc is made in lna_bias from a copy of IBIAS over a poly
       resistor, so the cascode sources sit near 0.55 V.
     - project row ibias_headroom (supply bench, at least 0.4 V at every
       corner); ``make powerup-pmirror``, IBIAS from a pfet_01v8 mirror at
       ss_cold, HG-FP core current within 2 % of the ideal-source copy.
   * - B2
     - At -20 dBm in LG-FP the off output cascodes held their gates at 0 V
       under a drain that swings 0.4 V above VDD, 2.2 V (tt) to 2.4 V
       (ff_cold) from drain to gate. In modes with a disabled branch, its
       off cascodes see 2.5 to 2.7 V from drain to source at -20 dBm.
     - serious
     - In an enabled branch the off cascode of the pair (the output cascode
       while it dumps, the dump cascode while it drives the output) is held
       at voff, 0.9 of the cascode source level, instead of 0 V. A disabled
       branch's input device still pulls its source node to 0 V, so its off
       output cascode holds VDD plus the drain swing. Those modes' largest
       inputs are recorded, not mended.
     - project row overdrive_lgfp (overdrive bench, at most 1.98 V at every
       corner); ``make largest-input`` for every mode (doc/records.rst).
   * - B3
     - Each mode change that raises a cascode gate takes about 1 pF times
       vcasc from the bias, so the supply current is still 1.4 to 2.7 %
       off its final value 150 ns later at three corners.
     - minor
     - None for static pins. The settling after power-up and after a mode
       change is recorded at each corner for the datasheet.
     - supply and top benches, ``make settling``.
   * - B4
     - LS's RF loss also drops about 6 mV at DC, so the core copies about
       9 % under the replica ratio, and a spiral with a lower DC resistance
       would draw more.
     - minor
     - HG-FP power is also recorded with LS's DC drop removed.
     - ``make power-no-ls-drop``.
   * - B5
     - The plan budgeted vcasc at 1.1 to 1.3 V, and the stack of two
       diodes gave 1.58 to 1.74 V.
     - minor
     - Covered by the bias of B1. vcasc is now 1.33 to 1.40 V, under
       VDD - 0.2 V at 1.62 V.
     - covered by B1 and B2.
   * - B6
     - RFOUT is a 50 ohm port, but no row held S22. The first cut's worst
       S22 from 2.40 to 2.48 GHz was -7.85 dB at tt and -3.86 dB at ff_cold:
       the divider was off centre, lightly loaded and too narrow for the
       +-12 % MIM corners.
     - serious
     - A damping resistor (1.36 kohm behind 2 pF) at the drain, C1 and CP
       resized, RSH at 237 ohm, and LD at 6 nH to centre the tank on the
       extracted core. HG-FP S21 falls by about 1.3 dB.
     - project rows s22_hgfp to s22_lgfp (sp bench, at most -8 dB in every
       mode at every corner); ``make crossings``.
   * - D1
     - The src bus of the first drawing was 1.2 um of met2 and met3 over
       about 138 um, fed from its left end, about 3.8 ohm end to end, which
       the capacitance-only extraction hides. On a ladder of hand resistances
       the HG-FP core current fell 6.4 % at tt and S21 0.4 dB, and the far M1
       half carried 10.6 % less than the near one.
     - minor
     - Metal 4 added over the met2 and met3 of the src bus, and the pin
       labelled at the array centre, where LS lands, so that each input
       piece and its mirror image see the same drop.
     - ``make ladder``: the hand ladder of the bus before the repair (commit
       01e1558) and after, HG-FP current, S21 and the far-to-near ratio of
       the M1 halves, at tt and ss_hot. The ladder is placed on the schematic
       core, not on the extracted core that the review named, because the
       script builds its own deck from the schematic, with each input piece
       on its own node of the ladder. In the run on commit bce864b the
       current falls 1.75 % instead of 7.13 % at tt, and the far M1 half
       carries 0.985 of the near one instead of 0.899.
   * - D2
     - R2, 0.5 ohm, left out the licons on poly (152 ohm each, about 1 ohm
       for 160 fingers with one contact per end) and the met3 gate bus.
     - minor
     - Two licons at each gate end in the redrawn core, and R2 raised to the
       hand sum of fingers, licons, gate rings and gate bus, 1.39 ohm,
       stated in the top netlist and the datasheet.
     - noise bench rows nf_hgfp and nf_hgfp_stretch with R2 at 1.39 ohm, at
       every corner.
   * - D3
     - vcasc follows VDD at DC at about 0.38 V/V, because MQ's drain sits at
       VDD less MP1's source-gate voltage, while the plan claimed that it
       follows IBIAS. No row fails.
     - minor
     - The claim is corrected in the bias netlist and the datasheet. A
       cascode on MQ gated from vcasc was not taken, because it gives the
       loop a second, zero-current state.
     - supply bench prints vcasc and the copy at each corner (1.62 V at
       ss_hot and ss_cold, 1.98 V at ff_cold), ``make bias``.
   * - D4
     - MP2 kept 34 mV over its saturation voltage at ss_hot and 1.62 V.
     - minor
     - MP1 and MP2 widened to 80 um.
     - MP2's operating point at the four signoff corners, ``make bias``.
   * - F1
     - With each ignored bit at 0 in one form and 1 in the other, a disabled
       branch's ST and FN are only ever both 0 or both 1, so a driver that
       drops EN from half b's output term acts in no applied code. In LG-LP
       it would turn on the disabled halves' pull-ups against their
       pull-downs.
     - serious
     - Every one of the 64 codes is applied, its supply current from an
       operating point and its S21 and S11 from an AC run at 2.40, 2.44 and
       2.48 GHz. Rows hold that an ignored bit changes nothing, and equal
       current spans every full-power and every three-unit mode.
     - codes bench rows form_current, form_s21, equal_current_fp and
       equal_current_mp at every corner, and the planted fault drop_en_out,
       which must fail form_current.
   * - F2
     - An integrator may leave FN1 and FN2 open. Open inputs that settle high
       turn HG-FP into FP30, and a gate at mid-rail draws through-current
       from vcasc.
     - serious
     - A long nfet_01v8 (0.42 by 8 um, gate on vcasc) pulls each FN to VSS
       inside its half-b driver, so an open pin reads 0.
     - ``make fn-open``: the sp and supply benches with FN1 and FN2 open at
       the four signoff corners, holding the locked rows.
   * - F3
     - Steering acts back on the input, so the plan's full-power steps mixed
       ideal and measured figures. By the review's hand scaling the steps come
       out near 1.05, 1.22, 1.44 and 1.76 dB, the largest at the bottom. The
       CI run on commit 6ef7969 (extracted core, tt) reads 1.00, 1.20, 1.44
       and 1.83 dB.
     - serious
     - The step windows of the new modes come from the first transistor run
       at the four corners, widened by 0.3 dB, and the datasheet states the
       largest step.
     - sp bench rows step_fp35, step_fp30, step_fp25 and step_mp25 at every
       corner, model bench rows step_computed_MODE, and steps bench row
       spread_hg_fp35 over 20 mismatch samples.
   * - F4
     - Every form of the new modes in the transient benches would need about
       159,000 time points in the top bench and 144,000 in the supply bench,
       against 100,000.
     - serious
     - The transient supply, top and ripple benches keep the specified modes'
       codes. Every code's current comes from the codes bench's operating
       points, and the new modes have a short transient deck of their own
       (top_fine) that starts from an operating point.
     - the point count stated in each transient deck, and CI's time printed
       by .ci/run and given in the README. CI took 3388 s on a clean clone of
       commit 6ef7969, over the 30 minutes aimed at, because the supply and
       top benches take 11 to 15 minutes a corner on the redrawn extracted
       core, and the drop_en_dump fault runs the supply bench again.
   * - F5
     - Per-half drivers with 1 pF on every cascode gate would double the
       charge that a mode change takes from the 100 uA vcasc source.
     - serious
     - Each half-size cascode gate has 0.5 pF of RF ground, so a mode change
       moves no more charge than before.
     - ``make settling``: supply_settling, top, top_modes and top_fine
       benches at the four signoff corners.
   * - G1
     - Under the planted fault drop_en_dump the LG-LP share reads 59.3 % at
       ss_cold, inside its 60 % limit, so lglp_current, R5's cover, misses a
       dump decode that has lost EN at one corner.
     - serious
     - The fault is aimed at form_current on the codes bench, which holds
       every code to 0.3 % of its mode's first form.
     - planted fault drop_en_dump on form_current, which it moves to 9.2 %
       at tt, 12.6 % at ss_hot, 5.0 % at ss_cold and 7.0 % at ff_cold (codes
       bench on a patched copy of commit 80261e8, extracted core), and the
       CI run on commit af7e117, which caught it.
   * - G2
     - With the top bench cut to power-up and HG-FP and the supply bench
       taken from operating points, no CI bench would change mode in a
       transient, and the settling after a change would leave CI.
     - serious
     - The top bench keeps one change, HG-FP to LG-LP, with 150 ns of
       settling and a window, in 38,770 time points, and prints the LG-LP
       gain and the settling of the supply current, vcasc and the gate
       against the LG-LP operating point. That change disables both branches
       and raises no cascode gate, so it settles within 0.71 % (``make
       settling`` on commit 4270388, every block extracted). The changes
       that enable a branch settle more slowly (2.15 % at ss_cold, the same
       run) and stay in the recorded supply_settling bench.
     - top bench at every corner in CI (0.307 % at tt in the CI run on
       commit af7e117, every block extracted), and ``make settling`` on
       commit 4270388 (doc/records.rst, every block extracted).
   * - G3
     - Merging the extracted fingers by their w and nf alone drops about
       60 fF of drain junction from the tank, which moves it about 90 MHz
       (the review's estimate from the extracted netlist, not simulated
       here).
     - serious, if the merge is used
     - Not used. The cuts of the top, supply and model benches bring CI
       within its budget with the finger-level extraction, so the merge and
       its comparison on the sp and codes benches are not needed.
     - CI's printed wall and processor time (G5), 529 s and 3055 s.
   * - G4
     - As planned, the macro would hold only HG-FP S21 on the assembled
       wiring, because R2 cannot sit inside a drawn cell, although R2 is in
       series with LG and CIN and can sit at the LG port.
     - serious
     - R2 sits at the macro's lg pin in series with LG, marked as the
       gate-resistance estimate, and now adds the hand resistances of the
       macro's lg lane and gate line (1.66 ohm). netlist/lna.spice holds LG,
       LS, LD, R2 and one lna_macro, and signoff/lna.toml lists lna_macro
       alone with its layout, so every row runs on the whole macro
       extracted. The estimates CWG and CWD are gone.
     - every row of signoff/lna.toml on the extracted macro at the four
       corners, macro_s21_hgfp in signoff/lna_macro.toml (CI run on commit
       c9861cf), and the routes of the macro in ``make ladder`` on commit
       9b29087 (doc/records.rst).
   * - G5
     - The budget left out the model bench (122 to 248 s a corner in the CI
       run on commit e42b7a8) and the fault that reruns it, so the planned
       cuts alone left about 3,270 s of processor time before the other
       configurations (the review's sum over that run).
     - serious
     - The model bench runs one form a mode in its whole-LNA runs, since
       form_s21 holds the other forms, and its whole-LNA runs are a deck of
       their own beside the core's block runs. Every fault reruns a bench of
       under 60 s a corner, and the configurations run side by side.
     - .ci/run prints its wall and processor time: 529 s and 3055 s on a
       clean clone of commit af7e117 with an empty HOME, eight cores. The
       model bench took 46 to 56 s a corner (commit 25371dc).
   * - H1
     - LG-LP to a full-power mode enables both branches and is over 1 % off
       150 ns later at every corner.
     - minor
     - Settling figures cover only changes enabling at most one branch.
     - an uncommitted run on the extracted macro, no bench


Gain-step windows
-----------------

A first-order step follows from the input loop. The output current of a
mode is its number of output units times the unit transconductance times
the gate-source voltage, and at the input resonance that voltage scales as
1/|Rs + Zin| while the gate-source capacitance is held equal across modes:

.. math::

   \mathrm{step} = 20 \log_{10}\left(\frac{n_\mathrm{out}}{4}
   \cdot \frac{|R_s + Z_\mathrm{in,HG}|}{|R_s + Z_\mathrm{in}|}\right)

with n_out = 3 in MG-MP and 2 in every LG mode, and Zin taken from that
code's own S11 at 2.44 GHz. The sp bench prints its miss as
step_loop_error_MODE_db. On the schematic at tt the formula misses the
transistor steps by 0.9 to 2.2 dB (``signoff sim signoff/lna.toml sp
--corner tt``). Two effects that it leaves out explain most of it. The
cascode source of M1 swings about twice the gate-source voltage, and
through the output conductance of 0.15 um devices this takes more current
from the units at full power than at half. The disabled units also move
part of the gate charge to their floating drain nodes, which do not sit
at the source.

The windows were set from the first cut's steps on the schematic (CI's
``signoff run signoff/lna.toml`` on commit dc9b04a). The widened output match
(B6) lowers the drain load, so the output conductance of the cascodes costs
HG-FP less gain than before, and every step grew by 0.3 to 0.6 dB. The windows
were kept as they were. The table gives the first cut's steps, those of
the extracted core with the new match (CI's run on commit 9740f08), and those
with every block extracted and LS at 1.25 nH (CI's run on commit af7e117):

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Window
   * - MG-MP, first cut
     - -0.86
     - -0.85
     - -0.69
     - -1.08
     - -1.4 to -0.4
   * - MG-MP, extracted
     - -1.15
     - -1.30
     - -1.25
     - -1.03
     - -1.4 to -0.4
   * - MG-MP, every block extracted
     - -1.17
     - -1.31
     - -1.28
     - -1.04
     - -1.4 to -0.4
   * - LG-LP, first cut
     - -2.66
     - -2.55
     - -2.20
     - -3.15
     - -3.5 to -1.9
   * - LG-LP, extracted
     - -3.16
     - -3.46
     - -3.33
     - -2.91
     - -3.5 to -1.9
   * - LG-LP, every block extracted
     - -3.14
     - -3.43
     - -3.33
     - -2.87
     - -3.5 to -1.9
   * - LG-MP, first cut
     - -3.86
     - -3.60
     - -3.40
     - -4.53
     - -4.9 to -3.0
   * - LG-MP, extracted
     - -4.40
     - -4.55
     - -4.54
     - -4.31
     - -4.9 to -3.0
   * - LG-MP, every block extracted
     - -4.43
     - -4.57
     - -4.59
     - -4.32
     - -4.9 to -3.0
   * - LG-FP, first cut
     - -4.88
     - -4.51
     - -4.40
     - -5.69
     - -6.1 to -4.0
   * - LG-FP, extracted
     - -5.47
     - -5.52
     - -5.55
     - -5.48
     - -6.1 to -4.0
   * - LG-FP, every block extracted
     - -5.53
     - -5.56
     - -5.61
     - -5.52
     - -6.1 to -4.0

With every block extracted, LG-LP sits 0.07 dB inside its window at ss_hot,
and 0.20 dB inside at the closest crossing (``make crossings`` on commit
4270388, doc/records.rst). At LS = 1.1 nH it fell outside, which the note on
the LG-LP step with every block extracted describes. The steps now lie near the
plan's expectations (-1.4, -3.6, -4.9 and -6.0 dB).

Each window spanned the first cut's four corners' steps and 0.3 dB more on
each side.
A decoder that ignores ST puts LG-FP at 0 dB and LG-MP at the MG-MP step,
and a dump term without EN puts LG-LP near the LG-FP step, so every such
slip lands 1.5 dB or more outside its window.

Findings of the first cut
-------------------------

The first cut showed four places where the plan's estimates did not hold.
Each is written up in a design note of this folder.

* vcasc sat near 1.6 V at tt, not 1.1 to 1.3 V, because the threshold of
  nfet_01v8 at 0.15 um is near 0.7 V and the stack of MB and MBC needs two
  gate-source voltages. The bias of B1 puts it at 1.33 to 1.40 V
  (top bench in CI on commit 9740f08).
* A disabled branch shows less gate capacitance than an enabled one, not
  more. The compensation switch is therefore closed while its branch is
  disabled (comp = !EN). On the extracted core the difference is 18 fF,
  and each compensation capacitor is a 3.6 um square.
* The gate line read 2.8 % off 300 ns after power-up at the ss corners,
  because IBIAS alone charged CIN, CF and vcasc. Since vcasc has a source
  of its own, the gate line settles within 0.11 % at every corner
  (``make settling``, doc/records.rst).
* The supply current settles within 1 % in 150 ns of a mode change at
  ff_cold only (1.13 % at tt, 1.66 % at ss_hot and 1.88 % at ss_cold,
  ``make settling``). Each rising cascode gate takes its MIM's charge from
  vcasc. The supply bench therefore gives each code 600 ns and averages its
  last 30 ns.
