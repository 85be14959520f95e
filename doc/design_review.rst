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
       sequencer bench's case where FS_ACK falls with FSOURCE still high must end in FAIL
       (row sequencer_bench).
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
     - The sequencer waits for FS_ACK low and a settling count before any read, and
       margin-reads the opposite link after each verify (Program-and-verify sequencer,
       Procedure).
     - The sequencer bench's cases of both links blown by one pulse, for DATA 0 and 1 (row
       sequencer_bench), and the planted logic fault that skips the opposite-link read.
   * - The sequencer and the array share no PGM width, clock range or strobe delay, so a
       sequencer clocked too fast ends PGM before the program gate is up.
     - Moderate
     - The clock range (10 to 100 MHz), the PGM width and the hold of A and DIN are cycle
       counts of the sequencer (Program-and-verify sequencer, Clock and cycle counts), and
       its array model rejects short pulses and short strobe delays.
     - The sequencer bench, with 0xA5 at 10 MHz beside the runs at 100 MHz (row
       sequencer_bench).

Repairs after the first whole run
---------------------------------

A reading of the netlists, decks and waveforms of the first whole sign-off run, and a
review of the corners, layout, model and sequencer work, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The transient margin threshold sat 6.8 % below its DC crossing at ff_cold and 7.0 %
       above it at ss_hot, so the corners spread it 1.7 times as far as the operating
       points do, and the mismatch window had to fit in what was left above 2.0 kohm.
     - Serious
     - 640 fF on each bit line (CBT and CBC in bl_load) against the latch's kick, and a
       margin-read RWL-to-STROBE minimum of 30 ns for the slower settling (note: Margin
       threshold shifted in opposite directions at the process extremes).
     - Row margin_threshold_shift holds the shift within 3 % at every corner; the earlier
       row margin_kickback keeps its 10 %.
   * - A longer margin-read strobe found on the transistors would leave the sequencer and
       its array model accepting 6 ns.
     - Moderate
     - The margin-read minimum of 30 ns, and a margin-read STROBE of at least 4 ns, are
       written in the description Program-and-verify sequencer, section Read timing.
       benches/timeline.py and benches/margin_read.py take them from the same constants.
     - Every array bench and margin_read read with it, and the sequencer's margin-read
       strobe delay of 4 cycles gives 40 ns at 100 MHz. Its array model rejects a margin
       read strobed less than 30 ns after RWL (row sequencer_bench).
   * - Changing margin_kickback from 10 % to 3 % would revise a limit in place.
     - Moderate
     - A new row, margin_threshold_shift, at 3 %; margin_kickback stays at 10 %.
     - Both rows run on margin_read at every corner.
   * - CI ran `signoff run` on signoff/ditfusetrim.toml alone, so a drawn block's own
       configuration would never be judged.
     - Moderate
     - .ci/run runs every configuration in signoff/ (not the limits files), whole and side
       by side, and fails if any of them fails.
     - .ci/run.
   * - ctrl_decode had no row, so its deck ran in no sign-off.
     - Moderate
     - Row control_decode, at most 0 wrong decodes, at every corner.
     - ctrl_decode.
   * - supply_order started the shifter latches with .ic under alterparam, and no run
       showed that each run started in the state it names.
     - Moderate
     - The deck writes every shifter's latch difference at the first time point of each
       run, and the measurement prints it and fails the bench where a run starts in the
       wrong state.
     - supply_order (rows supply_order_links and supply_order_gates fail with it); tests of
       the measurement in tests/test_measure.py.
   * - The sign-off's reltol=2e-3 was looser than ngspice's default, and read_normal at a
       crossing outside the five corners stopped on "Timestep too small".
     - Moderate
     - reltol=1e-3 for every bench, and Gear integration since the bit-line capacitors
       stopped trapezoidal runs again (note: Transient runs stopped while latches switched).
     - The whole sign-off run and the crossings record (Corner crossings).
   * - Six array decks repeated the same supplies, pin drivers, DOUT loads and macro
       instance, so a change to the rig had to be made six times.
     - Minor
     - benches/array_rig.sp holds the rig; each deck keeps only its own sources, links and
       measures.
     - Every array bench.
   * - About 70 CPU-min were left under the 30 minutes of CI before the mismatch rows, the
       DC bench, the faults, the tighter reltol and the extraction.
     - Moderate
     - A budget for each bench in the record Bench CPU time, written by
       scripts/cpu_time.py beside each bench's measured time. The configurations run side
       by side, and the crossings and the spread records run outside CI. After a whole run
       of 46 minutes, the blank screen became a bench run once a corner, the supply-order
       cases run side by side, and the latch offset search takes 20 ps steps (note: Whole
       sign-off over its 30 minutes). The next whole run on a clean clone took 28 min 43 s;
       of 37b1b09, 30 min 15 s, of 8898975 28 min 58 s and of 40a7d76 31 min 29 s, with the
       same benches; the row ci_time stays open in signoff/pending.
     - The record Bench CPU time, renewed from the last whole run, and the time of each
       whole run in the note Whole sign-off over its 30 minutes.
   * - With only the three leaves listed, nothing ran DRC or LVS on the column's wiring and
       the array simulated the schematic's estimated bit-line wires, so a swapped BL and
       BLB at the latch would have passed.
     - Serious
     - The column is the drawn block. It is listed with its layout in place of its leaves in
       signoff/ditfusetrim.toml, so every array bench simulates its extraction, and it has
       its own analog configuration, signoff/column.toml. The leaves and the column lost
       their estimated wire loads.
     - DRC, LVS and extraction of the column in both configurations; the rows of
       signoff/column.toml (DC margin threshold of the column alone at tt, ss_hot and
       ff_cold, LU.b and wide-line spacing by scripts/layout_rules.py); the planted layout
       fault (a missing substrate tie) and circuit fault (a short across two weak-load
       units) in tests/faults.
   * - A latch decision that started late could be sampled mid-rail: with FSOURCE left at
       0.2 V, DOUT[3] was at 0.93 V 0.5 ns after STROBE fell in one whole run.
     - Serious
     - The first buffer stage of each StrongARM output is a NAND with SAE, so the SR latch
       is set only while SAE is high and a decision after SAE falls keeps the preset, the
       fail value of a margin read. The SR latch writes both sides at once and is sized to
       resolve a short set pulse (notes: Late latch decision in a read with FSOURCE left at
       0.2 V, SR latch too slow to resolve a short set pulse).
     - latch_late at ss_cold, strobes cut 2 ps to 0.2 ns either side of the width at which a
       read turns, from both presets (row late_decision). It counted one bad sample on the
       first drawn latch and none on the schematic and on the symmetric layout.
   * - The first drawn latch had a systematic offset of -2.98 mV at tt (0.05 mV on the
       schematic), which put the two sides' margin thresholds about 5 % apart on the
       extracted column.
     - Serious
     - The latch's routing is mirror-symmetric net by net, with equal spans and neighbours
       for every pair of nets (note: Latch offset from asymmetric routing). The offset is
       0.05 mV on the extraction.
     - latch_offset on the column (row latch_offset), margin_read on both sides (rows
       margin_threshold_shift and margin_kickback).
   * - A margin-read decision that is still running when SAE falls keeps the fail value, so
       a 2 ns strobe moved the margin threshold up, by 7.9 % at ss_cold on the extracted
       column, where the drawn latch decides slower than the schematic.
     - Serious
     - The margin read's STROBE stays high for at least 4 ns and rises 30 ns after RWL or
       later (description Program-and-verify sequencer, section Read timing; note: Margin
       threshold shifted in opposite directions at the process extremes).
     - margin_read at every corner (row margin_threshold_shift, 2.49 % at ss_cold on the
       extracted column).
   * - The latch offset search strobed for the normal read's 2 ns, and on the extracted
       column at ss_cold a step a few mV from the offset was still being decided when SAE
       fell, so the bench stopped in every mismatch sample there and at the crossing
       ss_cold_rlow.
     - Moderate
     - The offset searches strobe for 4 ns, the margin read's minimum, whose threshold the
       offset sets; the reads 10 mV either side, the high-input reads and the decision time
       keep 2 ns (note: Offset search stopped at ss_cold).
     - latch_offset (row latch_offset at tt; 40 samples at ss_cold and the six crossings run
       through `signoff sim` and `make crossings`); tests of the deck's strobe in
       tests/test_latch_offset.py.
   * - A slip that halves Rref moves the model's threshold and the transistors' together
       (3 x 0.55 = 1.65 kohm), so model_agreement stays met, and the misread row is a
       stretch row that never fails.
     - Serious
     - A project row, model_threshold, holds the model's own threshold from the column's
       operating points to 2.0 to 5.0 kohm at every corner.
     - model_threshold at every corner, and the planted fault
       tests/faults/ref_leg_short_strings.patch, which ties the middle node of each string
       of the reference leg to FSOURCE, so that Rref halves and the row fails.
   * - The transistor threshold of the model bench costs about 150 CPU-s a corner at 7
       bisection steps on both sides, and a run without samples loads no mismatch models.
     - Moderate
     - The model bench bisects the true side alone to about 2 %, and takes the offset and
       threshold sigmas from each device's sensitivity times the kit's mismatch
       coefficient (Read model).
     - model at every corner (row model_agreement), about 200 CPU-s a corner in runs
       through `signoff sim` at tt, ss_cold and ff_cold.

