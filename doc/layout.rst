Column layout
=============

The drawn block is one column of the array: fuse_pair, bl_load and sense_latch, each
36.0 um wide, stacked without gaps with their origins at x = 0. Each leaf is drawn by its
own Magic Tcl script in layout/ with the PDK's device generators, and layout/column.tcl
places the three leaves, joins them and labels the column's ports. `make layout` runs the
scripts in build/layout with the PDK's magicrc and writes CELL.mag and CELL.gds there.

Floorplan
---------

The column script reads each leaf's height from its bounding box and places the leaves
bottom up in this order.

============  ==========  ==========  ====================================================
Leaf          Height      Placed at   Contents, from the bottom edge up
============  ==========  ==========  ====================================================
sense_latch   44.75 um    y = 0       StrongARM latch, output latch, DOUT buffer
bl_load       57.4 um     y = 44.75   MIM columns, rhigh loads, load switches, reference
                                      select
fuse_pair     33.5 um     y = 102.15  read devices, program devices, links, FT and FC
                                      straps
============  ==========  ==========  ====================================================

The column is 36.0 um by 135.65 um.

The true side (BL, FT, PD, RWLT, the T loads) is drawn in the left half and the complement
side in the right half, as the mirror image about x = 18.0 um.

========  ===========  ==============================================================
Net       Layers       Path
========  ===========  ==============================================================
BL, BLB   Metal3,      fuse_pair's read drains on Metal3 at x = 9.0 and 27.0 um, down
          Metal4       into bl_load, whose Metal4 trunks at x = 4.0 and 32.0 um reach
                       sense_latch's INP and INN
VSS       Metal1 to    Metal4 straps at x = 0.11 to 0.38 um and its mirror image, with
          Metal4       Via3 onto sense_latch's lower rail and bl_load's lower rail and
                       a via stack onto fuse_pair's substrate tie, which is joined to
                       fuse_pair's TopMetal1 strap inside fuse_pair
VDD       Metal1 to    Metal4 straps at x = 5.5 to 6.5 um and its mirror image, with
          Metal4       Via3 onto sense_latch's upper rail and a via stack onto
                       bl_load's rail
========  ===========  ==============================================================

Each leaf's seam wiring (bit lines, supply straps) is drawn across the seam by the column
script, so that it does not depend on a leaf's line ending exactly at its edge. The VSS
straps keep 0.11 um from the column's edges, so that two columns placed side by side keep
the Metal4 spacing. Note that LVS can't show the VSS joins, because every VSS piece also
meets the substrate.

The column's ports are labelled in its top cell, on the metal of the leaf that holds them.

====================================  ==========  =========================================
Ports                                 Layer       Leaf
====================================  ==========  =========================================
FT, FC, VSS                           TopMetal1   fuse_pair
PD, PDB                               Metal4      fuse_pair
RWLT, RWLC, BL, BLB                   Metal3      fuse_pair
SBT, SBC, WBT, WBC, PCH, REFT, REFC   Metal3      bl_load
NREF                                  Metal5      bl_load
VDD                                   Metal1      bl_load
SAE, PRE, PVAL, DOUT                  Metal3      sense_latch
====================================  ==========  =========================================

Matching
--------

The two halves of every leaf are mirror images, so each true device has its complement at
the same height and distance from the centre line, with the same orientation of current
flow. Beyond the mirror, the following is drawn.

* fuse_pair: both links are rsil bodies 0.5 by 2.0 um in the same orientation, at equal
  distance from their program devices. Each program device has eight fingers of 10 um and
  each read device two fingers of 5 um.
* bl_load: the ten rhigh units lie in one row in the order D, WC3, WT1, WC2, ST, SC, WT2,
  WT3, WC1, D. The weak units of each side share their centroid with the other side's
  strong unit, so that a gradient along the row cancels in both margin reads, and a dummy
  closes each end. The eight load switches share one row under the same rule (ST, SC, SC,
  WT, WC, ST, SC, ST). The bit-line MIM units of each side form one column of four above
  its equaliser unit, and the three reference-select units of each side sit side by side
  under fuse_pair's read devices.
* sense_latch: the input pair is common-centroid in one row (INP, INN, INN, INP) between a
  dummy at each end, with the tail halves outside the dummies. Every other device of the
  true side has its complement in the mirror position, and so does its wiring. A net that
  stays in one half shares its Metal3 row with its mirror net. The two nets of a pair that
  crosses the centre line (INP and INN, XA and XB, OA and OB, YA and YB) run on
  two tracks of equal span, with an empty track between them and a supply track or a second
  track of one net on their outer sides.

Wiring capacitance
------------------

The schematic of the column carried an estimated 20 fF from each bit line to VSS. It was
removed once the layout matched, and the extracted column now carries the wiring. Summed
over every capacitor that Magic extracts on the net (capacitance only), BL carries 47.5 fF
and BLB 47.7 fF.

Program path
------------

The program current enters at FT (or FC), flows through the link and the program device,
and leaves at the VSS strap. The path is sized for 110 mA, the peak through an intact link
alone at ff_cold with FSOURCE at 3.6 V.

The PDK's current figures for metals, contacts and vias are the maximum DC current
densities of the SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum Current
Densities), given for 11 years at 105 C: 1 mA/um on Metal1 wider than 0.36 um (0.36 mA below), 2 mA/um on Metal2 to Metal5,
15 mA/um on TopMetal1, 0.3 mA per contact, 0.4 mA per Via1 to Via4 and 1.4 mA per TopVia1.
Its rsil section says that the resistor's current is limited by its contacts. The PDK
gives no figure for a short pulse or for the current that opens a contact or a via.

