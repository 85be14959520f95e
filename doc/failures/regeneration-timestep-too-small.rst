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
