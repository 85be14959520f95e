Load resistors missing from the layout netlist
==============================================

Failure
-------

LVS of bl_load found no rhigh in the layout against four in the schematic (after merging
series units), and 20 nets against 18. The kit's KLayout DRC raised nothing on the
resistors.

Cause
-----

Magic writes an rhigh from the kit's generator with GatPoly (5/0) at the two heads only.
The body leaves as PolyRes (128/0) with SalBlock and pSD, and without EXTBlock (111/0) or
nSD (7/0). The GDS fix-up grew EXTBlock from GatPoly by 0.18 um, so EXTBlock covered the
heads alone. When the GDS is read back for extraction, an rhigh is recognised only where
PolyRes, EXTBlock, SalBlock, pSD and nSD overlap, so each unit came out as short
resistors at its heads with both ends on one net, and the body was lost.

Fix
---

bl_load sets the property MASKHINTS_EXTBLOCK on its rhigh generator cell, a rectangle
0.18 um outside the resistor's poly (2.36 by 17.72 um for w = 2 um, l = 16.5 um). Magic
then writes EXTBlock over the whole resistor, the fix-up leaves a cell that already has
EXTBlock alone and adds nSD as before, and LVS matches. The values must be given to the
property command as separate words: a single quoted list is used for the GDS that the
same Magic run writes but is saved to the .mag as an empty property, so a level that reads the cell
back (the column) would lose it. A fix-up that grows EXTBlock from GatPoly and PolyRes
together would cover every rhigh and rppd without the property.
