Planted load short on the merged netlist
========================================

Failure
-------

Once the array's configuration simulated the merged-finger extraction
(build/merged/column.spice), the planted fault tests/faults/bl_load_weak_leg_short.patch was
no longer caught there. Its build step, `make layout`, redrew the column but left the merged
netlist of the unpatched layout in place, so margin_threshold_dc saw no change. With `make
layout extract` as its build step, the build itself failed, because the patched column no
longer matches its schematic and `signoff extract` writes no netlist for it, and a failed
build is no catch.

Fix
---

The fault runs in the column's own configuration, signoff/column.toml, which simulates its
own extraction of the drawn column. There the patched column's DC margin threshold falls
below 2.0 kohm and the row margin_threshold_dc fails, as it did in the array's
configuration before the merge (`signoff run signoff/column.toml --only faults`, both of its
faults caught).
