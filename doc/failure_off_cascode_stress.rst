Off output cascodes under a large input
=======================================

Symptom
-------

At -20 dBm, the largest input of the standard, in LG-FP the output
cascodes M41 and M61 are off while the drain node swings about 0.4 V above
VDD. With their gates at 0 V the drain-gate voltage reached 2.2 V at tt and
2.4 V at ff_cold (review of the first cut, case B2), over the 1.98 V of the
highest supply. No bench looked at terminal voltages.

Cause
-----

The mode driver pulled every off cascode gate to vss, the natural off level
of an inverter. A dumping branch keeps its source node near 0.55 V, so a
gate at 0 V is held about 0.55 V lower than it needs to be.

Fix
---

While a branch dumps (EN high, ST low), its output cascode gate is now held
at voff, a tap at 0.9 of the RX drop in lna_bias, just under the source
node's DC level, through an NMOS gated by casc_dump. A disabled branch pulls
its source node to 0 V, so there the gate still goes to vss, through an NMOS
gated by comp. The overdrive bench (benches/overdrive.sp) drives LG-FP with
-20 dBm at 2.44 GHz from 50 ohm and prints the largest gate-source,
gate-drain or drain-source voltage of any core device over 12 carrier
cycles after a 30 ns settle. The project row overdrive_lgfp holds it to
1.98 V at every corner. On the schematic (``signoff sim signoff/lna.toml
overdrive`` at commit 1a7a775) it reads 1.72 V at tt, 1.48 V at ss_hot,
1.60 V at ss_cold and 1.90 V at ff_cold, each time the drain-gate voltage
of M41 and M61.

The new vcasc also sets the cascode sources lower than the first cut did
(0.55 V against 0.76 V), which raises the drain-source voltage of M2 and of
the dumping branches' cascodes. It stays at 1.78 V for M2 and 1.80 V for
M41 at ff_cold.

The same holds in the other direction. In HG-FP the dump cascodes were off
with their gates at 0 V under VDD, 1.98 V from drain to gate at ff_cold
before any input (``make largest-input`` at commit 4960bca). Since commit
02ca909 every enabled branch holds the off cascode of its pair at voff,
through NMOS pull-downs gated by the active-high decodes rather than by the
other cascode gate, so that the two gate nodes cannot latch each other. A
disabled branch's input device still pulls its source node to 0 V, and its
off output cascode then holds VDD plus the drain swing from drain to
source. The largest input of those modes is recorded in doc/records.rst.

The widened output match (see the note on the output match) lowered the
drain swing. On the extracted core the overdrive bench reads 1.77 V at
ff_cold (``signoff sim signoff/lna.toml overdrive --corner ff_cold`` at
commit 995847a).
