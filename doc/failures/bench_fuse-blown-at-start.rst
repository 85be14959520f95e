Bench fuses blown in the operating point
========================================

Failure
-------

In a sign-off run on the schematic, patterns at ss_cold counted 40 to 56 errors for each of
the four patterns: every margin read of the blank screen returned DIN, as if the link were
blown. At tt and the other corners the same bench counted none.

Cause
-----

Before the first read the complement link's node FC sat at 0.165 V with FSOURCE at 0 V,
so the bench fuse in series with that link was at 10 kohm. The fuse's state node has two
stable operating points, 0 (intact) and 1.05 (blown), and at ss_cold the operating point
settled on the blown one for some fuses.

Fix
---

The fuse's state source is multiplied by u(time - 1p), so it is off in the operating point
and the state starts at 0 in every bench. The first 20 ns of the same deck then kept the
fail value on DOUT[0] as it should.
