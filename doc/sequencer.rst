Program-and-verify sequencer
============================

fuse_sequencer (rtl/fuse_sequencer.sv) runs the production procedure of the array on the
macro's pins. It screens the array blank, programs one bit at a time with a margin-read
verify and a read of the pair's other link, retries a bit that fails its verify once, and
ends with a normal read that loads the trim word into TRIM. It is synthesisable
SystemVerilog on one clock with an active-low reset, and every pulse it gives
the array is a count of clock cycles.

A program pulse lasts 200 us, the program time of the reference paper (Design and
Measurement of an 8-bit eFuse OTP Memory for PMIC, section Circuit Design). The unit of
that figure is illegible in the available text of the paper and is read as microseconds,
the usual scale for silicide eFuses. The fuse model of the project's benches blows a link
in about 20 ns only to keep the simulations short. PGM rises at least 2 us after FS_ACK
reports FSOURCE at its program level, because the program current limiter is enabled by
FSOURCE at that level and needs up to 2 us to reach its current.

Ports
-----

==============  =========  ==========================================================================
Port            Direction  Function
==============  =========  ==========================================================================
CLK             in         clock, 10 to 100 MHz
RSTN            in         active-low reset, asserted at once, released through two flip-flops
START           in         a rising edge starts a run when BUSY is low (synchronised inside)
DATA[7:0]       in         word to program, taken when START is seen; held until BUSY rises
FS_REQ          out        request for FSOURCE at its program level
FS_ACK          in         high once FSOURCE is at its program level, low once it is below 50 mV (synchronised inside)
A[2:0]          out        array pin, bit address
DIN             out        array pin, value to program or to verify
PGM             out        array pin, program pulse
MARGIN          out        array pin, margin read
RWL             out        array pin, read cycle
STROBE          out        array pin, latch strobe
DOUT[7:0]       in         array pin, read data
BUSY            out        high from START until the run ends
DONE            out        high from the end of a run until the next START
FAIL            out        the run ended on a fault, given by FAIL_BIT and FAIL_CODE
FAIL_BIT[2:0]   out        bit of the fault
FAIL_CODE[1:0]  out        kind of fault (see Fail codes)
TRIM[7:0]       out        word from the final normal read, held until the next one
==============  =========  ==========================================================================

The block has no VDD_OK input. RSTN must be held low until VDD is valid (by the power-on
reset, for example), and FS_REQ is reset low, so FSOURCE is never requested before VDD is
valid. START and FS_ACK pass through two-stage synchronisers. DOUT is not synchronised,
because it is sampled only as RWL falls, at least one cycle after STROBE fell, when every
latch holds its decision.

Clock and cycle counts
----------------------

The clock lies between 10 and 100 MHz. The counts are parameters, and their defaults are
set for a reference clock of 100 MHz, where they keep every rule of the array and give the
200 us program pulse and the 2 us start-up wait. A slower clock only lengthens the
intervals, so every minimum still holds, but the default program pulse becomes 2 ms at
10 MHz. A design clocked below 100 MHz sets PGM_CYCLES to 200 us times its clock frequency
(2000 at 10 MHz), and may scale LIMITER_START_CYCLES the same way. The margin read's strobe
delay is four cycles rather than three, because three cycles give exactly 30 ns at 100 MHz
and leave nothing for the skew between the RWL and STROBE outputs.

The cycle counter is shared by every interval and is as wide as the longest count needs
(15 bits with the defaults). A count below 1 stops elaboration, because it would load the
counter with all ones.

============================  ======  =======  =======  ====================================
Interval                      Cycles  100 MHz  10 MHz   Rule and parameter
============================  ======  =======  =======  ====================================
A, DIN, MARGIN before RWL     1       10 ns    100 ns   at least 1 ns
RWL to STROBE, normal         1       10 ns    100 ns   at least 6 ns (STROBE_DELAY_CYCLES)
RWL to STROBE, margin         4       40 ns    400 ns   at least 30 ns
                                                        (MARGIN_STROBE_DELAY_CYCLES)
