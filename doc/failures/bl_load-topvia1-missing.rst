MIM top plates open in the layout
=================================

Failure
-------

After the bit-line and equaliser MIMs were added to bl_load, LVS reported the top plates
of every unit as nets of their own, apart from BL, BLB, ET and EC. DRC passed.

Cause
-----

Each top plate was joined to its net through a TopMetal1 tab, a 0.42 um via5 and a
0.62 um Metal5 island. Magic cuts TopVia1 from a via5 area on a 0.42 um grid with a
0.1 um border, so an area smaller than 0.62 um square holds no cut and nothing is written.

Fix
---

The via5 area is drawn as the full 0.62 um island, which gives one 0.42 um TopVia1 with
0.1 um of Metal5 around it. TopMetal1 reaches 0.42 um past the cut on every side.
