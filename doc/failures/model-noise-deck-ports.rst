Model's latch-noise deck lost a port
====================================

Failure
-------

The model bench failed at every corner in the first whole run after the column gained its
PS port: ngspice refused its latch-noise deck with "Too few parameters for subcircuit type
column_split". That deck instantiates a copy of the column with two extra ports and was the
one column instance left without PS.

Fix
---

The deck gives the copy's PS port VSS, as every other latch deck does.