Program side and supply order, second release
---------------------------------------------

A reading of the extracted column, its decks and waveforms, with supply_order's decks rerun
on fast FSOURCE edges, found the cases below on the program side.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sequencer's pulse was 100 ns and the datasheet said that a link blows within
       20 ns, a property of the benches' fuse model, while the reference paper programs for
       200 us. Over so long a pulse the link heads, the NT strip and the drain fingers
       carried 23 to 76 times the PDK's DC figures, and the link current followed the corner
       from 27 to 56 mA.
     - Serious
     - program_limiter holds the link current to 25 to 40 mA from VDD/10 across an rppd
       sense resistor, the program devices grew to 140 um for its headroom at ss_hot, the
       sequencer's default pulse is 200 us with a 2 us wait for the limiter, and the program
       path but the link heads is drawn to the DC figures at 40 mA (Column layout, Program
       path).
     - limiter and limiter_loop at every corner with FSOURCE at 3.0 and 3.6 V (rows
       limiter_window_low, limiter_window_high, limiter_settling, limiter_peak,
       limiter_phase_margin, limiter_start, limiter_idle, limiter_off_fsource,
       limiter_off_vdd), the planted fault tests/faults/program_limiter_no_compensation.patch
       (caught by limiter_phase_margin), the sequencer bench (rows program_pulse_width and
       limiter_start_wait), and the column's path rows in signoff/column.toml.
   * - supply_order ramped FSOURCE over 1 us only. With FSOURCE stepped in 10 ns and 100 ns
       and VDD absent, the program gates rose to 0.76 and 0.98 V at sf_cold and 0.59 and
       0.60 V at ff_cold from shifter state 1.
     - Serious
     - The level shifters run from VPG, which the limiter holds at VSS while VDD is
       missing, supply_guard couples NOVDD to FSOURCE through 0.86 pF so that the hold-off
       clamps follow a fast edge, and bleeders start each program gate and VPG at VSS (note:
       Program gates lifted by a fast FSOURCE edge).
     - supply_order at tt, sf_cold and ff_cold with FSOURCE stepped in 10 ns and 100 ns from
       both shifter states (rows supply_order_fast_gates and supply_order_fast_links); the
       datasheet gives 10 ns as the fastest edge shown safe.
   * - The extraction holds capacitance only and program.sp fed each FT through 1 ohm, so the
       program current rows saw none of the drawn path's contacts, vias and fingers, nor the
       FSOURCE strap. Every VSS piece touched the substrate, so LVS could not see an open
       join on the program return.
     - Moderate
     - scripts/program_path.py computes the drawn path's resistances from the layout's
       widths and cut counts with the PDK's sheet and via resistances, and the program,
       limiter and array benches feed every link through them and a stated 0.33 ohm FSOURCE
       strap (benches/program_feed.sp). The program devices' sources are a net of their own,
       PS, and the project's layout checks join VSS, PS, FT and FC through metals and cuts
       alone.
     - program (rows program_current and program_peak) and limiter; the layout check's row
       metal_joins in signoff/column.toml, with a hand-made case of a broken VSS join in
       tests/cases/layout_rules that must fail.
   * - The whole sign-off took about 207 CPU-min of user time, about 105 minutes on a 2-core
       machine against CI's 120, with new benches to come.
     - Moderate
     - fsource_read and supply_order run on a one-column rig with its control, shifters,
       guard, reference and limiter (benches/column_rig.sp), the limiter's rows run on one
       column, and the whole of .ci/run has a budget of 200 CPU-min of user time.
     - The record of bench CPU times from the last whole run (Bench CPU time).
   * - The rsil model warned of current density above jmax at a read, and nothing bounded
       how long RWL stays high.
     - Minor
     - The warning compares with the R3 model's default jmax, which the PDK does not set.
       A read held high keeps every element of the drawn read path below half of its DC
       figure, so the datasheet gives no limit on the RWL high time and says why.
     - read_current at ff_cold (row read_current), and the datasheet's timing table.
