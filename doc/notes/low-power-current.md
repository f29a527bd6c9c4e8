# Low-power quiescent current with the extracted core

With the core extracted, iq_lp read 25.02 uA at tt (iq bench, signoff sim), against 25 uA. The schematic read 24.86 uA.

## Cause

The enhancer tail went from 2.25 to 6 uA and the bleeder now sinks several times the pass device's off current, so the low-power range had only 0.14 uA in hand. The extracted core's junctions and wiring moved the pass gate and the bleeder's share by enough to use it up.

## Fix

The bleeder's shared sink went from 1 to 20 to 1 to 16 of its replica. iq_lp is now 24.0 uA. The low-power output at 0.1 mA and ff_hot still regulates within 0.1 %, because the three parked slices sit with their gates at VIN and leak less than the active ones.
