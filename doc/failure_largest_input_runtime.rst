Largest-input search too slow for nine modes
============================================

Symptom
-------

The first ``make largest-input`` for the nine modes applied all 14 distinct
codes of their forms and bisected each limit in whole dB from -30 to 0 dBm.
About a minute a probe on the extracted core put the run well over an hour,
so it was stopped after about ten minutes and recorded nothing.

Cause
-----

Each probe is a transient of the whole LNA with the tone, and bisection takes
five or six probes a code at each corner. The forms of a mode differ only in
ignored bits or in which branch is which, so most of those runs repeat one
circuit.

Fix
---

The bench now runs one code a mode, branch 1's form, and finds each limit
from a straight line in the tone's amplitude through two probes. Checked
against a stub deck with a known stress curve, the search found the same
limits as a full scan. The run at tt and ff_cold took 1511 s on commit
d0adc6f, and the section of the records states that one form a mode was run.
