Corner crossings
================

The sign-off runs five corners. The specification's ranges also allow crossings of process,
supply, temperature and the passives' corners that none of the five covers, and each block's
shortest bench was run once at six of them, on the extracted column and the schematic of the
other blocks. The record is made by `make crossings`, which runs signoff/records/crossings.toml
outside CI. The figures below are from its run of 2026-12-25 (`make crossings JOBS=6`), with
the column extracted from its layout and the other blocks simulated from their schematics.

Crossings
---------

=============  =======  ======  ======  ==========  ===============================================
crossing       process  VDD, V  T, C    passives    reason
=============  =======  ======  ======  ==========  ===============================================
tt             tt       1.20    27      typical     reference
ss_cold_high   ss       1.32    -40     wcs         slow and cold at the high supply
ff_hot_low     ff       1.08    85      bcs         fast and hot at the low supply
ff_cold_rhigh  ff       1.32    -40     wcs         high resistors with fast devices
ss_cold_rlow   ss       1.08    -40     bcs         low resistors with slow devices
fs_cold        fs       1.08    -40     typical     fast PMOS latch pair against slow NMOS reads
=============  =======  ======  ======  ==========  ===============================================

Results
-------

===================  ======  ============  ==========  =============  ============  =======
figure               tt      ss_cold_high  ff_hot_low  ff_cold_rhigh  ss_cold_rlow  fs_cold
===================  ======  ============  ==========  =============  ============  =======
ctrl_decode errors   0       0             0           0              0             0
margin DC, kohm      3.239   3.536         2.942       3.536          2.913         3.225
margin window errs   0       0             0           0              0             0
normal read errors   0       0             0           0              0             0
access time, ns      7.26    7.22          7.26        6.88           7.95          7.65
latch offset, mV     0.05    0.05          0.05        0.05           0.05          0.05
margin offset, mV    1.03    1.12          0.73        0.63           1.51          1.32
t_decide 10 mV, ns   1.140   1.117         1.085       0.741          1.824         1.509
latch read errors    0       0             0           0              0             0
high-input faults    0       0             0           0              0             0
shifter rise, ns     2.07    2.12          2.12        1.45           2.36          2.12
===================  ======  ============  ==========  =============  ============  =======

The latch offset is searched at the normal read's common mode and the margin offset at the
margin read's, with 1.4 and 4.1 kohm behind the inputs, both with the margin read's 4 ns
strobe. t_decide is the time from SAE to DOUT for 10 mV beyond the offset, with the normal
read's 2 ns strobe. The shifter rise is the time for the program gate to come within 0.1 V
of FSOURCE, against the row shifter_rise's 50 ns.

Every block works at every crossing. The first run of this record, on the first drawn
latch, stopped at ss_cold_rlow, where one step of the offset search was still being decided
when the normal read's 2 ns strobe ended; the offset searches now strobe for the margin
read's 4 ns (note: Offset search stopped at ss_cold), and the same search runs through all
40 mismatch samples at the sign-off corner ss_cold. The slowest decision, 1.82 ns at
ss_cold_rlow, leaves the normal read's 2 ns strobe little room for 10 mV; the normal read
itself, with a split of tens of mV, read every bit correctly at every crossing. The margin threshold's DC
crossing stays within 2.91 to 3.54 kohm, inside the range of the five corners, so the
passives' corners move it no further than the sign-off corners do.

Program current limiter
-----------------------

The limiter's benches were run at the same crossings on 2026-12-25 with `signoff sim
signoff/records/crossings.toml limiter limiter_loop` on a tree equal to commit effa226 (the
redrawn column extracted by Magic, the limiter and the other blocks from their schematics).
The table above comes from the earlier run on the first drawn column and was not run again
for the redrawn one.

========================  ======  ============  ==========  =============  ============  =======
figure, FSOURCE 3.0/3.6   tt      ss_cold_high  ff_hot_low  ff_cold_rhigh  ss_cold_rlow  fs_cold
========================  ======  ============  ==========  =============  ============  =======
least link current, mA    31.3    32.2          30.2        32.2           30.3          28.4
largest link current, mA  38.5    35.9          39.9        34.5           38.1          34.1
settling, ns              18.3    16.7          19.0        15.8           17.4          16.1
phase margin, degrees     75.4    69.9          82.7        66.4           82.6          70.4
========================  ======  ============  ==========  =============  ============  =======

Each figure is the worst of the two FSOURCE levels. The window of 25 to 40 mA, the 20 ns of
settling and the 60 degrees hold at every crossing. The largest current, 39.9 mA at
ff_hot_low with FSOURCE at 3.6 V, is the highest of the whole record and lies 0.3 % below
the window's top; it is reached just after FSOURCE steps back up by 0.3 V during the pulse.
