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

The first buffer stage of each StrongARM output is now a NAND with SAE (MB1NA and MGNA, MB1NB
and MGNB), so R and S can rise only while SAE is high. Before this, the StrongARM went on
regenerating on the charge of CXA and CXB after SAE fell, and S could start 0.3 ns after the
fall, with DOUT still moving at the sample. A decision that comes after SAE falls now keeps
the preset, which is the fail value of a margin read.

A decision that SAE cuts part-way still leaves a short set pulse, and the SR latch was too slow
to resolve it within 0.5 ns at ss_cold (note: SR latch too slow to resolve a short set pulse),
so the SR latch and the output stage were changed as well.

The bench latch_late reads the latch alone at ss_cold, 2 mV either side of its offset and from
both presets, with strobes cut from 2 ps to 0.2 ns either side of the width at which a read
turns from the preset to the decision. It counted 4 samples off the rails before the change
and none after it.
