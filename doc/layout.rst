Column layout
=============

The drawn block is one column of the array: fuse_pair, bl_load and sense_latch, each
36.0 um wide, stacked without gaps with their origins at x = 0. Each leaf is drawn by its
own Magic Tcl script in layout/ with the PDK's device generators, and layout/column.tcl
places the three leaves, joins them and labels the column's ports. `make layout` runs the
scripts in build/layout with the PDK's magicrc and writes CELL.mag and CELL.gds there, and
then the program path's resistances (see Program path resistance).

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
fuse_pair     33.5 um     y = 102.15  read devices, substrate tie, program row, links,
                                      FT and FC straps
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
          TopMetal1    Via3 onto sense_latch's lower rail and bl_load's lower rail and
                       a via stack onto fuse_pair's substrate tie, which is joined to
                       fuse_pair's TopMetal1 strap inside fuse_pair
VDD       Metal1 to    Metal4 straps at x = 5.5 to 6.5 um and its mirror image, with
          Metal4       Via3 onto sense_latch's upper rail and a via stack onto
                       bl_load's rail
PS        Metal1 to    inside fuse_pair only: the program row's source strips, its
          TopMetal1    Metal5 bands and the TopMetal1 strap under the row
========  ===========  ==============================================================

Each leaf's seam wiring (bit lines, supply straps) is drawn across the seam by the column
script, so that it does not depend on a leaf's line ending exactly at its edge. The VSS
straps keep 0.11 um from the column's edges, so that two columns placed side by side keep
the Metal4 spacing, and every TopMetal1 shape keeps 0.82 um from the column's edges. LVS can't show the
VSS joins, because every VSS piece also meets the substrate, so the rule script checks
them through metal alone.

The column's ports are labelled in its top cell, on the metal of the leaf that holds them.

====================================  ==========  =========================================
Ports                                 Layer       Leaf
====================================  ==========  =========================================
FT, FC, PS, VSS                       TopMetal1   fuse_pair
PD, PDB                               Metal2      fuse_pair
RWLT, RWLC, BL, BLB                   Metal3      fuse_pair
SBT, SBC, WBT, WBC, PCH, REFT, REFC   Metal3      bl_load
NREF                                  Metal5      bl_load
VDD                                   Metal1      bl_load
SAE, PRE, PVAL, DOUT                  Metal3      sense_latch
====================================  ==========  =========================================

Fuse pair
---------

Both program devices (MPT and MPC, sg13_hv_nmos, 14 fingers of 10 um each) are drawn as one
generator row of 28 fingers across the cell, which keeps one ThickGateOx area over both
and shares the middle source strip. Two contact columns on every strip set the strip pitch
to 1.17 um, so the row is 33.4 um wide. The outer strips and every second strip are PS, and
the strips between them are NT on the left and NC on the right. The gates of each side are
joined over their top contacts by a Metal2 bar, which is the PD or PDB port.

Every strip carries Metal1 (0.95 um wide) to Metal4 (0.93 um wide) along its length with
two cut columns on each of Via1 to Via3. Metal5 and TopMetal1 take the current off the row
in bands across it, so that no strip carries its current far along itself. The bands are
listed from the bottom of the row's Activ (u = 0) to its top (u = 10 um).

==========  ==============  ===========================  ===================================
Band        Metal5, u (um)  TopMetal1, u (um)            TopMetal1 joins
==========  ==============  ===========================  ===================================
PS          -3.3 to 1.02    -3.7 to -0.7, the PS strap   the PS strap of both sides
drain       1.26 to 4.64    0.94 to 3.94, a tooth        a spine at the cell's edge, 3 um
PS          4.88 to 8.26    5.58 to 8.58, a tooth        a spine on the centre line, 3 um
drain       8.5 to 12.0     10.22 up to the link         the lower link head
==========  ==============  ===========================  ===================================

