SR latch too slow to resolve a short set pulse
==============================================

Failure
-------

With R and S gated by SAE, a strobe cut within a few picoseconds of the latch's decision still
left DOUT between the rails 0.5 ns after SAE fell at ss_cold. In one read Q and QB sat at 0.52
and 0.55 V for more than 0.6 ns. In another, a full-height R pulse of 0.1 ns pulled Q to 0.25 V
and Q then returned to VDD.

Cause
-----

At ss_cold and 1.08 V both devices of a CMOS latch are in weak inversion at its trip point
(about 1 uA per um of width at 0.54 V), so a partial set resolves with a time constant of 0.15
to 0.25 ns. A NOR latch also flips only once the other side has risen through its stack of three
PMOS, and that rise was slow, so a short pulse on one input was undone when it ended. The
output inverter on QB (4 by 2 um) moved with every dip of QB.

Fix
---

R and S now pull Q and QB low through a second NMOS gated by SAE (MSNQ, MSNQB), so a set or
reset ends as SAE falls and not one gated-buffer delay later, which leaves the latch about
60 ps more to resolve before the sample. The gated buffer's inverse of R also pulls QB up
through MWPQB (and the inverse of S pulls Q up through MWPQ), so a short pulse writes both
sides at once. Each feedback PMOS sits next to its output in the stack, and the devices of the
stack that are fully on are 8 um wide, so that the node that must rise does so quickly once a
pulse ends. The output inverter on QB is 3 by 3 um, which puts its threshold lower, and a dummy
of the same size loads Q. The preset stacks grew to 2 um, because the wide stack's charge made
a preset that must flip the latch take more than 1 ns at ss_cold.

A cut within about a picosecond of the metastable point still leaves DOUT between the rails at
the sample, as it must for any latch. At ss_cold the cuts that do so now span less than 1.5 ps,
against about 10 ps before, and every cut 2 ps or more either side of it gives a rail.

On the extracted column the row late_decision still counts one sample: latch_late at ss_cold
(signoff sim signoff/ditfusetrim.toml latch_late --corner ss_cold) found DOUT at 0.648 V
0.5 ns after SAE fell with the strobe cut 2 ps past the turning width. There the StrongARM
turns at a strobe of about 2.45 ns against 1.6 ns on the schematic, which points at the
wiring of OA and OB (about 16 fF each in the extraction of sense_latch) that the layout
routes through three channels. A tighter StrongARM floorplan is not drawn yet, and the row
stands in signoff/pending.
