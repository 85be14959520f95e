Limiter's pull-down saturated
=============================

Failure
-------

The first limiter drove an lv NMOS pull-down on VPG from a five-transistor amplifier whose
PMOS pair sat near VSS (the sense drop is about 0.12 V). The amplifier's output could not
rise above about 0.55 V, where the pull-down barely conducts, so at tt the loop stayed at
that rail and the link carried 35.2 mA against the 31.3 mA that the reference asked for.
This was a bench of the limiter, one shifter pair and a fuse pair on the schematic.

Fix
---

The amplifier became a transconductor whose two halves are mirrored into VPG, the sense
side 14 times up to FSOURCE through hv cascodes and PMOS mirrors, the reference side 14 times
down. VPG is its only high-impedance node, and no stage has to swing near a rail.
