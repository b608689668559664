Benches and scripts that reached into the blocks
================================================

Symptom
-------

After the blocks went into the macro, the supply and overdrive benches failed
at tt with ngspice errors such as "no such function as op1.v" on
``v(xdut.xmacro.xcore.n3a)``, and the crossings record, the ladder and the
power record stopped on errors of their own.

Cause
-----

The nets that the benches probe (the gate line, vcasc, the cascode gates and
the compensation switches) moved from the top netlist into lna_macro, one level
down. signoff reaches a net of the extracted cell by its schematic name
(``xdut.xmacro.gate``), but the extraction of the macro is flat, so a net inside
the core is ``xcore_n3a`` there, not ``xcore.n3a``. The ladder script still
probed the core as ``xdut.xcore`` and ran its copy of the core's layout script
where the shared module of the layout scripts could not be imported. The
records script looked for the crossings run's netlists under the name of its
configuration file rather than the run.

Fix
---

The benches probe the nets inside the macro as ``xdut.xmacro.NET``, and the
core's inner nets by their names in the flat extraction
(``xdut.xmacro.xcore_n3a``), with a comment that says why. The ladder probes
``xdut.xmacro.xcore`` and runs the core's script with layout/ on its Python
path. The records script reads each run's own netlists. The supply and
overdrive benches then met every row at tt, and ``make ladder``, ``make
feedback``, ``make power-no-ls-drop`` and ``make bias`` completed (doc/records.rst).
