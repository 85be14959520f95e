Planted load short not seen on the merged netlist
=================================================

Failure
-------

Once the array's configuration simulated the merged-finger extraction
(build/merged/column.spice), the planted fault tests/faults/bl_load_weak_leg_short.patch was
no longer caught: its build step, `make layout`, redrew the column but left the merged
netlist of the unpatched layout in place, so margin_threshold_dc saw no change.

Fix
---

The fault's build step is `make layout extract`, which extracts the patched column again
and merges its fingers.
