The model's source node
=======================

Symptom
-------

The first cut of the model read HG-FP S21 at 7.8 dB against 12.5 dB on
the transistors at tt, and put every low-gain mode above HG-FP. Once that
was mended, its LG-FP IIP3 read +7.6 dBm at tt, while the two-tone run on
the extracted transistors read +1.1 dBm (``signoff sim runs/records.toml
two_tone --corner tt`` on commit 049f225). Both model figures came from
``signoff sim signoff/lna.toml model --corner tt`` while the model was
written, before commit d93d978.

Cause
-----

Both faults came from treating the source node as a ground for the device.

The core's admittance matrix was first split into branches by row sums.
The drain row then carried the body transconductance of the input
devices, times the share that reaches the drain, as a shunt conductance of
-12 mS at the drain, which swamped the 4 mS load.

The IIP3 took g1, g2 and g3 from a sweep of the gate alone. At 2.44 GHz
the source node swings about as much as vgs, because LS is 17 ohm against
roughly 20 ohm of 1/g1, so the drain current's dependence on the source
voltage (body effect, and the input devices' drain-source voltage) adds
second- and third-order terms. Without them the second-order feedback
through the loop cancelled most of g3, and the figure was 6 dB high.

Fix
---

The core's branches now keep the body transconductance as a controlled
source of its own, taken from the drain and source-node responses of the
AC runs, so that the drain sees only its real output admittance. The gate
is ramped at five source-node offsets, and a polynomial surface in vgs and
vs gives every term up to the third order. The Volterra series of the loop
carries both controls. The model then reads HG-FP S21 within 0.12 dB of the
transistors at every corner (CI on commit e97b635), and LG-FP IIP3 0.8 dB
above the two-tone run at tt. doc/records.rst keeps that comparison at tt and
at ss_cold.

The DC sweep of the first cut was also replaced by a slow transient ramp.
Under the HSPICE-compatible mode that signoff sets, every point of a DC
sweep of this circuit needed a gmin stepping of its own, and the bench
took 4.5 minutes at ff_cold instead of under one.
