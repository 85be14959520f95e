Limiter's phase margin against its settling
===========================================

Failure
-------

The limiter's loop has its dominant pole on VPG and its next poles at the program gate
(the shifter's output PMOS into 0.5 pF) and at the mirror inputs. With 0.9 pF on VPG its
phase margin was 48 degrees at ff_cold and 3.6 V (loop broken at the program gate, .ac on
the schematic). With 5.4 pF it rose to 73 degrees, but the turn-on overshoot, slewed by 360
uA of mirrored current, was still above 40 mA 20 ns after PGM rose (47 mA at ff_cold, 51 mA
at ss_cold).

Fix
---

The pair runs in moderate inversion from a larger tail, so the mirrored current that slews
VPG grows to about 460 uA while the loop's unity-gain frequency stays near 25 MHz, and 1.4 pF
holds the margin. The limiter bench then gave 67 to 89 degrees and settling within 17 ns at
every corner and both FSOURCE levels on the schematic.
