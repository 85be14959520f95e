Corner crossings
================

The sign-off runs five corners. The specification's ranges also allow crossings of process,
supply, temperature and the passives' corners that none of the five covers, and each block's
shortest bench was run once at six of them, on the extracted column and the schematic of the
other blocks. The record is made by `make crossings`, which runs signoff/records/crossings.toml
outside CI. The figures below are from its run of 2026-12-24, except the shifter's, which
stopped there because its deck still named the leaf fuse_pair and was rerun per corner with
`signoff sim signoff/records/crossings.toml shifter --corner C` after the deck was mended.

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
access time, ns      7.27    7.26          7.23        6.88           8.02          7.65
latch offset, mV     -2.98   -2.69         -3.17       -3.37          (stopped)     -1.61
latch read errors    0       0             0           0              (stopped)     0
shifter rise, ns     2.07    2.13          2.12        1.45           2.36          2.12
===================  ======  ============  ==========  =============  ============  =======

The shifter rise is the time for the program gate to come within 0.1 V of FSOURCE, against
the row shifter_rise's 50 ns.

Every block works at every crossing but one. At ss_cold_rlow latch_offset stopped: in one
bisection step of its offset search the latch's DOUT was still between the rails at the
hold sample, 2.6 ns after the strobe fell, and had reached 1 only at the late sample. The
case is a decision within a fraction of a millivolt of the offset at the slowest latch, the
same limit that the row late_decision counts, and it stands in signoff/pending as
corner_crossings_latch. The margin threshold's DC crossing stays within 2.91 to 3.54 kohm,
inside the range of the five corners, so the passives' corners move it no further than the
sign-off corners do.
