Margin threshold pulled low by latch kickback
=============================================

Failure
-------

The first margin_read run at tt, on the schematic with the first, smaller latch, found the
transient threshold at 2.25 kohm against a DC crossing of 3.24 kohm, 31 % low on both
sides. The bit lines had settled to within 0.1 mV of each other before the strobe, so the
error arose after SAE rose. With the latch resized for offset and its 3.2 um kick
neutralisers, margin_read on the schematic gave 2.67 kohm against 3.24 kohm at tt and
2.68 kohm against 3.54 kohm at ss_cold, 18 % and 24 % low.

Cause
-----

When the StrongARM's tail turns on, its internal nodes rise and couple gate charge into
each input. In a margin read the reference-side bit line carries the equalising capacitor
and three times less resistance, so the same charge lifts the tested bit line more than the
reference bit line while the latch regenerates, and the tested link reads as blown below k
times Rref.

Attempts
--------

1. NMOS switches that cut the latch inputs off the bit lines on the inverse of SAE, with the
   tail and resets two inverters behind them. On the first latch, margin_read on the
   schematic then gave 2.98 to 4.28 kohm over the five corners. On the resized latch the
   floating gates followed the tail up and a 10 mV input did not resolve within the strobe
   at ss_hot and ss_cold (note: Latch kickback with unequal source impedances), so the
   switches were not kept.
2. A PMOS capacitor from each input to SAEB, its source and drain on SAEB: SAEB falls as
   the tail rises and takes back charge. Its width was swept in margin_read runs on the
   schematic, where the figure is the transient threshold's departure from the DC crossing
   in percent (a dot is a corner not run for that width; the junction areas of the swept
   devices were those of the 3.2 um device):

   ========  ======  =======  =======  =======  =======
   width     tt      ss_hot   ss_cold  ff_cold  sf_cold
   ========  ======  =======  =======  =======  =======
   3.2 um    -17.5   .        -24.2    .        .
   4.8 um    -0.9    .        -8.9     .        .
   5.2 um    +3.0    -1.6     -5.3     +8.7     -0.1
   5.6 um    +7.8    .        -0.9     +13.8    .
   6.4 um    +16.4   .        +7.8     .        .
   9.6 um    +52.2   .        +45.4    .        .
   ========  ======  =======  =======  =======  =======

   The 5.2 um devices held every corner within 10 %. Whole sign-off runs with them stopped
   on "Timestep too small" while a latch regenerated, and they were replaced on the
   suspicion that their zero drain-source voltage caused it; the stops went on without
   them (note: Transient stopped while a latch regenerates).
3. A MIM capacitor from each input to SAEB, its top plate on the input, swept the same way
   after the DOUT load of the margin read was corrected (note: DOUT load of the margin read
   driving DOUT):

   ========  ======  =======  =======  =======  =======
   side      tt      ss_hot   ss_cold  ff_cold  sf_cold
   ========  ======  =======  =======  =======  =======
   2.4 um    -6.8    .        -3.1     -13.0    .
   2.6 um    +0.6    +7.0     +6.2     -6.1     -0.9
   2.8 um    +8.7    .        +17.3    +0.6     .
   3.2 um    +27.6   .        +43.2    +17.3    .
   ========  ======  =======  =======  =======  =======

Fix
---

CKA and CKB are MIM capacitors of 2.6 by 2.6 um, about 10 fF, the side whose worst corner
departs least; their worst corner departs 7.0 % against 8.7 % for the PMOS capacitors. The capacitor that equalises the time constants stays, because the bit
lines must still settle alike. The row margin_kickback holds the departure within 10 % at
every corner, the plan's budget of 6 mV of systematic offset at its stated gain of
18.75 mV/kohm. Its figures in the sign-off run are in the README's table of results.
