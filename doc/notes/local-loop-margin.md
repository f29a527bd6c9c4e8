# Local loop margin with a current-sink load

The first compensation (Cc about 7 pF, C1 about 3 pF, R1 about 10 kohm) gave 23 degrees of margin at 20 mA with 100 pF external when the load was a transistor current sink, and 41 degrees with a resistor of the same current (signoff sim, typical corner, loop broken at VB).

## Cause

A resistor adds 16.7 mS at the output at 20 mA, which damps the output pole. A current sink adds almost nothing, so the output pole falls to gds/C, near 12 MHz with 100 pF external. The local loop through Cc crossed over near 30 MHz, above that pole and the gate-node pole, with a flat stretch above the R1-C1 zero that kept its gain up to there.

## Fix

Cc was raised to about 9.8 pF, C1 to about 7.2 pF and R1 lowered to about 3.3 kohm, which cuts the local loop's gain above a few MHz. The worst case is now 50 degrees in the fast range and 49 degrees in the low-power range. The loop, psr and load_step benches run both kinds of load and report the worse one.

## Cost

The same change lowers the loop gain at 1 MHz, so PSR in the fast range fell from about -24.6 dB to -21.7 dB. A sweep of Cc, C1 and R1 (signoff sim at the typical corner on copies of the project with the changed sizes, not kept) found no point with 45 degrees in both ranges and better than about -23 dB in the fast range.
