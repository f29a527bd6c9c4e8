# Bleeder at ff and 105 C

With the bleeder mirrored 1 to 30 from its replica, VOUT rose to 1.44 V at 1 mA in the fast range at ff_hot (function bench).

## Cause

The bleeder sank about 0.85 times the pass device's off current at ff_hot (a one-off operating-point run of the bleeder and four pass slices, not kept), because its replica runs at a larger VSD than the pass device and its mirror leaves weak inversion there. The pass gate also cannot reach VIN exactly, so the four active slices leak about twice their off current at light load. One active slice with three parked ones at VIN leaks about 1.3 times.

## Fix

The bleeder sinks 1 to 40 of its replica in both ranges, and another 1 to 35 through a switch on ON2 in the fast range. That covers the fast range at ff_hot while adding only about 1 uA to the low-power quiescent current at the typical corner. It is not enough on its own (see the note on gate headroom).

## Since then

With the pass device at L = 0.4 um and 7 mm, the replica is a tenth of it (700 um, L = 0.4 um) and is mirrored 1 to 16 in both ranges and another 1 to 120 in the fast range. The replica runs at a larger VSD than the pass device and leaks about twice as much per micrometre, so the sink is several times the pass device's off current. At ff and 105 C it sinks milliamperes, which only the typical quiescent-current rows bound.
