CI over its time budget
=======================

Symptom
-------

On a clean clone of commit e42b7a8 with an empty HOME, ``.ci/run`` was green
in 1220 s on an idle eight-core machine and used about 95 minutes of
processor time. Held to two cores it took 3444 s. CI's budget is 15 minutes of
wall time and 60 minutes of processor time on eight cores, and the four other
blocks were still to be drawn, which adds to every simulation.

Cause
-----

Three benches of signoff/lna.toml held most of the time, each several times
slower on the extracted core, which keeps every finger as a device of its own:

- The top bench toured every mode in one transient of 90,080 time points, 290
  to 312 s a corner.
- The supply bench ran one 7.2 us transient through twelve codes, 72,000 time
  points and 199 to 248 s a corner.
- The model bench held the core's block runs and the whole LNA in one circuit,
  so every ramp, AC and noise run solved two extracted cores, and it ran the
  whole LNA in all 24 forms of the modes. It took 122 to 248 s a corner.

The faults drop_en_dump and bias_pins_swapped ran the supply and model benches
again at four corners.

Fix
---

- The top bench powers up through HG-FP and makes one mode change, to LG-LP,
  in 38,770 time points (84 s at tt on commit eb3887f). The tour of every mode
  became the top_modes bench of ``make settling``.
- The supply bench takes each code from its operating point and reads a 2 ns
  transient from there, 5 to 7 s a corner (commit 9af2f25). The long
  transient became the supply_settling bench of ``make settling``.
- The model bench runs the whole LNA in a deck of its own, in the first form of
  each mode, because form_s21 holds every other form within 0.1 dB. It takes
  46 to 56 s a corner with the core's extraction
  (``signoff sim signoff/lna.toml model`` on commit 25371dc, at most three
  corners side by side on an idle eight-core machine).
  Its block deck starts every operating point with gmin stepping
  (``option noopiter``), because at the cold corners the plain Newton start
  diverged and spent its 100 iterations before gmin stepping took over.
- drop_en_dump is caught by form_current on the codes bench, which takes 18 s
  at tt and 57 s at ff_cold with the extraction (each corner run alone on the
  same tree).
- ``.ci/run`` runs the configurations side by side and prints its wall and
  processor time.

The extracted fingers are not merged, so the comparison that a merge would
need is not made. The first reading of the processor time ran ``times`` in a
pipe, which reports a subshell, and printed 0 s. It now runs in the CI shell
and fails when its line cannot be read. On a clean clone of commit 9d55880
with an empty HOME, ``.ci/run`` then took 349 s of wall time and 2062 s of
processor time on eight cores, with signoff/lna.toml at 331 s (230 s for its
rows, 101 s for its four faults). With the core alone extracted, on a clean
clone of commit eb7f8cb, it took 375 s and 2157 s, with signoff/lna.toml at
361 s (235 s and 125 s). With every block extracted, on a clean clone of
commit af7e117, it took 529 s and 3055 s, with signoff/lna.toml at 514 s
(352 s and 161 s).

Over budget on a slower host
----------------------------

On a clean clone of commit 490d207 with an empty HOME, ``.ci/run`` was green
but took 883 s of wall time and 5262 s of processor time on eight cores, with
signoff/lna.toml at 843 s. That commit changed documents and one table label
only, so CI simulated the same circuits as on commit 040502a, which took 405 s
and 2341 s. The host ran slower a core. ``make power-no-ls-drop`` on the same
clone took 49 s against its recorded 29 s on commit 26336f5, with the same
figures, and the host showed almost no stolen time.

No fix is made yet. To hold 60 minutes of processor time on such a host, CI's
simulation cost must fall by about a third, and signoff/lna.toml's rows at the
four corners are where most of it lies.
