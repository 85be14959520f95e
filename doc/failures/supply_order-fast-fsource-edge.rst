Program gates lifted by a fast FSOURCE edge
===========================================

Failure
-------

With VDD absent and FSOURCE stepped from VSS to 3.6 V in 10 ns, the program gates of the
140 um devices rose to 0.72 to 0.79 V at sf_cold and ff_cold, from either shifter state
(one column with its shifters, guard and limiter, schematic), against 0.3 V. The intact link
carries the step to the program device's drain, whose overlap capacitance lifts the gate,
while NOVDD, charged through about 200 kohm, lags FSOURCE by about 45 ns and leaves the
hold-off clamps off. The gate and VPG also started above VSS, at 0.1 and 0.17 V, because
nothing held them with no supply at all.

Fix
---

supply_guard couples NOVDD to FSOURCE through 0.86 pF, so NOVDD follows the edge at once and
the clamps turn on once FSOURCE passes their threshold, and bleeders of about 1 Mohm on each
shifter's output and 2 Mohm on VPG start both at VSS. The gates then stayed below 0.23 V
with 10 ns and 100 ns steps at tt, sf_cold and ff_cold (supply_order, rows
supply_order_fast_gates and supply_order_fast_links). A 2.4 pF capacitor alone, without the
bleeders, left 0.29 V at ff_cold, and wider hold-off clamps did not help, because the gate
rises before FSOURCE reaches the clamps' threshold.