Each strip's Metal4 takes Via4 only under a band of its own net, so a drain strip's current
leaves at the two drain bands and a source strip's at the two PS bands. The inner bands end
0.32 um inside their TopMetal1 teeth, which shortens the run of the other net's strips
between their bands to about 2.0 um.

Each link is an rsil body of 0.5 by 2.0 um between two heads. A head is a poly plate of
11.0 by 2.96 um with 210 contacts, and the stack above it (Metal1 to Metal5 plates of the
same size, 138 cuts on each of Via1 to Via4 and 39 TopVia1) meets the program path's
TopMetal1 directly over the head. No metal lies over the body, and the TopMetal1 above the
two heads ends at its edges, 2.0 um apart.

The read devices, the RWL lines and the bit-line ports keep their places at the bottom of
the cell. NT reaches the read device's source on the Metal4 of the drain strip above it,
which runs down past the PS band, and a tie strip at y = 8.6 to 9.4 um, between the read
devices and the row, ties the substrate. The TopMetal1 VSS strap lies over the read
devices and is joined to the tie by a stack at x = 12.6 to 15.4 um and its mirror image.

Matching
--------

The two halves of every leaf are mirror images, so each true device has its complement at
the same height and distance from the centre line, with the same orientation of current
flow. Beyond the mirror, the following is drawn.

* fuse_pair: both links are rsil bodies 0.5 by 2.0 um in the same orientation, 9.0 um from
  the centre line and 5.2 um above the program row's Activ. The program devices are the two halves
  of one row, mirror images about its shared middle strip, and each read device has two
  fingers of 5 um.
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

The schematic of the column carries no estimated wire loads, and the extracted column
carries the wiring. Summed over every capacitor that Magic extracts on the net
(capacitance only, `signoff extract signoff/column.toml column`), BL carries 47.5 fF and
BLB 47.8 fF. The program row's strips and bands give NT and NC 153 fF each, most of it to
PS, against 18.5 fF with the earlier 80 um program devices.

Program path
------------

The program current enters at FT (or FC), flows through the link and the program device,
and leaves at PS, which the macro returns to VSS through the program current limiter's
sense resistor. The limiter holds the link current between 25 and 40 mA for pulses of
200 us, which are long against the thermal time of the metal, so every element of the path
but the link is held to the DC figures at 40 mA.

The PDK's figures are the maximum DC currents of the SG13G2 Process Specification (Rev. 1.2,
section 2.15, Maximum Current Densities), given for 11 years at 105 C.

==================  ==============================================================
Layer               Maximum DC current
==================  ==============================================================
Metal1              0.36 mA up to 0.36 um wide, 1 mA/um above
Metal2 to Metal5    0.6 mA up to 0.3 um wide, 2 mA/um above
TopMetal1           15 mA/um
Cont                0.3 mA per contact
Via1 to Via4        0.4 mA per cut
TopVia1             1.4 mA per cut
==================  ==============================================================

The table gives the true side's path as the rule script measures it in
build/layout/column.gds of this revision (the complement side is its mirror image and
measures the same).
An element of cuts is taken to share its current evenly over its cuts. The 40 mA of a side
is shared evenly over its 14 gates, so an inner strip carries 5.71 mA and the outer and
middle source strips 2.86 mA. A strap is taken to carry the whole 40 mA through its
narrowest width.

=============================  =================================  ==========  ==========
Element                        Drawn                              DC figure   40 mA is
=============================  =================================  ==========  ==========
FT strap, TopMetal1            3.2 um wide                        48 mA       0.83 times
TopVia1 onto the upper head    39 cuts                            54.6 mA     0.73 times
Via4, Via3, Via2 (each)        138 cuts                           55.2 mA     0.72 times
upper head, contacts, Via1     210 contacts, 138 Via1             55.2 mA     (open)
link body, rsil                0.5 um wide                        (opens)
lower head, contacts, Via1     210 contacts, 138 Via1             55.2 mA     (open)
Via2, Via3, Via4 (each)        138 cuts                           55.2 mA     0.72 times
TopVia1 of the lower head      39 cuts                            54.6 mA     0.73 times
NT, TopMetal1                  3.0 um at its narrowest (teeth     45 mA       0.89 times
                               and spine)
