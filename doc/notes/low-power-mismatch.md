# Mismatch in the low-power range

With a 3 uA enhancer tail and the EA tail switched four to one, the highest VOUT over 30 mismatch samples reached 5.0 % at three sigma at the typical corner (accuracy bench), against ±3 %.

## Cause

The enhancer's pair is not switched by RANGE, so in the low-power range its 1.5 uA for each side flowed through the EA's diode loads next to only 0.5 uA from the EA pair. Every mirror's mismatch is a current error in proportion to the diode current, while the EA pair corrects it with a transconductance in proportion to its own current. The diode loads, the left NMOS mirror and the PMOS output mirror therefore counted about four times at the input, which is the effect that the design review's finding 5 warned of, made worse by the larger enhancer tail.

## Fix

The EA keeps 2 uA of tail in the low-power range (two of its four units parked instead of three), and the enhancer tail came down to 2.25 uA with Rin raised to about 16 kohm to keep its gain. The highest VOUT is now +2.4 % at three sigma and the lowest -1.4 %, and iq_lp is 23.6 uA (signoff sim, typical corner). A PMOS output mirror of standard-VT devices was also tried for its lower gm/ID (signoff sim on a copy of the project, not kept). It matched better but could not lift VB high enough, and VOUT rose by 6 % at light load.
