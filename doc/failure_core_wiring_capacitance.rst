Core wiring capacitance above the estimates
===========================================

Symptom
-------

The first extraction of the drawn core that matched its schematic carried
145 fF on drain, 176 fF on src, 118 fF on gate and 172 fF on n1, against
the schematic's estimates of 20, 10, 15 and 5 fF. On it, the sp bench at tt
moved LG-LP S11 from -16.9 to -11.2 dB and LG-FP S21 from 9.19 to 8.60 dB,
while HG-FP S21 stayed at 14.2 dB (``signoff sim signoff/lna_core.toml sp
--corner tt``).

Cause
-----

Every source and drain strip carried metal 1 over its whole finger, so the
metal 2 band of each net crossed every strip of the other net, and
neighbouring strips faced each other over their whole length. In the
cascodes the metal 4 vdd straps also crossed the drain bus with two 1.5 um
straps a device.

Fix
---

Metal 1 now covers a strip only inside the band of its own net, and local
interconnect alone runs along the rest of the finger. Each vdd device has
one 1 um strap, and the drain bus is 1 um wide. The gate ring of each input
half drops to the gate bus through three via stacks instead of a metal 2
landing as wide as the half. The extraction now carries
84.5 fF on drain, 113 fF on src, 113 fF on gate and 118 fF on n1, and there
is no coupling at all between gate and drain.

Most of what is left comes with the floorplan. About 18 fF of gate to src
and 9 fF of gate to n1 sit between the poly fingers and the contacted strips
beside them. The poly bars that contact every finger at both ends cost about
14 fF on gate for each end, 9 fF of it to vss (a trial extraction without
the top bars). Each 20-finger cascode piece keeps about 6.5 fF from drain to
its source.

Every row of ``signoff run signoff/lna.toml`` that has its bench is met on
this extraction, but some figures moved from the schematic (commit 2e824aa,
``signoff sim`` at each corner) by more than the wiring estimates let you
expect:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted core
     - Limit
   * - HG-FP S21
     - tt
     - 14.20 dB
     - 13.97 dB
     - at least 10 dB
   * - HG-FP S21
     - ss_hot
     - 13.30 dB
     - 12.27 dB
     - at least 10 dB
   * - LG-LP worst S11
     - tt
     - -16.9 dB
     - -13.7 dB
     - at most -8 dB
   * - HG-FP noise figure
     - tt
     - 2.05 dB
     - 2.26 dB
     - at most 4.5 dB
   * - overdrive_lgfp
     - ff_cold
     - 1.881 V
     - 1.961 V
     - at most 1.98 V

The overdrive row keeps 19 mV of margin on the extracted core. Its peak is
the gate-drain voltage of the off output cascodes M41 and M61.
