Offset search stopped at ss_cold
================================

Failure
-------

In the record Corner crossings, latch_offset stopped at ss_cold_rlow: in one step of its
offset search DOUT was still between the rails at the hold sample. Run on the extracted
column at the sign-off corner ss_cold with its 40 mismatch samples
(`signoff sim signoff/ditfusetrim.toml latch_offset --corner ss_cold -j 4`), every sample
stopped in the same way. The sign-off runs latch_offset at tt alone, where the row is
stated, so no whole run had shown it. At ss_cold_rlow the step that stopped had 2.93 mV
across the inputs: DOUT was 0.73 V at the hold sample, 0.6 ns after the 2 ns strobe fell,
and 1.08 V at the late sample 0.8 ns later.

Cause
-----

At slow devices, -40 C and 1.08 V the StrongARM of the extracted column decides late. With
the strobe from a kit buffer, OA and OB begin to rise about 0.8 ns after SAE does. A 10 mV
input sets DOUT 1.82 ns after SAE crosses mid-rail at ss_cold_rlow (t_decide_ns), and 1.85
to 1.94 ns over the 40 samples at ss_cold. With 2.93 mV in place of 10 mV, OB crossed
mid-rail about 0.2 ns later, so an input of a few mV is still being decided when the normal
read's 2 ns strobe ends. The SR latch behind the StrongARM then
takes the decision or keeps its preset, as the row late_decision requires, but reaches the
rail later than the search's hold sample. A normal read of a 1 kohm link has about 60 mV
across the latch at ss_cold and is decided well inside the strobe. The inputs near balance
are those of the margin read, which holds STROBE for at least 4 ns.

Fix
---

The offset search of latch_offset, for the normal and the margin common mode, strobes for
4 ns, the margin read's minimum, as the model bench already did for its margin offsets. Its
samples keep their distance from the strobe's fall. The other reads of the bench keep the
normal read's 2 ns strobe: the reads 10 mV either side of the offset from both presets, the
reads with both inputs near VDD, and the decision time at 10 mV. The strobe cut short during
a decision stays the case of latch_late.

========================================  ==========================================
run (signoff sim, extracted column)       result
========================================  ==========================================
latch_offset at tt, 40 samples            sigma 4.7232 mV, as in the last whole
                                          sign-off with the 2 ns search
latch_offset at ss_cold, 40 samples       every sample found its offset, sigma
                                          2.95 mV, read_errors 0
latch_offset, crossings record,           every crossing found its offset (record
six crossings                             Corner crossings)
========================================  ==========================================

The decision time of 1.9 ns at ss_cold for 10 mV leaves little of the normal read's 2 ns
strobe. The normal read's margin rests on its split of about 60 mV there; a normal read of a
link that has drifted near 1 kohm is covered by the row normal_read_mismatch at ss_cold.
