ditfusetrim datasheet
=====================

ditfusetrim is an 8-bit one-time-programmable trim store for IHP SG13G2. It holds the
production trim word of a radio transceiver in eight differential eFuse pairs and reads it
back with no reference voltage.

Each bit is a pair of rsil links (0.5 um by 2 um). Programming blows the true link for a 1 or
the complement link for a 0, through a 140 um thick-oxide program device whose gate a level
shifter drives to the program-gate level VPG. An on-chip limiter sets VPG so that the link
carries 25 to 40 mA at every corner and FSOURCE level. A normal read puts equal strong rhigh loads on both links of every
pair and lets a PMOS-input StrongARM latch in each column compare the two bit lines, so a
blown link of 1 kohm or more reads correctly against an intact one. A margin read, used on
the tester, puts a weak load of three strong units on one chosen link and compares it with a
1.1 kohm rppd reference leg under a strong load. Its pass threshold is therefore about
3 x 1.1 kohm, and the gap to the 1 kohm of the normal read is the guard band against the
link's drift over its life.

The drawn core is one column (link pair, loads and latch), placed eight times.

.. image:: column_layout.png

Pins
----

=========  =========  ===================================================================
pin        direction  function
=========  =========  ===================================================================
VDD, VSS   supply     core supply, 1.2 V (1.08 to 1.32 V)
FSOURCE    supply     program supply, 3.0 to 3.6 V while programming, at most 50 mV while
                      reading
A[2:0]     in         bit address of a program pulse or a margin read
DIN        in         value to program, or value whose link a margin read tests
PGM        in         program pulse on the link that A and DIN select
MARGIN     in         selects a margin read of column A
RWL        in         read cycle; every latch that the read uses is preset at its rise
STROBE     in         latch strobe
DOUT[7:0]  out        read data, held until the next read
=========  =========  ===================================================================

Modes
-----

==============  =======================  ===================================================
mode            pins                     operation
==============  =======================  ===================================================
idle            PGM = 0, RWL = 0         bit lines held at VSS, loads and read devices off,
                                         every program gate clamped to VSS
normal read     RWL = 1, MARGIN = 0      strong loads on both links of every column, every
                                         DOUT preset to 0, all eight latches fired by STROBE
margin read     RWL = 1, MARGIN = 1      column A alone. The link that DIN selects gets the
                                         weak load, the other bit line gets the strong load
                                         and the reference leg. DOUT[A] is preset to the
                                         inverse of DIN and returns DIN where the link is
                                         above the threshold. The other DOUT bits hold.
program         PGM = 1, RWL = 0         program gate of link (A, DIN) driven to FSOURCE
==============  =======================  ===================================================

Program and read exclude each other. A blank pair reads DOUT[A] different from DIN in both
margin reads. After a link is programmed, the margin read with the same A and DIN must
return DIN. Because a margin read presets DOUT[A] to the fail value, a read that never
evaluates fails its verify instead of passing on stale data.

Decode
------

The control logic decodes the pins for the whole array as

* normal = RWL and not MARGIN and not PGM, margin = RWL and MARGIN and not PGM,
* RWLT = normal or (margin and DIN), RWLC = normal or (margin and not DIN),

and for column i, with sel = (A = i), a margin read of the column is margin and sel, and a
program pulse is PGM and not RWL and sel. The true bit line gets the weak load in a margin
read with DIN = 1 and the strong load in a normal read or a margin read with DIN = 0, where
it is also joined to the reference leg. The complement bit line is the mirror image. The
latch is strobed by STROBE in every read that loads its column, and preset to the inverse of
DIN in a margin read and to 0 in a normal read by a pulse of about 1 ns at the rise of RWL.

Timing
------

A, DIN and MARGIN must be stable from 1 ns before RWL rises until STROBE falls, and from
1 ns before PGM rises until it falls.

=============================================  ==========  ==========
parameter                                      normal      margin
=============================================  ==========  ==========
RWL rise to STROBE rise, minimum               6 ns        30 ns
STROBE high, minimum                           2 ns        4 ns
STROBE fall to RWL fall, minimum               1 ns        1 ns
RWL fall to the next RWL rise, minimum         6 ns        6 ns
RWL rise to DOUT valid, with STROBE at 6 ns    10 ns max   not stated
RWL high, maximum                              no limit    no limit
=============================================  ==========  ==========

A normal read::

    RWL     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
    STROBE  ___________________/‾‾‾‾‾‾‾\_________________
    DOUT    ‾‾‾‾\____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  (a 1)
            ====X====== preset 0 =====X=== valid, held ====
               |<------ 6 ns ---->|
               |<------ access, at most 10 ns -->|