STROBE high, normal           1       10 ns    100 ns   at least 2 ns (STROBE_CYCLES)
STROBE high, margin           1       10 ns    100 ns   at least 4 ns (MARGIN_STROBE_CYCLES)
RWL after STROBE falls        1       10 ns    100 ns   at least 1 ns (RWL_HOLD_CYCLES)
RWL low between reads         2       20 ns    200 ns   at least 6 ns
FS_ACK high to PGM            202     2.02 us  20.2 us  at least 2 us after FSOURCE reaches
                                                        its program level
                                                        (LIMITER_START_CYCLES = 200)
A, DIN, MARGIN before PGM     201     2.01 us  20.1 us  at least one cycle
PGM high                      20000   200 us   2 ms     200 us (PGM_CYCLES)
PGM low before FS_REQ falls   1       10 ns    100 ns   PGM falls first
A, DIN, MARGIN after PGM      13      130 ns   1.3 us   at least one cycle
FS_ACK low to RWL             14      140 ns   1.4 us   FSOURCE below 50 mV, then settled
                                                        (SETTLE_CYCLES = 10)
============================  ======  =======  =======  ====================================

The rows that start or end at FS_ACK, and the pin set-up around PGM, are minimums. They hold
the two synchroniser stages and the start-up or settling count, and grow with the time that
FSOURCE takes to rise or fall. FS_ACK high to PGM is 202 to 203 cycles, depending on where
FS_ACK rises within a cycle.

Reads follow each other every 5 cycles (normal) or 8 cycles (margin).

Procedure
---------

A run starts with FS_REQ low. The sequencer waits for FS_ACK low and then for the settling
count before its first read, so a run that starts while FSOURCE is still falling (after a
reset during a program window, say) does not read on it.

1. Blank screen. Both margin reads of every bit are made, bit 0 first and DIN = 0 before
   DIN = 1. A blank pair reads DOUT[A] different from DIN in both.
2. Program. For bit i, A = i and DIN = DATA[i] are set, and FS_REQ is raised. When FS_ACK is
   seen high, the sequencer waits LIMITER_START_CYCLES for the current limiter and then
   raises PGM for PGM_CYCLES. PGM falls a cycle before FS_REQ, and the sequencer then waits
   for FS_ACK low and the settling count. Every bit is programmed, since each pair blows its
   true link for a 1 and its complement link for a 0.
3. Verify. The margin read with A = i and DIN = DATA[i] must return DIN. If it does not, the
   bit is programmed and verified once more, and a second failure ends the run.
4. Opposite link. The margin read with DIN = !DATA[i] must return DATA[i], which says that
   the pair's other link still reads intact. A pair that lost both links reads 0 in a normal
   read whatever was programmed, and would otherwise pass both its verify and, with DATA[i] =
   0, the final read.
5. Final read. After bit 7, a normal read loads TRIM as RWL falls. TRIM changes only then,
   never while the latches hold their preset, and it keeps its value when a run fails before
   this read. A word that differs from DATA ends the run with FAIL.

At the end of a run BUSY falls and DONE rises in the same cycle, with FAIL, FAIL_BIT and
FAIL_CODE, and FS_REQ, PGM, RWL and STROBE are low. A reset during a program pulse drops PGM
and FS_REQ together. FSOURCE then falls at its own rate, so PGM is still low before FSOURCE
leaves its program level, but the pulse is cut short and the next run's blank screen flags
a link that blew partly.

Fail codes
----------

=========  ========  ============================================================
FAIL_CODE  Name      Meaning (FAIL_BIT gives the bit)
=========  ========  ============================================================
0          blank     a blank-screen read found a link of the bit already blown
1          verify    the verify failed after the retry
2          opposite  the other link of the pair no longer reads intact
3          readback  the final normal read differs from DATA (lowest wrong bit)
=========  ========  ============================================================

