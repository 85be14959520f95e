Transient runs stopped while latches switched
=============================================

Failure
-------

A sign-off run on the schematic, with the sign-off options method=gear reltol=2e-3 trtol=10
klu, stopped seven runs with "Timestep too small; trouble with node vdd": the blank screen
of patterns at sf_cold (all four patterns at 69.96 ns), patterns at ss_cold (0xA5, 788 ns),
read_normal at sf_cold (144.9 ns), fsource_read at tt with FSOURCE held at 3.0 V (118.5 ns)
and one margin read of margin_read at ss_cold. Each stop fell while a StrongARM regenerated.

Cause
-----

The step was cut by eight at each try down to about 1e-21 s, so Newton failed whatever the
step. In single decks, raising itl4 to 40 or 100, the sparse solver in place of KLU, and gmin
of 1e-13 stopped at the same time point, while a tmax of 50 ps, trtol=7, reltol=1e-3 or
method=trap let the deck through. Whole runs with one change each stopped elsewhere:

* trtol=7: patterns at ss_cold (0xA5 and 0x5A, 788.0 ns).
* trtol=7 and steps of at most 0.5 ns in the array benches: read_normal at ss_cold (130.0 ns).
* the same with the latch's PMOS kick neutralisers (source and drain on SAEB) replaced by MIM
  capacitors: patterns at sf_cold (0xA5, 727.8 ns), fsource_read at ss_cold with FSOURCE at
  0.1 V (64.3 ns), and supply_order at sf_cold with FSOURCE first, from both shifter
  states, at 10.439 us.

The supply_order stop held against small changes (no 20 pF decoupling capacitor, 0.6 ohm of
VDD source resistance, reltol=1e-4, the sparse solver, no rshunt, plain resistors for the
bench fuses), so it served as the test case. It fell while VDD rose through 0.45 V and every
latch of the array powered up in one 10 ns step, and it ran through with method=trap or with
steps of at most 1 ns. Which device fails to converge under Gear's integration was not found.

Fix
---

The sign-off options use method=trap with xmu=0.45 and trtol=7; the array benches keep
steps of at most 0.5 ns. Pure trapezoidal integration (xmu=0.5) ran every deck of a whole
sign-off run through, but in the first 20 ns of patterns at ss_cold it put the reference
bit line of a margin read 4.6 mV below Gear's (78.75 mV against 83.37 mV, and 83.37 mV
with Gear at reltol=1e-4), an error that would move the margin threshold by about
0.25 kohm. xmu=0.45 put it at 83.62 mV. With xmu=0.4 a pattern deck of the latch with PMOS
neutralisers at ss_cold stopped again at 713 ns, while xmu=0.45 and xmu=0.3 ran it through, so the choice
rests on the decks that were tried. The whole sign-off run named in the record of bench
CPU times used these options.

Return to Gear integration
--------------------------