Every DOUT drops to 0 for several ns in every normal read, from the preset at the rise of
RWL until its latch decides after STROBE rises, so DOUT is sampled only after the access
time. A margin read has the same shape with STROBE at least 30 ns after RWL and at least
4 ns high, and only DOUT[A] is preset (to the inverse of DIN). The margin read waits longer
because each bit line carries 640 fF against the latch's kick, and the tested bit line
settles through the weak load.

RWL may stay high for any length of time, because a read held high keeps every element of
the drawn column's read path below half of its DC current figure in the SG13G2 Process
Specification (sections 2.9 and 2.15, 11 years at 105 C). A leg carries at most 122 uA at
ff_cold (whole sign-off run, column extracted) and 155.5 uA at fast, 1.32 V and 85 C
(read_current rerun at 85 C with every block on its schematic). The least margin is at the
read device's 0.3 um Metal1 drain finger (0.36 mA) and at single Via2 and Via3 cuts on the
bit line (0.4 mA), and the 2 um rhigh loads carry 0.13 of their figure. The statement rests
on these DC figures alone. The PDK gives no hot-carrier or read-disturb figure for the read
devices or the links, so none is claimed, and the read devices see at most the 1.32 V core
supply in a read. The rsil model's warning that Irb exceeds jmax, printed while a read
deck's operating point is solved, compares with the R3 model's default jmax, which the PDK
does not set.

A program pulse::

    FSOURCE ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
    A, DIN  ==X=============================X========
    PGM     ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
                |<->|<---- 200 us ----->|
                at least 2 us

PGM rises at least 2 us after FSOURCE has reached its program level, so that the program
current limiter has started, and falls before FSOURCE falls. A program pulse lasts 200 us,
the program time of the reference paper (Design and Measurement of an 8-bit eFuse OTP Memory
for PMIC, section Circuit Design), whose unit is illegible in the available text and is read
as microseconds. The program gate reaches FSOURCE less 0.1 V within 50 ns of PGM, and the
program current is at least 20 mA at slow, 3.0 V FSOURCE and 85 C, and at most 110 mA at
fast, 3.6 V and -40 C, which the FSOURCE straps carry. The fuse model of the project's
benches blows a link once it has carried more than 10 mA for about 20 ns, only to keep the
simulations short, and gives no program time for a real link.

Program current limiter
-----------------------

One limiter serves the array, because only one link is programmed at a time. The sources of
all sixteen program devices join on one net, PS, which returns to VSS through a sense
resistor of about 3.7 ohm of rppd. A transconductor in the core domain compares the drop
across it with VDD/10 from a divider of ten equal rhigh units, and sets the level VPG on
which every level shifter's output stage runs, so the selected program gate rises to VPG and
not to FSOURCE. The limit is therefore 0.1 VDD over the sense resistance, about 32 mA at tt.
Its spread over the corners follows VDD and the rppd sheet, about 0.81 to 1.24 of its
typical value, which the window of 25 to 40 mA holds with little room: in the whole run
the least current was 25.6 mA at ss_hot and the largest 39.2 mA at ff_cold. A reference
that does not follow VDD would widen that room.

VPG has a single high-impedance node with its compensation capacitor of about 1.4 pF, so the
loop has one dominant pole. Between pulses nothing flows through the sense resistor, VPG
rises to FSOURCE, and a pulse starts with the program gate at FSOURCE. The link current then
overshoots for a few ns, by at most the figure of the peak row, before the loop pulls VPG
down to its regulated level, about 2.0 to 2.3 V over the corners in the limiter bench's runs.

The limiter enables itself when FSOURCE passes about 1.4 to 1.8 V, sensed by a divider of
about 1 Mohm, and VDD is present. While it is disabled, or while VDD is missing, VPG is held
at VSS, so no program gate can rise, and the limiter draws no current from either supply.
The 2 us that PGM waits after FSOURCE has reached its level is the limiter's start-up budget.

==================================================  ============================
Characteristic                                      Limit
==================================================  ============================
Link current from 20 ns after PGM rises             25 to 40 mA
Time from PGM rise into the window and staying      20 ns max
Peak link current                                   110 mA max
Phase margin of the loop                            60 degrees min
Start-up from FSOURCE's rise to 90 % of its draw    2 us max
Draw from FSOURCE between pulses                    1 mA max
Draw from FSOURCE and from VDD, FSOURCE at VSS      1 uA max
==================================================  ============================

Each limit holds at every corner with FSOURCE at 3.0 and at 3.6 V, and the current window
also holds through a 0.3 V step of FSOURCE in 10 ns during the pulse. The figures are in
the table of electrical characteristics, and the limiter's at the corner crossings in the
record Corner crossings.

