Design review
=============

The design review of the plan found the faults below, each as a concrete failing case. A
second set of cases came from a later reading of the plan and the specification, with
nothing simulated. The table gives the severity, the fix that was built or the reason for
none, and the bench or test that covers the case. Benches are
run through the sign-off configuration signoff/ditfusetrim.toml, and their rows are listed
in signoff/pending until they are met.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A NAND SR latch behind a StrongARM that resets to VSS forces both outputs high after
       every strobe, so DOUT never holds and a blank screen with DIN = 1 fails.
     - Serious
     - NOR SR latch in sense_latch, whose hold state is the StrongARM's reset state.
     - read_normal and patterns sample every DOUT after STROBE falls and again before the
       next RWL. patterns checks that the seven unselected bits hold through every margin
       read (rows normal_read, patterns_typical, patterns_corners).
   * - FSOURCE rising to 3.3 V with VDD at 0 leaves the level shifter's latch to settle on
       its node capacitances, so PD can reach FSOURCE and both links of a pair can blow.
     - Serious
     - supply_guard pulls NOVDD up to FSOURCE while VDD is missing, and NOVDD drives
       hold-off clamps on each shifter's OUT and latch node.
     - supply_order on the whole array with a bench fuse on every link, each shifter
       started in both states, at tt, sf_cold and ff_cold (rows supply_order_links and
       supply_order_gates). The shifter bench prints pd_max_v for one pair.
   * - A verify with FSOURCE still at 0.3 V keeps every read device below threshold, the
       latch never evaluates, and DOUT keeps DIN from the previous blank-screen read.
     - Serious
     - Every strobed latch is preset to its fail value at the rise of RWL (PRE and PVAL from
       efuse_ctrl: !DIN in a margin read, 0 in a normal read). The datasheet requires
       FSOURCE at most 50 mV when RWL rises.
     - fsource_read at tt and ss_cold with FSOURCE held at 0.1, 0.2, 0.5 and 3.0 V, where a
       result must be the correct value or the fail value (row fsource_left_high). The
       sequencer case is not built yet.
   * - FSOURCE falling while PGM is still high leaves PD floating near 0.5 V, and the
       program device then leaks in parallel with the link and raises the verify threshold.
     - Moderate
     - An hv clamp from OUT to VSS in each level shifter, gated by the lv inverse of IN.
     - program, with a pulse whose FSOURCE falls before PGM followed by margin verifies of
       a link above the threshold and of an open link, at ss_hot and ff_cold (rows
       program_gate_released and program_then_verify).
   * - The two bit lines of a margin read see source impedances of about 3:1, so the
       StrongARM's kickback leaves the tested side high at the decision and moves the
       threshold below k times Rref.
     - Serious
     - bl_load switches a capacitor onto the reference-side bit line in a margin read, so
       that both bit lines settle with the same time constant, and sense_latch carries a
       MIM capacitor from each input to the inverse strobe that takes back the gate charge
       of the input pair.
     - margin_read prints rth_kohm beside the DC crossing rth_dc_kohm at every corner, and
       their difference in percent (rows margin_threshold, margin_edges,
       margin_threshold_dc and margin_kickback, at most 10 %). The model's agreement row
       is not built yet.
   * - About 390 CPU-min of benches would exceed the CI time on two cores.
     - Serious
     - The patterns bench programs all eight bits in one FSOURCE window with 40 ns pulses
       and a fast bench fuse. margin_read runs on one column. The production order of
       one bit at a time belongs to the sequencer bench.
     - The CPU time of every bench run of the sign-off is kept in the note Bench CPU time.
   * - A 120 um program device draws 75 to 86 mA at ff_cold against straps sized for 70 mA.
     - Moderate
     - An 80 um program device, with straps and the VSS return sized for the 110 mA bound.
     - program prints the peak link current at ff_cold (row program_peak, at most 110 mA).
   * - Equal PMOS switches in the weak and strong legs pull the load ratio 6 % low, and
       2 um2 rhigh units give sigma(k) of about 3.9 %.
     - Moderate
     - The strong switch is three weak-switch units in parallel, and every rhigh unit is
       33 um2.
     - margin_read compares rth_kohm with the DC crossing at every corner. The mismatch
       spread of the threshold is not built yet and stands in signoff/pending.
   * - A pair whose both links are blown (a reset with FSOURCE high, or a level-shifter
       defect) never evaluates, so the blank screen and the verify pass on preset values and
       the part reads 0.
     - Serious
     - The sequencer must wait for FS_ACK low before any read and must margin-read the
       opposite link after each verify (Program-and-verify sequencer, Rules).
     - Not built yet; the case stands in signoff/pending.
   * - The sequencer and the array share no PGM width, clock range or strobe delay, so a
       sequencer clocked too fast ends PGM before the program gate is up.
     - Moderate
     - The rules for the clock range, the PGM width and the hold of A and DIN are stated in
       the description Program-and-verify sequencer, section Rules, and the sequencer's
       array model must reject short pulses.
     - Not built yet; the case stands in signoff/pending.
