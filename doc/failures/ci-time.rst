Whole sign-off over its 30 minutes
==================================

Failure
-------

A clean clone of the project with an empty HOME ran .ci/run in 46 min 39 s (338 CPU-min of
user time on 8 cores), against the 30 minutes that the specification aims at. Both
configurations ended as expected (column SIGNOFF PASS, ditfusetrim SIGNOFF OPEN on its
pending rows). The ngspice logs of that run held 289 CPU-min of analysis, and 30 minutes
hold about 231 CPU-min at the packing of that run.

Cause
-----

The pattern bench took 132 CPU-min of it, because each of its 20 runs repeated the same
blank screen of 16 margin reads on a fresh array (each 41 ns with the 30 ns margin-read
strobe delay) before the pattern was written. The latch offset search stepped at 5 ps,
and supply_order ran its four cases one after the other in one ngspice run of about
13 minutes at sf_cold, most of it at the breakpoints of its step guard (1 ns apart over
both wake-up windows, about 3,700 of the 4,750 time points of a case).

Attempts
--------

Every attempt below ran one bench at one corner through `signoff sim` on the extracted
column, beside up to seven other runs.

=================================================  ==========================================  ===========
change                                             result                                      kept
=================================================  ==========================================  ===========
latch_offset steps of 20 ps in place of 5 ps       vos_mv of samples 1 to 3 unchanged (4.44,   yes
                                                   0.54, -0.93), nominal figures unchanged;
                                                   49 to 17 CPU-s a sample
latch_late steps of 20 ps                          the 0.2 ns strobe's SAE fall was not        no
                                                   found (measure out of interval)
patterns steps of at most 2 ns, not 0.5 ns         3,826 time points in place of 5,392, but    no
                                                   355 s against 395 s of analysis, and the
                                                   split moved by 1.8 mV
margin_read at reltol=1e-3, not 1e-4               tt and ss_cold unchanged, 4 min 50 s in     no
                                                   place of 8 min 25 s at tt, but the ff_cold
                                                   shift moved from +0.92 % to -0.11 %
margin_window reads at reltol=1e-3                 55.7 CPU-s a sample at ff_cold, about the   no
                                                   same as at 1e-4
margin_window reads at reltol=1e-3, again, on     37 to 46 CPU-s a sample at ff_cold in       yes
the extracted column (Margin-window samples over   place of 65 to 76, window_errors=0 in
one CPU-minute)                                    every sample
supply_order at trtol=7 with the 1 ns step guard   12 min 56 s against 12 min 49 s at          no
                                                   sf_cold, the guard sets the steps
supply_order guard corners 4 ns apart              6 min 20 s, blown=0 and pd_max_v=0.1921     yes
                                                   as before
the four supply-order cases as four runs, each     1 min 37 s on 4 cores, 79 to 87 CPU-s a     yes
guarded at its own wake-up alone                   case, pd_max_v=0.1921 at late=0, state=1
the blank screen as a bench of its own, run once   patterns 0xA5 at tt in 201 s of analysis    yes
a corner                                           (2,733 points, errors=0, split 349.27 mV
                                                   as before), blank_screen 205 s, errors=0
presetting reads without a strobe held to the      read_normal at ss_cold 126 s of analysis,   yes
normal read's RWL width (9 ns)                     misreads=0, split 61.22 mV, access
                                                   8.009 ns, 10 samples correct
=================================================  ==========================================  ===========

Fix
---

The kept changes above, and the benches listed in signoff/ditfusetrim.toml with the longest
runs first: the late-decision row, whose bench runs its 78 short ngspice runs one after
another, is the first of the project's rows.

Result
------

The next whole .ci/run, on a clean clone of 03cfddb with an empty HOME, took 28 min 43 s
(208 CPU-min of user time) on 8 cores, with nothing else running on the machine. Both
configurations ended SIGNOFF PASS. The ngspice logs of that run hold 197 CPU-min of
analysis in 151 runs (record Bench CPU time, renewed from that run), against 289 CPU-min
before the kept changes. The time is a record of each whole run, not a gate: the wall
time of a run moves with the load of the machine, and nothing in CI is judged by seconds.

The whole run of ff7ba7b (2026-12-25), with the latch offset searched at the margin read's
4 ns strobe, took 30 min 31 s and ended SIGNOFF PASS for both configurations; its
margin_window samples took up to 76 CPU-s (note: Margin-window samples over one
CPU-minute). The whole run of 37b1b09, with the window reads at reltol=1e-3, took
30 min 15 s (230 CPU-min of user time) and ended SIGNOFF PASS for both configurations, with
204 CPU-min of analysis in 151 runs. The benches left unchanged since 03cfddb took 183
CPU-min of analysis in it against 172 in the run of 03cfddb (blank_screen 14.7 against 12.2,
ctrl_decode 1.8 against 1.3), and the tt deck of ctrl_decode run again alone on the idle
machine took 21.3 s against 14.4 s in the run of 03cfddb. The runs kept all 8 cores busy
until the last 2 minutes, so the wall time follows the sum of the runs. The next whole run, of
8898975, which changed only the records and signoff/pending, took 28 min 58 s (220 CPU-min
of user time, 195 CPU-min of analysis) and ended SIGNOFF PASS for both configurations. The
same benches thus took 28 min 58 s and 30 min 15 s in two runs on the same day: the 30
minutes that CI aims at were met with about a minute to spare in one run and missed by 15 s
in the other. The whole run of 40a7d76, whose model bench takes its margin strobe through
the latch deck's own parameter (its decks and tt figures unchanged), took 31 min 29 s (213
CPU-min of analysis) and ended SIGNOFF PASS for both configurations. Three runs of the same
benches thus took 28 min 58 s to 31 min 29 s, and 195 to 213 CPU-min of analysis: the
machine's speed decides whether a run meets the 30 minutes, and the row ci_time stays open in
signoff/pending with the last run's figure.
