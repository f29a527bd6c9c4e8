# Output rises at no load

With no external load the output settles near 1.21 V in both ranges at the typical corner (iq bench, signoff sim), where the loop should hold 1.20 V.

## Cause

The pass device must be almost off at no load. Its gate can come no closer to VIN than the pull-up's saturation voltage (about 0.1 V), and at VSG = 0.1 V the 5.5 mm lvt device conducts several tens of microamperes. The divider (1 uA) and the bleeder (about 4 uA in the low-power range and 7 uA in the fast range at the typical corner) take less than that, so VOUT rises until the pass device runs out of VSD.

## Status

Not fixed. The specification's accuracy starts at 0.1 mA, where the output regulates, and the iq rows are met at no load. Raising the bleeder to cover this would cost tens of microamperes at the typical corner, more than the low-power budget allows. The datasheet must state the 0.1 mA minimum load.

With the present pass device (7 mm at L = 0.4 um) and bleeder, the iq bench reads 1.207 V in the fast range and 1.197 V in the low-power range at no load at tt, 1.206 and 1.199 V at ss_cold, and 1.212 and 1.213 V at ff_hot (signoff sim of the iq bench at each corner, core extracted).
