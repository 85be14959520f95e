Preset pulse lost in the normal read
====================================

Failure
-------

The ctrl_decode bench at tt reported ``errors = 8``: PRE stayed low on all eight columns in
the normal read, while both margin reads pulsed column 5 correctly. The run was
``signoff sim signoff/ditfusetrim.toml ctrl_decode --corner tt``, with the output
``missing pulse: pre_0 in the normal read`` through ``pre_7``.

Cause
-----

PRE is the NOR of the column's read enable (active low) and RWL delayed by the delay cells,
so its width is the chain delay less the delay from RWL to the read enable. The global net
``normal`` was left to synthesis, which mapped it onto a minimum nor2 driving about 26 gate
inputs across the columns. Its rising edge was slower than the three delay cells, so the
read enable arrived after the delayed RWL and the pulse vanished. The margin path, on a
lighter net, still gave 0.77 ns.

Fix
---

The global decode nets (``normal``, the margin and program terms and each column select)
are buffered with explicitly placed buf_2 and buf_4 cells, and a fourth delay cell is
added. The same bench then gives ``errors = 0`` and the widths below.

======== ================
Corner   pre_width_ns
======== ================
tt       1.08 to 1.11
ss_hot   1.59 to 1.64
ff_cold  0.75 to 0.76
======== ================