Electrical characteristics
--------------------------

Every row of the sign-off with its limit and its worst figure in the whole sign-off of
.ci/run on a clean clone of effa226 (2026-12-25). In the status column, "on the schematic"
says that some block of the bench was simulated from its schematic; the column was
simulated from its extracted layout, with its parallel fingers merged, in every bench of the
array and the one-column rig, and the other blocks (level shifters, supply guard, current
limiter, reference leg and the control logic on kit cells) from their schematics. The model
rows come from the read model, the sequencer and routing rows from Icarus Verilog and the
OpenROAD flow. Every row was met in that run.

.. include:: characteristics.rst

The margin-read threshold against link resistance, with the read held, at each corner (the
DC crossing of BL and BLB; the transient threshold lies within 3 % of it):

.. image:: datasheet_margin_threshold.png

The bit lines of the timed normal read of a 1 kohm blown link at each corner:

.. image:: datasheet_normal_read.png

The current of the first program pulse of the program bench through an intact link at the
corners of the program-current rows (ss_hot for the least, ff_cold for the peak). That bench
holds no fuse model, so the link carries the current to the end of the pulse; in the pattern
bench a fuse model blows a link that has carried more than 10 mA for about 20 ns:

.. image:: datasheet_program_pulse.png

Tester procedure
----------------

Supplies
  VDD must be valid before FSOURCE rises, and FSOURCE must fall before VDD is removed. The
  array stays safe when this order is broken, because the supply guard clamps every program
  gate while VDD is missing (no link blew with FSOURCE up 10 us before VDD or with VDD
  removed under FSOURCE, at tt, sf_cold and ff_cold). The fastest FSOURCE edge shown safe
  with VDD absent is a step from VSS to 3.6 V in 10 ns, which keeps every program gate
  below 0.3 V; no faster edge was simulated. FSOURCE is driven to 3.0 to 3.6 V
  only for programming, and held at VSS, at most 50 mV, for every read. A read with
  FSOURCE left above VSS returns the correct value or the fail value, never a false pass.

Blank screen
  Both margin reads of every bit of a fresh array, each of which must return the inverse of
  its DIN. A bit that passes either margin read has a blown link and is rejected.

Program and verify
  For each bit, FSOURCE is raised to its program level, PGM is raised at least 2 us later
  with A and DIN = the bit's value and held for 200 us, PGM falls, and FSOURCE is released
  to VSS. The bit is then verified by the margin read with the same A and DIN, which must
  return DIN, and the opposite link of the pair is margin-read, which must still read
  intact. A pair with both links blown would otherwise read back as 0 and pass its verify.

Retry and fail
  A bit that fails its verify is programmed once more and verified again. A bit that fails
  its second verify, or whose opposite link reads blown, fails the part.

Final read
  A normal read returns the trim word on DOUT[7:0], valid at most 10 ns after RWL with
  STROBE 6 ns after RWL.

The margin read is a test mode. Its threshold lies between 2.0 and 5.0 kohm at every corner,
so a link that passes it in production keeps more than the 1 kohm that the normal read needs
through its drift over life.

Sequencer
---------

fuse_sequencer runs the procedure above from a START pulse on a clock of 10 to 100 MHz, and
every pulse that it gives the array is a count of clock cycles. At 100 MHz, the clock for
which its counts are set, a normal read strobes 10 ns after RWL, a margin read 40 ns after
RWL for 10 ns, and PGM rises 2.02 us after FS_ACK and lasts 200 us.
It raises FS_REQ for the tester's FSOURCE supply and reads only after FS_ACK reports
FSOURCE below 50 mV and a settling count has passed.

=====================  ===========================================================
tester step            what the sequencer does
=====================  ===========================================================
supplies               holds FS_REQ low from reset, so FSOURCE is requested only in
                       a run, after RSTN was released with VDD valid
blank screen           both margin reads of every bit, FAIL_CODE 0 on a blown link
program                FS_REQ, then after FS_ACK and LIMITER_START_CYCLES, PGM for
                       PGM_CYCLES with A = i and DIN = DATA[i]; PGM falls a cycle
                       before FS_REQ
verify                 margin read with the same A and DIN after FS_ACK falls and the
                       settling count, then the margin read of the other link
retry and fail         one more pulse and verify, then FAIL_CODE 1; FAIL_CODE 2 where
                       the other link reads blown
final read             a normal read loads TRIM as RWL falls; FAIL_CODE 3 where the
                       word differs from DATA
=====================  ===========================================================

The reference page Program-and-verify sequencer gives its ports, cycle counts, fail codes,
testbench and routed timing.