FAIL_CODE and FAIL_BIT are 0 whenever FAIL is low.

Read timing
-----------

Both reads hold RWL for 1 ns after STROBE falls, and the next RWL follows 6 ns after RWL
falls. Every bench of the array reads with these figures (benches/timeline.py and
benches/margin_read.py take them from the same constants).

=============  ==================  ===========  ==========
read           RWL to STROBE, min  STROBE high  RWL high
=============  ==================  ===========  ==========
normal         6 ns                2 ns         9 ns
margin         30 ns               4 ns         35 ns
=============  ==================  ===========  ==========

The margin read is a tester mode and waits longer because each bit line carries 640 fF
(CBT and CBC in bl_load) against the latch's kick. The tested bit line settles through the
weak load and the link in parallel. A margin read held without a strobe at the threshold, on
the schematic at ss_hot, settled with a time constant of about 4 ns and was 0.3 mV from its
final value 24 ns after RWL rose. On the extracted column with the symmetric latch layout,
margin_read at ss_cold put the threshold 3.0 % above its DC crossing with STROBE at 24 ns and
2.5 % above it at 30 ns (and at 28 ns on the true side, rerun by hand), so the margin-read
minimum is 30 ns.

The margin read's STROBE also stays high twice as long as the normal read's. At the threshold
the bit lines differ by a fraction of a millivolt, and a StrongARM that has not decided when
SAE falls leaves DOUT at its preset, which is the fail value, so a short strobe moves the
threshold up by the input that the latch needs to decide in time. On the extracted column at
ss_cold the true side's threshold lay 7.9 % above its DC crossing with a 2 ns strobe and
0.4 % above it with 4 ns (margin_read's true side with STROBE at 24 ns, rerun by hand on the
extracted netlist that the CI run of commit 9d6d6cc simulated, before the latch's layout was
made symmetric).

Testbench
---------

benches/sequencer.py compiles the block, benches/efuse_array_model.sv and
benches/sequencer_tb.sv with Icarus (iverilog -g2012), runs them in vvp and prints the three
figures of the sign-off rows and two more. A compile error, a run that does not reach
$finish, or a figure line that is missing, garbled or printed twice makes the bench exit
non-zero.

The testbench holds two sequencers and connects one of them to the array model at a time,
while the other is held in reset. One has the default counts and runs a whole 0xA5 run with
200 us pulses at 100 MHz. The other has PGM_CYCLES = 10 and runs every other case, for
which the array model blows a link on 100 ns, and the whole bench takes about 2 s. The
testbench counts cycles and never wall-clock time.
Every case has a limit of 6000 cycles plus 16 times the sum of its sequencer's PGM_CYCLES
and LIMITER_START_CYCLES, and the whole run stops without figures after 30 such limits of
the short sequencer and one of the default one.

The array model holds the state of every link and blows one only at the end of a PGM pulse
of at least the case's minimum (200 us with the default counts, 100 ns with the short
pulse) with FSOURCE at its program level (3.0 V) throughout. FSOURCE ramps to 3.3 V in
200 ns after FS_REQ rises and to 0 V in 300 ns after it falls, and FS_ACK rises at 3.0 V and
falls below 50 mV. At the rise of RWL the model presets DOUT to the fail value (0
on every bit in a normal read, !DIN on bit A in a margin read), and it gives DOUT the
decision 1 ns after STROBE falls. A pair with both links intact or both blown reads 0 in a
normal read. The model counts and prints a violation, and leaves DOUT at its preset, for each
of these:

* a PGM pulse shorter than the case's minimum, PGM without FSOURCE at its program level, or
  PGM less than 2 us after FSOURCE reached that level;