The table gives the true side's path as drawn (the complement side is its mirror image)
and the DC current that the PDK's figures allow for it.

=============================  ======================  ===========  ==============
Element                        Drawn                   DC figure    110 mA is
=============================  ======================  ===========  ==============
FT strap, TopMetal1            9.0 um wide             135 mA       0.8 times
TopVia1 onto the upper head    16 cuts                 22 mA        4.9 times
Via4, Via3, Via2 (each)        64 cuts                 26 mA        4.3 times
Metal2 to Metal5 plates        4.0 um wide             8 mA         14 times
Via1 onto the upper head       6 cuts                  2.4 mA       46 times
contacts of each head          8                       2.4 mA       46 times
link body, rsil                0.5 um wide             (opens)
Via1, Via2 of the lower head   6 cuts each             2.4 mA       46 times
NT strip, Metal3               2.0 um wide             4 mA         28 times
NT plates, Metal2 and Metal3   6.84 um wide            14 mA        8 times
drain Via2 and Via1            112 and 40 cuts         45, 16 mA    2.5, 6.9 times
drain contacts                 116                     35 mA        3.2 times
drain fingers, Metal1          4 of 0.3 um             1.4 mA       76 times
source contacts                145                     44 mA        2.5 times
source Via1 and Via2           50 and 112 cuts         20, 45 mA    5.5, 2.5 times
VSS Via3 and Via4 (each)       300 cuts                120 mA       0.9 times
VSS TopVia1                    98 cuts                 137 mA       0.8 times
VSS strap, TopMetal1           8.5 um wide             128 mA       0.9 times
=============================  ======================  ===========  ==============

Only the TopMetal1 straps and the upper vias of the VSS return meet the DC figures at
110 mA. The link heads, the NT strip and the program devices' fingers carry up to 76 times
their DC figure. The program current flows for the program pulses only, which are about
100 ns long and few in a product's life, so the DC figures do not bind it, but the PDK
gives nothing else to check the path against. That the heads and fingers survive the
pulse is therefore not shown by any check here.

Checks
------

signoff/column.toml judges the drawn column alone, at tt, ss_hot and ff_cold. It runs the
PDK's KLayout DRC deck, LVS against build/xschem/column.spice (which also holds the leaf
subcircuits), extraction, the project's own rule script as a command bench, and the DC
margin-read threshold of the extracted column (benches/column_dc.py). That bench holds
the column's controls at their margin-read levels, feeds NREF from the schematic reference
leg, and sweeps the tested link's resistance until BL and BLB cross, once for each side::

    make layout
    signoff run signoff/column.toml

==========================  ==============================  =================================
Check                       Limit                           Result
==========================  ==============================  =================================
DRC, PDK deck               no error                        no error
LVS                         match                           match
area                                                        4,874 um2
layout_rules, LU.b          lub_violations = 0              0 (worst distance 11.1 um)
layout_rules, wide lines    wide_space_violations = 0       0 (nearest space 0.47 um)
DC margin-read threshold    2.0 to 5.0 kohm                 3.24 (tt), 3.58 (ss_hot),
                                                            2.91 (ff_cold) kohm on both sides
==========================  ==============================  =================================

scripts/layout_rules.py measures two rules of the PDK on a GDS cell, flattened::

    python3 scripts/layout_rules.py build/layout/column.gds column [NETLIST]

It fails when the GDS, the cell, the Activ layer or every metal is missing, and, given a
netlist, when the netlist has no subcircuit of the cell's name. It prints one line for
each violation and then these figures.

=======================  ================================================================
Figure                   Meaning
=======================  ================================================================
lub_violations           N+ Activ areas outside an n-well with a part farther than 20 um
                         from every substrate tie (LU.b)
lub_worst_um             the largest distance from any part of such an area to its
                         nearest tie
wide_space_violations    spaces beside a wide line under the rule of its metal
wide_space_worst_um      the smallest space beside a wide line, up to 10 um
=======================  ================================================================

A substrate tie is p+ Activ (Activ under pSD) outside every n-well, and an N+ area is Activ
under neither pSD nor nSD.block outside every n-well. The wide-line rules are these.

==========  ===================  ===========  ===================  ==========
Rule        Metal                Line wider   Parallel run above   Space
==========  ===================  ===========  ===================  ==========
M1.e        Metal1               0.3 um       1 um                 0.22 um
M1.f        Metal1               10 um        10 um                0.6 um
Mn.e        Metal2 to Metal5     0.39 um      1 um                 0.24 um
Mn.f        Metal2 to Metal5     10 um        10 um                0.6 um
TM2.bR      TopMetal2            5 um         50 um                5 um
==========  ===================  ===========  ===================  ==========

The script is stricter than the PDK's deck in three ways, which its comments give. The
deck flags an N+ shape only when no part of it lies within 20 um of a tie, and it grows
the ties in octagonal steps, so a long N+ strip or an area off a tie's corner can pass
there and fail here. The deck measures each metal against its wide part with shielding
on, so that a wide line's own edge hides the space between two wide lines, which it never
flags. Here shielding is off, a space with metal inside it is dropped instead, and a space
between two wide lines is flagged as the rule is written. The deck also leaves TopMetal2
under an inductor marker out of TM2.bR, which the column does not have.

The tests in tests/test_layout_rules.py build small layouts from the text cases in
tests/cases/layout_rules/ and run the script on them::

    python3 -m pytest tests/test_layout_rules.py -q
