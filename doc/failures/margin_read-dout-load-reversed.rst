DOUT load of the margin read driving DOUT
=========================================

Failure
-------

In margin_read runs on the schematic at ss_cold, DOUT settled at 24 mV or at 94 mV after a
read that left the latch's output buffer pulling it low, depending on a 0.1 mOhm change of
the supply's source resistance, and one read of the bisection stopped with "Timestep too
small" while the latch regenerated.

Cause
-----

The deck wrote the load inverter as `x_load dout load vdd 0 sg13g2_inv_1`. The kit cell's
ports are Y A VDD VSS, so the inverter's output was on DOUT and its input floated. It fought
the latch's output buffer instead of loading it.

Fix
---

The load is `x_load load dout vdd 0 sg13g2_inv_1`, as in the array benches. The same deck
then gave DOUT at 0 V and ran through. The thresholds found before the fix came from the
StrongARM's decision, which the load does not reach, but every margin_read figure in the
documents is from a run after the fix.
