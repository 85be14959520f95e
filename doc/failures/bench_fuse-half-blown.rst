Bench fuse stalling half blown
==============================

Failure
-------

The first bench fuse model, driven with 33 mA through 100 ohm, reached only 0.45 of its
blown state and stayed there, so its resistance settled near 270 ohm.

Cause
-----

Its resistance rose smoothly with the state, so the current fell below the 10 mA that
drives the state before the state reached the blown point.

Fix
---

The resistance now switches around a state of 0.8, and past a state of 0.5 the model runs on
to fully blown whatever the current. A 33 mA pulse now blows it to 10 kohm about 20 ns after
the current starts.
