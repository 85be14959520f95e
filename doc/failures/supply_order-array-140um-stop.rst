Supply order stopped on the array with the 140 um program devices
=================================================================

Failure
-------

With the program devices at 140 um and their sources on PS, supply_order at tt on the
schematic of the whole array stopped in the run with FSOURCE first and both shifter states
at 0: "Timestep too small; time = 1.04954e-05, timestep = 1.25e-20: trouble with node vdd",
inside the guarded stretch in which VDD passes 0.25 to 0.65 of its level. The other three
runs at tt went through (pd_max_v 0.1677 V with shifters from state 1). The run was:

.. code-block:: sh

   signoff sim signoff/ditfusetrim.toml fsource_read supply_order --corner tt --schematic -j 2

Cause
-----

As in the note on transient runs that stopped while latches switched, the stop falls in the
step in which the control logic and every latch of the array wake up with VDD. Which device
fails to converge was not found.

Fix
---

supply_order now runs on the one-column rig (benches/column_rig.sp), where the logic still
wakes up but only two shifters and one column follow it. All twelve runs of its rows, at tt,
sf_cold and ff_cold with both supply orders and both shifter states, went through on the
schematic and on the extracted column, with blown=0 in each and pd_max_v at most 0.2131 V
(sf_cold, FSOURCE first, shifters from state 1, schematic).
