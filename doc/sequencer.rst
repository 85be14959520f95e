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
  one cycle after it falls. STROBE rises 6 ns after RWL or later, whatever the clock.
* PGM falls before FSOURCE is released, and FSOURCE is requested (FS_REQ) only after VDD is
  valid.
* The Icarus model of the array that surrounds the sequencer's testbench rejects a PGM pulse
  shorter than the minimum and an RWL-to-STROBE gap shorter than 6 ns, so that a sequencer
  that breaks these rules fails its own bench.
