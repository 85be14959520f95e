Latch offset from asymmetric routing
====================================

Failure
-------

The first drawn sense_latch, extracted in the column, had a systematic input offset of
-2.98 mV at tt (latch_offset without mismatch samples) against 0.05 mV on the schematic.
With the margin read's unequal sources it was -2.20 mV against 0.73 mV. The two sides'
margin thresholds moved apart by about 6 %, so margin_threshold_shift and margin_kickback
failed, and one strobe cut of latch_late at ss_cold left DOUT between the rails.

Cause
-----

Each net had one Metal3 track per channel, and the nets of a mirror pair sat at different
distances from the device rows with different neighbours. The INP, INN, INN, INP input row
made the tracks of XA and INP reach across the whole centroid while those of XB and INN
stopped short. XA carried 11.72 fF of wiring against 10.77 fF on XB, and PVAL coupled
3.45 fF into YB against 0.25 fF into YA.

The StrongARM is far more sensitive to the strobe nets than to the totals. Attempt 2 below
put 0.36 fF more from SAE onto OA than onto OB and moved the offset by 3.2 mV, because SAE
and SAEB swing the full supply at the moment the latch starts to decide.

Fix
---

The routing is mirror-symmetric net by net. A net that stays in one half shares its row
with its mirror net. The two nets of a pair that crosses the centre line run on two tracks
of equal span, with an empty track between them and a supply track or a second track of
one net on their outer sides. Where such a pair meets its tracks at two heights, the
nearer net's Metal2 stub runs on to the farther track. SAE's two links between C0 and C2
are a mirrored pair at x = 12.0 and 24.0 um, away from the inner input devices, and the
stubs of MSEP, which has no mirror device, are copied on the left. SAE and SAEB no longer
run on adjacent tracks, and PVAL's link runs on the centre line instead of beside INN's
trunk. The cell is 44.75 um tall instead of 45.2 um.

The extracted A and B nodes now agree within 0.6 % (sum of every capacitor on the node,
from the column's extraction):

=======  ========  ========
Node     A, fF     B, fF
=======  ========  ========
XA, XB   11.94     11.95
OA, OB   16.43     16.41
YA, YB   16.26     16.34
NA, NB   1.52      1.52
R, S     13.34     13.29
Q, QB    19.82     19.70
=======  ========  ========

===================  ======  =============  ===========  ===========
Run                  vos_mv  vos_margin_mv  t_decide_ns  bad_samples
===================  ======  =============  ===========  ===========
extracted, tt        0.05    1.03           1.140        .
extracted, ss_cold   0.15    .              .            0
extracted, ff_cold   0.05    0.73           0.716        .
schematic, tt        0.05    0.73           0.838        .
===================  ======  =============  ===========  ===========

The first three columns come from latch_offset and bad_samples from latch_late, and a dot
is a figure not taken. With the margin read's sources the offset stays 0.30 mV above the
schematic's at tt and equals it at ff_cold. The ss_cold offset is latch_late's, read with a 3 ns strobe,
because latch_offset stops there with DOUT unsteady near the threshold, on the schematic
as well. Its 2 ns strobe is too short at ss_cold for a small input. DOUT still moved after
SAE fell at 3.5 mV on the drawn latch and at 1.3 mV with the margin read's sources on the
schematic, and the drawn latch before this fix did not decide within the strobe below 5 mV.

The drawn latch still decides 36 % later than the schematic at tt. SAEB falls 0.45 ns
after the strobe against 0.32 ns on the schematic, and the lag grows to 0.35 ns at DOUT,
so about a third of it is the wiring on SAE and SAEB (about 23 fF each) and the rest the
wiring of the later stages.

margin_read at tt puts the transient threshold at 3.286 kohm on both sides against a DC
crossing of 3.239 kohm (rth_shift_pct 1.44 on both), where the first drawn latch split the
two sides by about 6 %. At ss_cold it gives 5.15 % on the true side and 4.61 % on the
complement side, against 2.49 % on the schematic, so margin_threshold_shift (3 %) is still
missed there. The two sides agree within 0.6 %, so the common excess is not an offset
between them. At ff_cold both sides give 0.92 %.

Over the 40 mismatch samples of latch_offset at tt the offset sigma is 4.69 mV.

Attempts
--------

Every figure is from the extracted column at tt with no mismatch samples. The
capacitances are the A and B node totals in fF.

===  ==============================================  ===========  ===========  ===========  ======  ==========
No.  Layout                                          XA, XB       OA, OB       YA, YB       vos_mv  vos_margin
===  ==============================================  ===========  ===========  ===========  ======  ==========
0    first drawn latch                               11.72 10.77  15.83 15.52  17.71 18.38  -2.98   -2.20
1    mirrored spans, shared rows, SAEB beside OA     12.75 12.59  18.18 18.09  17.15 17.31  +0.73   +1.61
     and OB, SAE link at x = 2.4 um
2    SAE link moved to x = 17.0 um                   12.71 12.62  18.24 18.11  17.15 17.31  +3.96   +4.44
3    SAE links at 17.0 and 19.0 um, supply tracks    11.87 11.69  15.96 15.82  17.80 17.96  +0.54   +1.32
     beside OA and OB, empty track inside each
     crossing pair
4    nearer stub of a crossing pair runs on to the   11.94 11.99  16.18 16.16  17.89 18.00  -0.05   +1.03
     farther track
5    SAE links at 12.0 and 24.0 um, MSEP's stubs     11.94 11.95  16.38 16.36  18.33 18.39  -0.34   +0.73
     copied
6    SAE and SAEB apart, an empty track between      11.94 11.95  16.43 16.41  16.21 16.28  +0.05   +1.03
     Q and QB and between YA and YB
7    second PRE track beside QB in C2, PVAL link     11.94 11.95  16.43 16.41  16.26 16.34  +0.05   +1.03
     on the centre line
===  ==============================================  ===========  ===========  ===========  ======  ==========

Attempt 1 left XA with 0.12 fF from SAE against 0.01 fF on XB, where SAE's link at
x = 2.4 um ran under the TopMetal1 strap of CXA's top plate. In attempt 2 the single link
ran beside the drains of the inner input devices. Attempt 3 took SAEB off OA and OB, which
also cut about 2.3 fF from each, and latch_late at ss_cold then counted no bad sample.
Attempt 6 cut 3.5 fF from SAEB and 4.3 fF of coupling between SAE and SAEB, and t_decide_ns
fell from 1.18 to 1.14. Attempt 7, the one drawn, took 0.6 fF of PVAL off BLB, the largest
difference left between the two inputs inside the cell.
