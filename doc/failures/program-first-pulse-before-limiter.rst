First program pulse before the limiter started
==============================================

Failure
-------

Once the limiter supplied the program gates, the program bench at ss_hot measured 8.6 mA in
its first pulse against the 20 mA of the specification's row. Its pulse started 10 ns after
FSOURCE had reached its level, while the limiter was still enabling itself and VPG was still
rising from VSS.

Fix
---

The benches' program windows wait 200 ns after FSOURCE reaches its level before the first
pulse (benches/timeline.py), against a start-up of 49 to 71 ns in the limiter bench at every
corner on the schematic. The sequencer and the datasheet wait 2 us, the limiter's start-up
budget. The program bench then measured 25.8 mA at ss_hot.
