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