drain TopVia1 over the row     66 cuts                            92.4 mA     0.43 times
drain Metal5 bands             3.38 um across beyond the          6.76 mA     0.63 times
                               TopVia1 rows, 4.29 mA
drain Via4 of a strip          32 cuts, 5.71 mA                   12.8 mA     0.45 times
drain strip runs, Metal4       0.93 um wide, 1.37 mA along        1.86 mA     0.74 times
drain Via1 to Via3 of a strip  46 cuts each, 5.71 mA              18.4 mA     0.31 times
drain contacts of a strip      58, 5.71 mA                        17.4 mA     0.33 times
source contacts of a strip     58, 5.71 mA                        17.4 mA     0.33 times
source Via1 to Via3 of a       46 cuts each, 5.71 mA              18.4 mA     0.31 times
strip
source strip runs, Metal4      0.93 um wide, 1.37 mA along        1.86 mA     0.74 times
source Via4 of a strip         36 cuts, 5.71 mA                   14.4 mA     0.40 times
PS Metal5 bands                3.38 um across beyond the          6.76 mA     0.56 times
                               TopVia1 rows, 3.81 mA
PS TopVia1 over the row        85 cuts                            119 mA      0.34 times
PS, TopMetal1                  3.0 um at its narrowest (tooth     45 mA       0.89 times
                               and spine)
=============================  =================================  ==========  ==========

Every element but the link meets its DC figure at 40 mA, the PS and NT straps with the
least room. The link heads are the open element. Their cuts share 40 mA within their DC
figures only on the assumption of an even share, and the current enters each head from a
body 0.5 um wide, so the cuts nearest the body carry more than the average by an amount
that no check here measures. The PDK gives no figure for a one-time pulse or for the
current that opens a contact or a via, so no check here shows that the heads survive the
program pulse. The rule script prints their ratio without a limit.

Along a strip, each metal is taken to take its current evenly over the span of the cuts
below it and to hand each part of it up at its nearest cut above. The run along Metal4
between a strip's bands is the longest. Metal1 to Metal3 hand their current up every
0.41 um and carry at most 0.23 of their figures (Metal1, at the strips' ends).

Program path resistance
-----------------------

scripts/program_path.py traces the same path in the column's GDS and writes its
resistances, as the larger of the two sides, to build/layout/program_path.sp, for the
program bench::

    python3 scripts/program_path.py build/layout/column.gds column build/layout/program_path.sp

It takes the typical sheet and cut resistances of the PDK's Magic extraction rules
(libs.tech/magic/ihp-sg13g2-extract.tech, which gives the targets of the SG13G2 Process
Specification, sections 2.13 and 2.14). Each cut level counts its cuts in parallel, and
a strap counts its narrowest width over the distance between the centres of the cuts or
the label at its ends. A strip's finger runs count the resistance that dissipates what
their current profile does, and the strips count in proportion to the square of their
share of the current.

=================  =======================================  ===============
Parameter          Path                                     Drawn column
=================  =======================================  ===============
r_path_top         FT port to the upper link head           0.389 ohm
r_path_drain       lower link head to the program drains    0.633 ohm
r_path_source      program sources to the PS port           0.234 ohm
=================  =======================================  ===============

Checks
------

signoff/column.toml judges the drawn column alone, at tt, ss_hot and ff_cold. It runs the
PDK's KLayout DRC deck, LVS against build/xschem/column.spice (which also holds the leaf
subcircuits), extraction, the project's own rule script as a command bench, and the DC
margin-read threshold of the extracted column (benches/column_dc.py). That bench holds
the column's controls at their margin-read levels, feeds NREF from the schematic reference
leg, and sweeps the tested link's resistance until BL and BLB cross, once for each side::

    make layout
    signoff run signoff/column.toml -j 2