* FS_REQ falling while PGM is high or in the same instant;
* a read with FSOURCE above 50 mV at the rise of RWL or STROBE;
* an RWL-to-STROBE gap below 6 ns (normal) or 30 ns (margin), or STROBE high for less than
  2 ns (normal) or 4 ns (margin);
* RWL falling less than 1 ns after STROBE, or rising less than 6 ns after the last read;
* A, DIN or MARGIN changing from 1 ns before RWL rises until STROBE falls, or from a clock
  cycle before PGM rises until a cycle after it falls;
* PGM with RWL high, or STROBE without RWL.

=========================================  ===================================================
Case                                       Expected
=========================================  ===================================================
0x00, 0xFF, 0xA5, 0x5A, fresh array        pass, TRIM = word, one pulse on each programmed link
0xA5 with the default counts at 100 MHz    pass, every pulse 200 us long
0xA5 at 10 MHz (1 us pulses)               pass
true link of bit 5 stuck (0xA5)            FAIL verify on bit 5 after two pulses
complement link of bit 2 stuck (0x5A)      FAIL verify on bit 2 after two pulses
a link that blows on the retry, each side  pass, two pulses on that link
second run without a reset (0xA5, 0x5A)    pass, TRIM changes once, from a5 to 5a
normal read of bit 2 inverted (0x5A)       FAIL readback on bit 2, TRIM = 5e
bit 6 (DATA 0) or bit 7 (DATA 1) loses     FAIL opposite on that bit
both links to one pulse
one link blown before the run, each side   FAIL blank, FSOURCE never requested
FS_ACK falls with FS_REQ while FSOURCE     FAIL verify on bit 0; only reads with FSOURCE high
takes 3 us to fall                         are counted as violations
reset while FSOURCE is high, then a run    outputs low at once, the run waits and passes
=========================================  ===================================================

Every case but the FSOURCE one must give no violation, no link may take a pulse that DATA
does not call for, and every PGM pulse must last its sequencer's PGM_CYCLES exactly. The
figures are these.

===============  ====================================================================
Figure           Meaning
===============  ====================================================================
failures         every wrong result, pulse count or TRIM change, and every violation
stuck_missed     stuck-link cases that did not end in FAIL verify on the stuck bit
reset_unknowns   output bits unknown at each falling clock edge and just after each
                 reset, from the first reset to the end, on both sequencers
pgm_high_ns      the shortest PGM pulse of the case with the default counts, in whole ns
limiter_wait_ns  the shortest time from FSOURCE reaching its program level to PGM, over
                 every case, in whole ns
===============  ====================================================================

The planted fault tests/faults/fuse_sequencer_no_opposite_read.patch leaves out the
opposite-link read, and the two cases of a pair that loses both links fail on it.

Routed logic
------------

flow/run.sh runs the PDK's stock OpenROAD flow on fuse_sequencer through detailed routing,
on two threads, with the kit's standard cells at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners. The clock is 10 ns (100 MHz, the top of the range) with 0.1 ns of
uncertainty, inputs and outputs are given 2 ns, and every cell and net is derated by 5 %
(0.95 early, 1.05 late). flow/report.tcl reads the routed design back, extracts its wires and
reports the worst setup and hold slack of each corner, and flow/logic_flow.py prints the
worse corner of each with the router's final violations and the antenna violations. The
flow writes only under build/flow, or under the sign-off's run folder.

Both corners share one extraction of the wires, with the derate on top, and the GDS and
the rule deck of the PDK are not run, so logic_flow.drc_violations counts the router's own
check and the antenna check. RSTN is timed as an input of the clock domain only up to the
reset synchroniser, whose release then reaches every other flip-flop on the clock.

With the 15-bit counter, synthesis gives 378 cells (6,956 um2). One run through
`signoff sim signoff/ditfusetrim.toml logic_flow -j 2` took about 80 s and gave a setup
slack of 5.64 ns (at the slow corner), a hold slack of 0.093 ns (at the fast corner) and no
routing or antenna violation.
