Margin-window samples over one CPU-minute
=========================================

Failure
-------

In the whole sign-off of .ci/run on a clean clone of ff7ba7b (2026-12-25), a sample of
margin_window took 57 to 76 CPU-s of analysis (65 to 76 at ff_cold), against the minute a
sample that its row is given. The whole run took 30 min 32 s.

Cause
-----

A sample is one DC sweep (about 3 s) and four fresh margin reads of 40 ns, each stepped at
reltol=1e-4, 15 to 25 s a read. The bisection of margin_read needs that step control for
its percent shifts (Operating points of the margin read failing at the cold corners); the
window reads lie 30 % or more from the threshold and do not. The machine also ran slower
than in the run of 03cfddb: ctrl_decode, unchanged since then, took 22 to 33 s a run
against 14 to 18 s, and 21.3 s when its tt deck of that run was run again alone on the idle
machine.

Fix
---

The four window reads step at reltol=1e-3, the project's step control for every other
bench; the bisection, its edge reads and the DC sweep keep 1e-4. All 80 window reads of that
run were run again at 1e-3 from its decks (mismatch and corner as drawn there): every read
came to the same rail as at 1e-4, none at mid-rail, and a sample took 32 to 52 CPU-s in
place of 53 to 73, seven at a time on the 8 cores. `signoff sim signoff/ditfusetrim.toml
margin_window --corner ff_cold -j 7` on the extracted column then gave window_errors=0 in
all 10 samples, 37 to 46 CPU-s a sample.

An earlier attempt at 1e-3 (Whole sign-off over its 30 minutes, Attempts) measured about
the same time as at 1e-4 on one sample; why it saw no saving was not found.
