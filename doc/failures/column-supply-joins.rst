Column supply joins shorted, then open
======================================

Failure
-------

The first column with the drawn sense_latch had VDD shorted to VSS, and extraction
refused it. Once that was mended, LVS found every PMOS of sense_latch on a net of its own,
apart from the VDD port.

Cause
-----

The VSS strap ran on Metal3 along the column's edge and touched the ends of sense_latch's
Metal3 rails, VDD among them. The next strap joined the rails with via areas of 0.19 um,
the size of one cut, and Magic writes no cut into a via area under 0.2 um, so the VDD strap
reached sense_latch's rail through no via at all. DRC passed both times.

Fix
---

The supply straps run on Metal4, which sense_latch does not use at those places, and land
on its rails with Via3 only. Every via area in the column script is at least 0.21 um on
each side. A trace of the metal in the column's GDS then found sense_latch's VSS rail
joined to fuse_pair's TopMetal1 strap. LVS can't show that join, because every VSS piece
also meets the substrate.
