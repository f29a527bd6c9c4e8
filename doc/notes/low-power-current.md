# Low-power quiescent current with the extracted core

With the core extracted, iq_lp read 25.02 uA at tt (iq bench, signoff sim), against 25 uA. The schematic read 24.86 uA.

## Cause

The enhancer tail went from 2.25 to 6 uA and the bleeder now sinks several times the pass device's off current, so the low-power range had only 0.14 uA in hand. The extracted core's junctions and wiring moved the pass gate and the bleeder's share by enough to use it up.

## Fix

The bleeder's shared sink went from 1 to 20 to 1 to 16 of its replica. iq_lp is now 24.0 uA. At 0.1 mA and ff_hot the low-power output reads +0.08 % at 1.6 V and +0.55 % at 1.95 V (accuracy bench, signoff sim at ff_hot with the core extracted), well inside the 3 % of vout_high.