==========================  ==============================  =================================
Check                       Limit                           Result
==========================  ==============================  =================================
DRC, PDK deck               no error                        no error
LVS                         match                           match
area                                                        4,874 um2
layout_rules, LU.b          lub_violations = 0              0 (worst distance 13.7 um)
layout_rules, wide lines    wide_space_violations = 0       0 (nearest space 0.22 um)
layout_rules, program path  each path_ratio_* at most 1,    0.89 at worst (NT and PS straps)
                            the heads' excepted
layout_rules, joins         metal_open_nets = 0             0
DC margin-read threshold    2.0 to 5.0 kohm                 3.24 (tt), 3.58 (ss_hot),
                                                            2.91 (ff_cold) kohm on both sides
==========================  ==============================  =================================

The results come from one run of `signoff run signoff/column.toml -j 2` on this revision's
drawn column: DRC, LVS and the rule script on its GDS, the threshold on its extraction.

The planted fault tests/faults/fuse_pair_no_tie.patch leaves out fuse_pair's tie strip,
which puts the program row 30.4 um from the nearest tie, and latch_up_ties must fail.

scripts/layout_rules.py measures two rules of the PDK on a GDS cell, flattened, and on
request the program path and the metal joins of named nets::

    python3 scripts/layout_rules.py build/layout/column.gds column [NETLIST] \
        [--program-path] [--joins VSS,PS,FT,FC]

It fails when the GDS, the cell, the Activ layer or every metal is missing, and, given a
netlist, when the netlist has no subcircuit of the cell's name. It prints one line for
each violation, one line for each side's path element and each open net, and then these
figures.

=========================  ================================================================
Figure                     Meaning
=========================  ================================================================
lub_violations             N+ Activ areas outside an n-well with a part farther than 20 um
                           from every substrate tie (LU.b)
lub_worst_um               the largest distance from any part of such an area to its
                           nearest tie
wide_space_violations      spaces beside a wide line under the rule of its metal
wide_space_worst_um        the smallest space beside a wide line, up to 10 um
path_ratio_ELEMENT         the current of a program path element at 40 mA over its DC
                           figure, the worse of the FT and FC sides (--program-path)
metal_open_nets            named nets in more than one piece through metals and cuts
                           alone (--joins)
=========================  ================================================================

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

The program path is traced from the labels FT, FC and PS. A link is a RES marker between
two GatPoly heads, one of them on the strap's net. The other head's net is the side's
drain, and the side's gates are those with the drain on one side and PS on the other.
A metal over a strip is a finger while it covers no other strip of the row and lies below
its net's top metal, and the metal above the top finger is a band. The script fails when a
label, a link or a program device is missing, or when a finger has no cut above it.

================  ==============================================================
Element           Measured
================  ==============================================================
ft_strap          the narrowest width of FT's and FC's top metal
ft_vias           each cut level over the upper head above Via1, the worst
heads             contacts on each head and Via1 over it, the worst (no limit)
nt_vias           each cut level over the lower head above Via1, the worst
nt_strap          the narrowest width of the drain's top metal
drain_bands       the current of a band's entry cuts beyond the box of its exit
                  cuts, against the band's width across that edge
drain_vias        each cut level of each drain strip at its share, and the cuts
                  into the drain's top metal over the row at 40 mA
drain_contacts    the contacts of each drain strip at its share
drain_fingers     the largest current along each finger metal of a drain strip,
                  against the figure of its width there
source_*          the same for the PS strips
ps_strap          the narrowest width of PS's top metal
================  ==============================================================

The join check builds each named net through diffusion, poly (resistor bodies aside) and
the substrate, which joins every tie, and counts that net's pieces through metals and cuts
alone. It fails when a name has no label on a metal.

The tests in tests/test_layout_rules.py build small layouts from the text cases in
tests/cases/layout_rules/ and run the script on them, and tests/test_program_path.py checks
the resistance arithmetic on the same cases::

    python3 -m pytest tests/test_layout_rules.py tests/test_program_path.py -q
