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
  margin read 24 ns after RWL or later, whatever the clock (see Read timing below).
* PGM falls before FSOURCE is released, and FSOURCE is requested (FS_REQ) only after VDD is
  valid.
* The Icarus model of the array that surrounds the sequencer's testbench rejects a PGM pulse
  shorter than the minimum, and an RWL-to-STROBE gap shorter than 6 ns in a normal read or
  shorter than 24 ns in a margin read, so that a sequencer that breaks these rules fails its
  own bench.

Read timing
-----------

Both reads hold RWL for 3 ns after STROBE rises, and the next RWL follows 6 ns after RWL
falls. Every bench of the array reads with these figures (benches/timeline.py and
benches/margin_read.py take them from the same constants).

=============  ==================  ===========  ==========
read           RWL to STROBE, min  STROBE high  RWL high
=============  ==================  ===========  ==========
normal         6 ns                2 ns         9 ns
margin         24 ns               2 ns         27 ns
=============  ==================  ===========  ==========

The margin read is a tester mode and waits longer because each bit line carries 640 fF
(CBT and CBC in bl_load) against the latch's kick. The tested bit line settles through the
weak load and the link in parallel. A margin read held without a strobe at the threshold, on
the schematic at ss_hot, settled with a time constant of about 4 ns and was 0.3 mV from its
final value 24 ns after RWL rose.
