Wide-line space missed beside a partly wide line
================================================

Failure
-------

A Metal1 shape 1 um wide for 5 um and 0.2 um wide beyond, with one straight side 0.21 um
from a narrow line, gave no M1.e violation in scripts/layout_rules.py.

Cause
-----

The script took every space on the layer and kept those with an edge whose midpoint lay on
a wide line. The straight side is one edge, and its midpoint lay in the narrow part.

Fix
---

The script now measures each metal against its own wide part, as the PDK's deck does, so
that only the wide stretch of an edge is compared. The deck does this with shielding on,
and then never flags the space between two wide lines, because each wide line's own edge
shields it. The script turns shielding off and drops a space that has metal inside it.
The cases 19_m1_both_wide, 22_m1_partly_wide and 23_m1_shielded cover the three spaces.
