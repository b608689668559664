Slow gate line at power-up
==========================

Symptom
-------

In the first top bench run at tt on the schematic, the gate of the input devices was still
15.5 % below its final value 300 ns after power-up and took about 600 ns to
come within 1 %. The HG-FP gain read in the first window was 0.3 dB low.

Cause
-----

The gate line charged 6 pF of CIN and 3.9 pF of CF through 5.4 kohm each,
and the only current that charges it is IBIAS (100 uA). The line's slowest
time constant was near 70 ns, with the charge of CVC and the driver MIMs
added in front of it.

Fix
---

CIN was cut to 3 pF and CF to 2 pF with RF at 2.2 kohm. RB stays at 5.4 kohm
to keep its noise low. LG grew from 4.95 to 5.9 nH to hold the input
resonance with the smaller CIN. The top bench at tt now reads the gate
0.92 % off at 300 ns (``signoff sim signoff/lna.toml top --corner tt`` on
the schematic).
At ss_hot and ss_cold it still reads 2.8 % and 2.7 %, so the settling
budget of 1 % within 300 ns holds at tt and ff_cold only. The budget is the
plan's, not a row of the specification, and the main-gain rows are met at
every corner.
