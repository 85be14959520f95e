Late latch decision in a read with FSOURCE left at 0.2 V
========================================================

Failure
-------

Two whole sign-off runs on the schematic with Gear integration (trtol=7, and trtol=7 with
steps of at most 0.5 ns) counted one stale pass in fsource_read at ss_cold with FSOURCE held
at 0.2 V: in the margin read of column 3 at 129 ns (true link of 10 kohm, DIN = 1), DOUT[3]
was at 0.93 V, between the rails, when the bench sampled it 0.5 ns after STROBE fell. It
reached 1.08 V 0.5 ns later and held it to the next read.

Cause
-----

With FSOURCE at 0.2 V the tested bit line and the reference bit line of that read come close
to each other, so the StrongARM resolved about 2.3 ns after SAE rose, near the end of the
strobe, and DOUT was still moving at the sample.

Fix
---

None in the circuit yet. The row fsource_left_high is met in the later whole runs with
method=trap and xmu=0.45, which land elsewhere in the same window. A capture window in
the SR latch that closes before SAE falls would make a late decision keep the fail value;
it is not built, and the row can miss again whenever a case lands this close to the
crossing.
