Pattern bench over its CPU budget
=================================

Failure
-------

The first tt run of patterns took 6 min 11 s of CPU against the budget of 3 CPU-min. It read
and wrote 0xA5 with no error.

Cause
-----

About 62 ms went into each time point. A third of that was matrix factorisation by the
default sparse solver, and most of the rest was the evaluation of about 1,850 PSP devices,
four Newton iterations a point. The 15 ns read cycles took 165 points each, and the program
window was longer than the bench fuse needs.

Fix
---

The sign-off options select KLU and reltol=2e-3, the program pulses are 40 ns with 5 ns gaps
and 10 ns FSOURCE ramps, and the bench ends with one normal read. With Gear and trtol=10 the
same tt run then took 2 min 26 s. After the integration changed to method=trap with
xmu=0.45, trtol=7 and steps of at most 0.5 ns (note: Transient runs stopped while latches
switched), one tt run of 0x00 alone took 3 min 26 s of CPU, 203 s of it in the analysis;
with trtol=10 in the patterns deck alone the analysis took 165 s (three decks running at
once), but the next whole sign-off run stopped six pattern runs at ss_cold and sf_cold with
"Timestep too small". The patterns deck therefore keeps trtol=7, and a tt run stays over its
budget of 3 CPU-min: 3.4 CPU-min, open in signoff/pending. margin_read, which must resolve
millivolts at the latch, sets reltol=1e-4 and trtol=7 in its own decks. The CPU time of
every run of the sign-off is in the record of bench CPU times.

With the 24 ns margin-read strobe delay and Gear integration at reltol=1e-3 and trtol=7,
the 24 margin reads of a pattern run take 33 ns each in place of 15 ns, so the run simulates
1225 ns in place of 793 ns. One tt run of 0xA5, alone on the machine, took 288 s of
analysis with steps of at most 0.5 ns, 269 s with no step limit and 270 s with steps of at
most 4 ns, so the step limit is not what costs. The deck keeps its 0.5 ns limit, which
guarded the runs that stopped, and a tt run stays open in signoff/pending at about
4.8 CPU-min.

Charge floor and merged read edges
----------------------------------

On the extracted column, a tt run of 0xA5 accepted 6721 time points. A margin read took
about 209 of them in its 33 ns. About 44 fell in the quiet stretches at the 0.5 ns step
limit, and the rest in the 1 to 3 ns after each of the read's five edges (A, DIN and MARGIN,
RWL rising, STROBE rising and falling, RWL falling), where the step stayed between 30 and
90 ps. A program pulse took about 170 points, and the FSOURCE ramps and waits 135 in all.
In a 70 ns piece of the deck (the operating point and two blank-screen margin reads), 89 %
of the analysis went into the evaluation of the devices, at 3.8 Newton iterations a time
point, and 16 % of the time points were rejected. The extracted column holds 138 MOS devices
a column against 77 in its schematic, because each finger is extracted as a device of its
own.

The changes below were tried on that piece. They are compared by Newton iterations, because
the CPU time of one run moved by a third with the load of the machine.

=========================================  ===========  ========  ==========
change                                     time points  rejected  iterations
=========================================  ===========  ========  ==========
none                                       565          93        2171
steps of at most 4 ns                      490          93        2021
bypass=1                                   565          93        2171
abstol=1e-10                               565          93        2152
chgtol=3e-14                               417          50        1697
chgtol=1e-13                               330          25        1645
chgtol=1e-12                               104          14        3676
chgtol=1e-13, steps of at most 4 ns        255          27        1417
A, DIN and MARGIN at the last RWL fall     540          93        2073
the same with chgtol=3e-14                 389          45        1577
=========================================  ===========  ========  ==========

The default charge floor of the step control (chgtol, 10 fC) holds the many small charges of
the PSP devices to a tighter error than their voltages need, and sets the step after every
edge. The bit lines carry several hundred fC and stay under the relative tolerance. A whole
tt run of 0xA5 with chgtol=1e-13 stopped at 159.79 ns ("Timestep too small; trouble with
node vdd") while the latch of column 2 regenerated in a blank-screen margin read.

The deck therefore sets chgtol=3e-14, and the pins of patterns move A, DIN and MARGIN with
the RWL fall of the previous read, which the read rules allow once STROBE has fallen. RWL,
STROBE, the program window and every check keep their times, and the pins of the other
benches are unchanged.

=============  ======  ===========  ===========  =============  =============
run            errors  points, old  points, new  split_mv, old  split_mv, new
=============  ======  ===========  ===========  =============  =============
tt, 0x00       0       6729         5004         350.10         349.49
tt, 0xFF       0       6711         5004         352.32         351.78
tt, 0xA5       0       6721         5008         350.22         349.61
tt, 0x5A       0       6724         5006         350.21         349.60
ss_cold, 0xA5  0       6390         4782         208.66         208.08
ss_cold, 0x5A  0       6380         4783         208.60         208.03
sf_cold, 0xA5  0       6625         4906         280.74         280.07
sf_cold, 0x5A  0       6627         4905         280.70         280.04
ss_hot, 0xA5   0       6302         4652         239.41         238.71
ff_cold, 0xA5  0       7154         5243         473.78         473.51
=============  ======  ===========  ===========  =============  =============

Against the old deck, BL minus BLB at every margin-read strobe moved by at most 0.1 mV. The
split of the normal read, 6 ns after RWL while the bit lines still settle, fell by up to
0.7 mV.

Run at the same time on the same machine, the old and the new deck took 432 s and 314 s of
analysis for 0xA5 at tt (30148 and 22232 Newton iterations, with 1287 and 584 rejected time
points), a cut of 27 %. A tt run therefore stays above the specification's 3 CPU-min. A
charge floor of 1e-13 saved only 3 % more in the piece and stopped the whole run above.
With that floor, steps of at most 4 ns saved another 14 % of the iterations in the piece,
but the 0.5 ns limit stays until a run of every corner shows that the stops do not return.

Blank screen as a bench of its own
----------------------------------

The 16 blank-screen margin reads of a fresh array do not depend on the pattern, so each
corner ran them four times. They are now the bench blank_screen, run once a corner, with
the same checks (every read fails to its preset value, every other latch holds, no link
blows). Through `signoff sim` at tt on the extracted column, patterns for 0xA5 then took
201 s of analysis in 2,733 time points (errors=0, split 349.27 mV, as with the blank screen
in it), and blank_screen 205 s (errors=0). Steps of at most 2 ns in place of 0.5 ns cut
the points of the old deck from 5,392 to 3,826 but the analysis only from 395 s to 355 s,
and moved the split by 1.8 mV, so the 0.5 ns limit stays. A tt run remains over 3 CPU-min.

In the whole .ci/run on a clean clone of 03cfddb (2026-12-24, seven runs at a time on
8 cores, nothing else on the machine), every one of the 20 pattern runs took less than
3 CPU-min of analysis: 155 to 158 s at tt (155.2 s for 0xA5), and 177.1 s at most, at
sf_cold for 0xA5. The earlier 201 s was one tt run beside other runs of `signoff sim`.
The figures of every run are in the record Bench CPU time. The budget holds there with
little room, and the time of a run moves with the load of the machine, so it is a record
of each whole run and not a gate.
