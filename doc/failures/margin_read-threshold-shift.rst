Margin threshold shifted in opposite directions at the process extremes
=======================================================================

Failure
-------

The whole sign-off run on the schematic before this fix put the transient margin threshold
-0.1 % and +0.6 % from its DC crossing at tt, +7.0 % at ss_hot, +5.4 % and +6.2 % at ss_cold,
-6.8 % and -6.1 % at ff_cold and -1.6 % at sf_cold (true and complement sides). Over the
corners the transient threshold spread from 2.72 to 3.83 kohm, about 1.7 times the DC spread
(2.91 to 3.58 kohm).

Cause
-----

The bit lines had settled. A margin read held without a strobe at ff_cold and at tt left BL
and BLB 0.00 mV apart at the DC threshold 6 ns after RWL rose. The error arose after SAE
rose: the StrongARM's input pair couples charge into both bit lines, the neutraliser MIMs
(CKA, CKB) take a fixed charge back, and the remainder changes sign between the fast and the
slow corners. On a bit line of about 80 fF that remainder was worth several millivolts,
against a margin gain of about 28 mV/kohm at tt and 35 mV/kohm at ff_cold.

Fix
---

Each bit line carries 640 fF more (CBT and CBC in bl_load, four 10.33 um MIM units each), so
the same remainder moves it about nine times less. The tested bit line then settles through
the weak load and the link with a time constant of about 4 ns at ss_hot, so the margin read
strobes 24 ns after RWL (doc/sequencer.rst, Read timing) while the normal read keeps 6 ns.
The row margin_threshold_shift holds the transient threshold within 3 % of the DC crossing
at every corner; margin_kickback keeps its 10 %.

Attempts
--------

Each figure is the true side's transient threshold against its DC crossing, in percent,
from margin_read's bisection (6 steps between 0.8 and 1.25 times the DC crossing, so about
0.35 % resolution) on the schematic, with the added capacitance placed in the bench deck
before it went into bl_load. CT is the added capacitance on each bit line, CR an extra
capacitor switched onto the reference side only, and the delay is from RWL to STROBE.

=======================  =====  =======  ======  =======  =======
added C, delay           tt     ff_cold  ss_hot  ss_cold  sf_cold
=======================  =====  =======  ======  =======  =======
none, 6 ns               .      -6.73    +7.37   .        .
CT 320 fF, CR 700 fF,    +3.19  +1.05    +5.37   .        .
14 ns
CT 320 fF, 14 ns         +2.47  +1.05    +3.91   .        .
CT 640 fF, 14 ns         .      .        +6.11   .        .
CT 640 fF, 20 ns         +1.05  +0.35    +2.47   +2.47    +1.76
=======================  =====  =======  ======  =======  =======

A dot is a corner not run. The reference-side capacitor matches the two bit lines' time
constants, but it also makes the reference bit line three times stiffer than the tested
one at the moment of the kick, so it added a common upward shift and was dropped. At 640 fF
and 14 ns the tested bit line had not settled (the slow corners read high), which set the
margin-read delay.

Extracted column
----------------

The whole sign-off run on the extracted column (signoff run signoff/ditfusetrim.toml, before
the record Bench CPU time was renewed) put the transient threshold -1.63 % and +4.61 % from
its DC crossing at tt, +1.44 % and +6.78 % at ss_hot, +7.88 % and +12.97 % at ss_cold,
-2.63 % and +4.61 % at ff_cold and -1.13 % and +5.15 % at sf_cold (true and complement
sides). The complement side reads 5 to 7 % above the true side at every corner, which no
corner explains and which the schematic did not show. latch_offset on the column at tt found
a systematic offset of -2.98 mV in the drawn latch, against 0.05 mV on the schematic, of the
size that would give such a split at about 28 mV/kohm. The drawn latch and bl_load are not
symmetric enough yet, and the rows margin_threshold_shift and margin_kickback stand in
signoff/pending with these figures.
