IBIAS pin above the supply
==========================

Symptom
-------

In the first cut, IBIAS was fed into the top of a stacked replica (MBC
diode-connected on MB), so the pin sat at vcasc, two gate-source voltages
up: 1.595 V at tt, 1.612 V at ss_hot and 1.740 V at ss_cold, where VDD at
the pin is 1.616 V (review of the first cut, case B1). A pfet_01v8 mirror
on the chip's 1.8 V rail cannot feed that node. Every bench fed IBIAS from
an ideal source, so no row saw it.

Cause
-----

The stack was chosen so that MB sees the input devices' drain voltage
(review of the plan, case R1). Taking vcasc from the top of the stack put
the pin there too.

Fix
---

The bias is now a low-voltage cascode mirror. IBIAS enters at MBC's drain,
which is MB's gate, so the pin sits one gate-source voltage up. vcasc is
made in lna_bias from a copy of IBIAS: MQ copies the pin current, a
pfet_01v8 mirror (MP1, MP2) returns it into MC, diode-connected at M2's
density over the poly resistor RX. The cascode sources then sit at the
drop of RX, near 0.55 V, and MBC, also at M2's density under the same
vcasc, keeps MB's drain within 65 to 80 mV of the input devices' drains.
vcasc comes to 1.37 V at tt and 1.40 V at ss_hot (top bench in CI on commit
9740f08, extracted core), which leaves MP2 0.22 V of headroom at 1.62 V.

The project row ibias_headroom holds VDD at the pin minus V(IBIAS) to at
least 0.4 V at every corner. The supply bench on the schematic (``signoff
sim signoff/lna.toml supply`` at commit 2e824aa) reads 1.03 V at tt,
0.85 V at ss_hot, 0.78 V at ss_cold and 1.21 V at ff_cold. ``make
powerup-pmirror`` powers the LNA up at ss_cold with IBIAS from a pfet_01v8
mirror on VDD beside a copy fed from the ideal source. On the schematic at
commit 1a7a775, the mirror delivers 98.4 uA and the HG-FP core current
lies 0.67 % under the ideal-source copy (3.841 against 3.867 mA), inside
the 2 % that the review asked for.

The lower drain voltage of the input devices also moved their gate
capacitance, and the drawn core adds the wiring of the switched node. On
the extracted core a disabled unit shows 18 fF less than an enabled one,
so the compensation capacitors are 3.6 um squares (``make cgate`` at tt on
the extracted core: 909.9 fF enabled, 909.6 fF disabled with the switch
closed).

The copy and the generator draw 0.2 mA more from VDD, which raises HG-FP
power to 7.28 mW at tt and the LG-LP share to 56.3 % (supply bench at
commit 2e824aa).
