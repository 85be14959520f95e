Latch offset set by the cross-coupled PMOS
==========================================

Failure
-------

The first sizing (input pair 4 by 0.4 um, tail 4 um, cross-coupled PMOS 2 by 0.13 um, no
added capacitance) gave an offset sigma of 10.8 mV over 24 mismatch samples at tt, against
the 5 mV design target.

Cause
-----

The bit lines sit near VSS, so the input pair is deep in triode by the time the internal
nodes have risen far enough for the cross-coupled PMOS to conduct. A 10 mV source in series
with one gate showed that the threshold of a cross-coupled PMOS reaches the input at a factor
of 0.8 to 1.1, and that factor grows with the device's width, so a larger device did not
help. The kit's 2 nm length mismatch adds roughly as much again as the threshold mismatch on
an input pair of 0.3 to 0.4 um length. A weaker tail lowered the sigma to about 6 mV but made
the decision at ss_hot slower than 1.5 ns.

Fix
---

A 40 fF MIM capacitor on each internal node (XA, XB) holds the split that the input pair
builds before it leaves saturation, which brings the factor of the cross-coupled PMOS down to
about 0.6. The input pair is now 12 by 0.3 um. The sigma over the 40 sign-off samples at tt,
on the schematic, was 4.68 mV with the first kick neutralisers (PMOS of 3.2 um) and is
5.20 mV with the MIM neutralisers of 2.6 um. The decision for a 10 mV overdrive took 1.25 ns
at ss_hot and 1.28 ns at ss_cold with the first neutralisers; that bench was not run again.
The cross-coupled PMOS and the input pair's length mismatch remain the largest terms.
