Latch kickback with unequal source impedances
=============================================

Failure
-------

With 4.1 kohm on INP and 1.4 kohm on INN, 80 fF on each and both sources at 120 mV, the
latch sized for offset (input pair 12 by 0.3 um, 40 fF on each internal node) moved its
threshold by -26 mV at ss_cold and -30 mV at tt. The first, smaller sizing had moved it by
-6 mV. The budget for the systematic margin-read offset is 6 mV at ss_cold.

Cause
-----

When the tail turns on, the input pair's gate charge rises by several fC on each input. The
same charge decays three times more slowly behind 4.1 kohm, so INP is still high when the
latch decides. The larger pair carries more charge, and the capacitance on the internal
nodes delays the decision, so the unequal part grew.

Fix
---

Each input drives the gate of a PMOS of 3.2 by 0.3 um whose source and drain are on SAEB
(MKA, MKB). SAEB falls as the tail rises, so this device takes back most of the charge. The
threshold shift with 4.1 kohm against 1.4 kohm is now -3.9 mV at ss_cold, -2.6 mV at ss_hot,
+1.0 mV at tt, -0.2 mV at sf_cold and +5.1 mV at ff_cold, without the time-constant
equalisation of the margin read. The peak kick while SAE is high is 66 mV on the 4.1 kohm side
at ss_cold (96 mV at tt), most of it after the decision.

These figures are for neutralisers of 3.2 um, from the latch's own bench on the schematic.
In the column's margin read that width left the threshold 18 to 24 % low, and the width was
then set to 5.2 um; the MOS devices were later replaced by MIM capacitors of 2.6 by 2.6 um
(notes: Margin threshold pulled low by latch kickback; Transient stopped while a latch
regenerates).

NMOS switches that isolate the gates from the bit lines while SAE is high were also tried on
this sizing, with the tail and resets two inverters behind them. The floating gates then
follow the tail up, and the latch did not resolve a 10 mV input within the 2 ns strobe at
ss_hot or ss_cold, so they are not used.
