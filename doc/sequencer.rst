Program-and-verify sequencer
============================

The fuse_sequencer block is not built yet. Its rows in the sign-off configuration stand in
signoff/pending until it is. This page holds the rules that the block must keep, so that
it is designed against them from the start.

Production procedure
--------------------

The sequencer screens the array blank, programs one bit at a time with a margin-read verify,
retries a bit that fails its verify once, and then raises FAIL with the bit in FAIL_BIT.

Rules
-----

* Before any read, the sequencer waits for FS_ACK low, where FS_ACK low means that FSOURCE
  is below 50 mV, and then for a settling time given as a cycle count. A run that is reset
  while FSOURCE is high therefore cannot start its blank screen on a supply that is still
  falling.
* After each verify of a link, the opposite link of the same pair is margin-read as well,
  and the bit is flagged unless that link still reads intact. A pair with both links blown
  (a reset or level-shifter defect) otherwise passes the blank screen on the preset value
  and passes its verify, and reads back as 0.
* The clock period lies in a stated range, and every pulse is a cycle count. PGM stays high
  for at least 100 ns, which covers 50 ns for the level shifter to bring the program gate to
  FSOURCE at sf_cold and 20 ns for the link to blow, with margin. A, DIN and MARGIN are
  stable from 1 ns before RWL until STROBE falls, and from one cycle before PGM rises until
  one cycle after it falls. In a normal read STROBE rises 6 ns after RWL or later, and in a
  margin read 30 ns after RWL or later and stays high for at least 4 ns, whatever the clock
  (see Read timing below).
* PGM falls before FSOURCE is released, and FSOURCE is requested (FS_REQ) only after VDD is
  valid.
* The Icarus model of the array that surrounds the sequencer's testbench rejects a PGM pulse
  shorter than the minimum, an RWL-to-STROBE gap shorter than 6 ns in a normal read or
  shorter than 30 ns in a margin read, and a margin-read STROBE shorter than 4 ns, so that a sequencer that breaks these rules fails its
  own bench.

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
