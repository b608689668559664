Model against the extracted macro
=================================

Symptom
-------

Once every row ran on the extraction of the whole macro, the model bench missed
model_agreement at ss_hot: the model read HG-FP S21 0.85 dB off the
transistors against a bound of 0.5 dB, and 0.44 dB off at tt. With each block
extracted on its own the error had been 0.06 to 0.12 dB.

Cause
-----

The model is built from block runs, and the extraction of the macro is one flat
netlist that cannot be cut back into blocks. The block runs therefore took the
schematics, which carry no wiring, while the transistors carried all of it. At
tt the model read 12.25 dB and the transistors 11.81 dB.

Attempts
--------

Each was a run of the model bench with `signoff sim signoff/lna.toml model` on
the working tree before the change was committed.

- Every wiring capacitor of the extraction added to the model as a shunt or a
  series branch of its networks, taking every net but lg, gate, src, drain and
  rfout as ground: the model fell to 11.47 dB at tt, so the error turned round
  to 0.34 dB at tt and 0.35 dB at ss_hot. The drain's 96 fF alone cost the
  model 0.37 dB, and 96 fF from the drain to ground cost the schematic
  transistors 0.38 dB as well, so the model's sensitivity was right.
- The extraction's own devices with its wiring capacitors stripped gave
  12.24 dB at tt, 0.05 dB over the schematic, and with them 11.81 dB. The
  wiring therefore cost the transistors 0.43 dB, not the 0.78 dB that the
  model took from it.

Over half of the drain's and the source's wiring runs to the cascode sources
inside the core (n1, n3a to n5b): 53 fF from the drain and 54 fF from src.
A cascode source returns the current that it takes to the drain through its
cascode, so these capacitors do not load the tank as a shunt to ground would.

Fix
---

The model bench now writes a copy of the core's schematic with every wiring
capacitor of the extraction that reaches a net inside the core, each on the
core's own net names, and the core's block runs use it. Only the wiring between
the macro's RF nets goes into the model's networks. model_agreement then read
0.02 to 0.10 dB at the four corners, and every step_computed row 0.26 dB or
less (model bench at the four signoff corners, the same working tree).
