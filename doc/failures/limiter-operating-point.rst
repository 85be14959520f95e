Limiter benches' operating points on the extracted column
=========================================================

Failure
-------

In the first whole run with the redrawn, extracted column, the limiter bench's operating
point failed at ff_cold and sf_cold ("Transient op failed, timestep too small", a singular
matrix at the link's inner node), and the loop bench's failed at ss_cold with FSOURCE at
3.0 V, where gmin and source stepping did not converge and the op left the program device
off (PS at 0 mV), so the unity-gain measure found nothing. Both benches had run at every
corner on the schematic.

Fix
---

The limiter bench fed each link through a 0 V ammeter in series with its feed resistor.
With the ammeters removed and each link metered by its feed resistor's own current, the
operating point converged at every corner. The loop bench sets its own rshunt of 1 Gohm
from every node to VSS, in place of the sign-off's 1 Tohm. Source stepping then completes
and gives the regulated point (PS at 106 mV, VPG at 2.05 V at ss_cold and 3.0 V); 1 Gohm is
about 3000 times the resistance of VPG, the loop's high-impedance node. The cause inside
the solver was not found.