With 640 fF added to each bit line (CBT and CBC in bl_load, against the latch's kick),
read_normal at ss_cold on the schematic stopped again under method=trap xmu=0.45
reltol=1e-3 trtol=7, in the nominal run and in 5 of 10 mismatch samples, each about 1 ns
after a STROBE edge of a normal read ("Timestep too small; trouble with node vdd" at
257.06 ns in the nominal run, STROBE at 256 ns). The nominal deck, rerun alone, stopped at
the same time point. With method=gear and the other options unchanged it ran through in
79 CPU-s, and with CBT and CBC taken out of its netlist, under trap, in 63 CPU-s. The
whole read_normal at ss_cold with Gear then ran all 11 runs through, every sample reading
every bit correctly. The sign-off options are now method=gear reltol=1e-3 trtol=7 klu
rshunt=1e12. The node named is the macro's VDD behind the rig's 0.5 ohm and 20 pF. Which
device fails to converge was not found, because ngspice names only the node with the
largest error.

Supply order and FSOURCE reads under Gear
-----------------------------------------

Under method=gear reltol=1e-3 trtol=7 two runs stopped with "Timestep too small; trouble
with node vdd". In supply_order at sf_cold both runs with FSOURCE first stopped at
10.4187 us, with VDD at 0.452 V. In fsource_read at ss_cold with FSOURCE held at 0.2 V the
run stopped at 190.57 ns, 1.4 ns after the STROBE edge of the normal read at 183 ns, while
every StrongARM of the array regenerated. The runs were:

.. code-block:: sh

   signoff sim signoff/ditfusetrim.toml supply_order --corner sf_cold -j 1
   signoff sim signoff/ditfusetrim.toml fsource_read --corner ss_cold --at fsource_hold=0.2 -j 1

The single decks below were rerun by hand with ngspice -b in a copy of the run folder, with
the .spiceinit of the sign-off run beside them, and changed only as stated.

The solution became NaN
~~~~~~~~~~~~~~~~~~~~~~~

With ``set ngdebug`` at the top of the control block, the supply_order deck (FSOURCE first,
shifters from state 0) printed "Warning: non-convergence, node vdd is nan" on every retry of
the step that stopped. Newton had reached a NaN solution, and every shorter retry failed
again down to 1.25e-20 s, so the stop was not a stiff transient that a shorter step could
follow. ngspice names the first NaN node in its own order, which is the macro's VDD, and
not the device that produced it. During the same retries six rsil links of the extracted
column printed "Irb current density is greater than specified by jmax", although at the
last accepted point every PD gate was below 0.2 uV. Those warnings came from the diverged
iterates.

In the fsource_read deck the ten NaN warnings that ngspice prints were used up in the
operating point, where plain Newton also reached NaN before dynamic gmin stepping
converged, so the NaN at 190.57 ns could not be shown there. The same deck, started from
a .nodeset of its own operating point, ran past 192 ns, and so did the variants in the
table below. Which device first returns NaN was not found. DC sweeps at -40 C of single lv NMOS, lv
PMOS and hv NMOS devices and of rsil and rhigh resistors, with one terminal swept from
-1000 to 1000 V and the others held at nine values in that range, gave failed gmin steps
but no NaN. The thermal nodes of the kit's resistors stayed at 0 V in the array.

Steps before the stop
~~~~~~~~~~~~~~~~~~~~~

supply_order has no step limit of its own, so its largest step is TSTEP (10 ns). Every
step up to the stop was 10 ns, because with trtol=7 the truncation error never limited the
step while VDD was low. The step that failed was the first across which the control logic
woke up, and its inverters and select buffers moved by up to 0.2 V within the previous
step. In fsource_read the step grew to 0.26 ns during the regeneration before it failed.

Trials
~~~~~~

Each trial is the stopping case alone. The CPU time is ngspice's analysis time.

============================================================  =====================  ======
trial                                                         result                 CPU-s
============================================================  =====================  ======
supply_order, as signed off (every node saved)                stop at 10.4187 us     59.6
supply_order, a pulse source with 500 periods of 2 ns         through 11.2 us        45.7
supply_order, the same with periods of 4 ns                   stop at 10.4226 us     57.8
supply_order, trtol=1                                         through 12 us          52.3
fsource_read, as signed off                                   stop at 190.57 ns      98.3
fsource_read, trtol=1                                         through 256 ns         232.9
fsource_read, trtol=3                                         through 256 ns         140.4
fsource_read, trtol=5                                         through 256 ns         116.8
fsource_read, trtol=7 and steps of at most 0.2 ns             through 256 ns         159.0
============================================================  =====================  ======

The pulse source was meant to hold the step to 1 ns from 10 us on. ngspice set breakpoints
for its first period only, so only 116 points fell between 10 and 11 us and the run went
through because the time grid had moved by 0.15 ns. Periods of 4 ns moved it less and the
run stopped. A step limit of that kind was therefore not kept. The earlier runs of this
note that went through with steps of at most 1 ns may rest on the same chance.

Fix
~~~

supply_order sets trtol=1 in its own .options line and fsource_read sets trtol=3, both
with reltol=1e-3. The step then shrinks as the logic and latches start to move, before a
single step spans the whole event. In supply_order most of the 12 us is quiet, so trtol=1
costs little. In fsource_read every read is an event, and trtol=1 more than doubled the
CPU time. trtol=5 also ran all eight fsource_read runs of the sign-off through, by hand,
with stale_passes=0 in each and 484.2 CPU-s at ss_cold and 518.2 CPU-s at tt. trtol=3 was
kept for its margin from the value that stopped. The other sign-off options are unchanged,
and so are the checks and the rows.

Note that the single ``rusage time`` after the loop of supply_order reports the last of its
four runs only, so the record of bench CPU times shows about a quarter of that bench. The
per-run times below were taken from decks that print it after each run.

Results after the fix are given below, with the analysis time of all runs of each row.
Every row was run with ``signoff sim signoff/ditfusetrim.toml BENCH --corner CORNER``, on
one core beside one other run of these benches.

============  ===========================  ======================================  =========
bench         corner                       figures                                 CPU-s
============  ===========================  ======================================  =========
supply_order  sf_cold                      blown=0, pd_max_v=0.1921                229.4
supply_order  tt                           blown=0, pd_max_v=0.1546                201.4
supply_order  ff_cold                      blown=0, pd_max_v=0.1562                198.1
fsource_read  ss_cold, all four holds      stale_passes=0 in each                  626.2
fsource_read  tt, all four holds           stale_passes=0 in each                  668.4
============  ===========================  ======================================  =========

Before the fix, supply_order at tt took 168.0 CPU-s for its four runs (41.9, 41.2, 44.1
and 40.8) under the same load. The last record of bench CPU times, taken with about nine
runs on eight cores, gives 410.9 CPU-s for fsource_read at ss_cold and 449.1 CPU-s at tt.

Symmetric latch layout and the 30 ns margin read
------------------------------------------------

Both fixes above rested on the path that the runs took. With the latch's routing made
symmetric and the margin read's timing at 30 ns and 4 ns, supply_order at sf_cold
(FSOURCE first, shifters from state 0) stopped again at 10.4073 us under trtol=1, and
fsource_read at ss_cold with FSOURCE at 0.2 V stopped at 291.9 ns under trtol=3, both with
the same message. The stopping runs were rerun by hand in copies of their run folders.

=====================================================  ==================  ======
trial                                                  result              CPU-s
=====================================================  ==================  ======
supply_order, trtol=1 and maxord=1                     through 12 us       77.9
supply_order, trtol=7, steps of at most 1 ns from      through 12 us       108.4
10.2 to 10.7 us
supply_order, trtol=1, steps of at most 2 ns           through 12 us       188.5
fsource_read, trtol=3, steps of at most 0.2 ns         through             171.1
fsource_read, trtol=7, steps of at most 0.2 ns         through             125.1
=====================================================  ==================  ======

trtol=7 with steps of at most 0.2 ns then stopped the run at tt with FSOURCE at 0.5 V, at
248.4 ns, in a whole fsource_read at tt.

The step limit in supply_order is a source on a node of its own (v_step_guard) whose corners
every 1 ns are breakpoints, written by benches/timeline.py into the deck's pin file. It
covers the stretches in which VDD passes 0.25 to 0.65 of its level, on the way up and on
the way down, and so holds every step there to 1 ns while the logic and latches wake up.
supply_order keeps trtol=1 beside it. fsource_read runs with trtol=3 and steps of at most
0.2 ns. With these, supply_order ran all four runs through at sf_cold, tt and ff_cold
(blown=0 in each, pd_max_v 0.1921, 0.1546 and 0.1562 V), and fsource_read all eight at
ss_cold and tt with stale_passes=0, each with signoff sim on the extracted column.
