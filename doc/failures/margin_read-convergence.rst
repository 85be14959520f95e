Operating points of the margin read failing at the cold corners
===============================================================

Failure
-------

At ss_cold the DC sweep of margin_read stopped with ``dc simulation(s) aborted``, and at
ff_cold a decision transient stopped with ``Timestep too small`` while the latch
regenerated.

Cause
-----

The DC sweep failed to converge from the default starting point with both the sparse and
the KLU solver, with singular-matrix warnings on nodes that are held only through off
transistors. The transient failure came with the relaxed step control (reltol=2e-3,
trtol=10) that the array benches use.

Fix
---

The sign-off options add rshunt=1e12, a 1 Tohm shunt at every node, and margin_read's
decks tighten reltol to 1e-4 and trtol to 7. Both corners then ran through.
