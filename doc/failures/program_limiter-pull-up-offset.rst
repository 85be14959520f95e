Limiter's fixed pull-up set an offset
=====================================

Failure
-------

With a fixed pull-up current on VPG against a pull-down that mirrored the reference side of
the pair, the loop balanced where the mirrored current met the fixed one. The two ratios
differed by about a quarter, and the pair, in strong inversion, needed 88 mV of input to
steer that far, so at tt the sense drop settled at 32 mV in place of 120 mV and the link
carried 8.5 mA (limiter bench on the schematic).

Fix
---

The pull-up is a mirror of the sense side, so the loop balances where both halves of the
pair carry equal currents, whatever the mirror ratio. The sense drop then settled within
2 mV of VDD/10 at tt and ff_cold.
