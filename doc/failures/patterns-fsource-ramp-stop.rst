Pattern bench stopped on the FSOURCE ramp at sf_cold
=====================================================

Failure
-------

With the limiter in the array, all four pattern runs at sf_cold stopped at 12.39 ns with
"Timestep too small ... trouble with node vdd", just as FSOURCE reached 3.6 V at the end of
its 10 ns ramp, while the limiter enabled itself, VPG rose from VSS under sixteen shifters
and the supply guard's capacitor lifted NOVDD. The same deck cut short at 40 ns ran through,
so the stop depends on the path of the time steps, not on the circuit alone.

Fix
---

The benches ramp FSOURCE in 50 ns (benches/timeline.py, FSOURCE_RAMP), still far faster
than a tester supply and well before the first pulse, which waits 200 ns. The run then
went through in 146 CPU-s. Keeping the 10 ns ramp with trtol=3 also went through, in 163
CPU-s. A 10 ns FSOURCE edge with VDD absent stays covered by supply_order.
