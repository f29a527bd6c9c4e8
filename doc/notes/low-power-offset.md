# Systematic offset in the low-power range

The first EA left VOUT at 1.220 V at 2 mA in the low-power range, 1.6 % high, against 1.204 V in the fast range (signoff sim, typical corner, function bench).

## Cause

The two current paths from the diode loads to VB did not have the same gain. The right NMOS mirror works into the cascode source at about 0.19 V, while the left one drove the PMOS diode at about 0.5 V, and the PMOS mirror (pfet_01v8, L = 8 um) ran at 1.3 V on its diode against 0.8 V at VB. The pull-up path came out 7 % short. In the low-power range the enhancer's constant 1 uA in the diode loads does not take part in the balance, so the EA pair needs a larger imbalance to make up the difference.

## Fix

The left NMOS leg was cascoded like the right one, so both mirrors see the same VDS, and the PMOS mirror became pfet_01v8_lvt. The accuracy bench now reads +0.79 % and +0.12 % as the highest and lowest VOUT over both ranges from 0.1 mA to full load (signoff sim, typical corner).
