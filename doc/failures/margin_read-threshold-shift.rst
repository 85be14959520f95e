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
strobes 24 ns after RWL (description Program-and-verify sequencer, section Read timing)
while the normal read keeps 6 ns. The extracted column later moved this to 30 ns (below).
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

The CI run of commit 9d6d6cc simulated the extracted column and put the transient threshold
-1.63 % and +4.61 % from its DC crossing at tt, +1.44 % and +6.78 % at ss_hot, +7.88 % and
+12.97 % at ss_cold, -2.63 % and +4.61 % at ff_cold and -1.13 % and +5.15 % at sf_cold (true
and complement sides), where the schematic had kept every corner within 2.5 %. The DC
crossings of the two sides were equal at every corner.

The figures hold two parts. The half-difference between the sides, about 2.6 % at every
corner, is the drawn latch's systematic offset (latch_offset on the column at tt: -2.98 mV,
against 0.05 mV on the schematic), which moves the two sides in opposite directions. The
common part, +1.5 % at tt and +10.4 % at ss_cold, came from late decisions. A StrongARM that has
not decided when SAE falls leaves DOUT at the preset, which in a margin read is the fail
value. Near the threshold the drawn latch, with about 16 fF of wiring on OA and OB, decided
1.7 ns after SAE rose at ss_cold with 4.8 mV at its inputs, so the 2 ns strobe cut the slow
decisions and the threshold moved up until the input was large enough to decide in time.

The latch's layout is now mirror-symmetric (note: Latch offset from asymmetric routing),
and the margin read's STROBE stays high for 4 ns and rises 30 ns after RWL (description
Program-and-verify sequencer, section Read timing). With these, margin_read on the extracted
column (signoff sim, one corner at a time) put both sides +1.44 % from the DC crossing at tt,
+1.96 % at ss_hot, +2.49 % at ss_cold, +0.92 % at ff_cold, and +1.44 % and +1.96 % at sf_cold.

Each figure below is margin_read's transient threshold against its DC crossing in percent,
true side then complement side. The first six rows were rerun by hand on the extracted
netlist of the CI run of 9d6d6cc with the bench's strobe timing changed, the rows of the
symmetric latch on its own extraction. "No latch wiring" takes every extracted
capacitor on a node of the latch out of that netlist.

==========================  ============  ============  ============
netlist, delay and width    ss_cold       ss_hot        ff_cold
==========================  ============  ============  ============
extracted, 24 and 2 ns      +7.88 +12.97  +1.44 +6.78   -2.63 +4.61
no latch wiring, 24, 2 ns   +2.49 +2.49   .             .
no latch wiring, 24, 4 ns   +2.49         .             .
no latch wiring, 34, 4 ns   +1.96         .             .
extracted, 24 and 4 ns      +0.41 +5.69   -0.11 +5.15   -2.63 +4.61
extracted, 30 and 4 ns      -0.11 +5.15   -0.62 +4.61   .
symmetric latch, 24, 2 ns   +5.15 +4.61   .             +0.92 +0.92
symmetric latch, 24, 4 ns   +3.01 +3.01   +2.49 +2.49   .
symmetric latch, 28, 4 ns   +2.49         .             .
symmetric latch, 30, 4 ns   +2.49 +2.49   +1.96 +1.96   +0.92 +0.92
==========================  ============  ============  ============

A dot is a run not made. The last 2.5 % at ss_cold with no latch wiring is the kick that the
schematic showed too, and a longer delay takes about 0.5 % of it per 6 ns.
