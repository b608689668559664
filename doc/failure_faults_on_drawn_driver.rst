Decode faults that no bench would see once the driver was drawn
================================================================

Symptom
-------

The three planted decode faults of the driver (drop_en_dump, drop_en_out and
ignore_steering) patched only netlist/lna_drive.spice. Once signoff/lna.toml
gave lna_drive its layout, every bench simulates the extraction of the drawn
driver, so a slip in the schematic alone no longer reaches any simulation, and
the faults would have been counted as missed.

Cause
-----

A drawn block is simulated from its layout. A schematic that departs from the
layout is a matter for LVS, which the configuration of the whole LNA does not
run, and not for the benches that the faults are aimed at.

Fix
---

Each decode fault now patches the driver's schematic and its layout alike, as a
designer's slip would reach both views: the NAND of EN is drawn as an inverter,
or the st riser is dropped onto the fn_b track. Each patched driver was checked
to pass DRC and to match its patched schematic in LVS, so only the benches can
catch it. The faults build the layout before they run.
