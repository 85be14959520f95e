Control logic left unpowered by a node named vdd
================================================

Failure
-------

The first ctrl_decode run at tt reported 336 wrong output levels, and every measure of
timing found nothing. The operating point listed a node called ``{vdd}`` and left every
internal node of efuse_ctrl near 0 V, although the supply node itself sat at 1.2 V. The run
was ``signoff sim signoff/ditfusetrim.toml ctrl_decode --corner tt``.

Cause
-----

The instance of efuse_ctrl connects 108 nodes. On an X line with more than 100 nodes,
ngspice takes a node whose name matches a ``.param`` (here ``vdd``, which the sign-off
header defines) for that parameter and creates a floating node ``{vdd}`` in its place. A
plain deck of resistors reproduces it. A subcircuit instance with 101 nodes fed from a node
``vdd`` is unpowered, while one with 100 nodes, or with the node renamed, is not. The length
of the line does not matter. The substitution also happens inside a subcircuit whose own
port is called ``VDD``.

Fix
---

The supplies are the first two ports of efuse_ctrl (``VDD VSS A_0 ...``), so that no node
named like a parameter stands past the hundredth place of the X line, and the array and the
benches connect the supply node ``vdd`` there. The ctrl_decode bench then reports
``errors = 0``, and the array's normal read at tt returns the expected word.
