Column netlist without its leaf cells
=====================================

Failure
-------

The first netlist of column.sch reported fuse_pair and bl_load as missing, and xschem
exited with status 10.

Cause
-----

The machine sets PDK to another kit. The kit's xschemrc sources the DRC and menu files of
the kit that PDK names, which stopped the project's xschemrc before it added the xschem
folder to the library path.

Fix
---

The Makefile exports PDK=ihp-sg13g2 for every xschem call. The project's xschemrc is now
read to the end, and column.spice holds all three leaf instances.
