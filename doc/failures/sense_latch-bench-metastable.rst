Offset bench failing near the threshold at slow corners
=======================================================

Failure
-------

The first latch_offset bench at ss_hot and ss_cold stopped with DOUT at mid-rail 1.9 ns after
SAE rose, and in a second version with DOUT changing between that sample and the fall of SAE.

Cause
-----

Within 0.1 mV of the threshold the latch takes longer than the strobe to resolve, as a
regenerative latch must. The bench read that as a fault.

Fix
---

The bench takes the decision from DOUT about 0.5 ns after SAE falls and requires the same rail
again 0.8 ns later. A preset that did not take, a mid-rail DOUT after SAE fell and a DOUT
that changes after SAE fell still stop the run.
