# Enhancer current arrived with the wrong phase

With Cin of 1 pF and Rin of 33 kohm, switching the enhancer on improved PSR at 1 MHz by only about 2.5 dB at the typical corner (fast range, 20 mA), and changing its gain moved PSR by less than 2 dB either way.

## Cause

The pair's gate (100 um² for matching) loads the high-pass node with about 0.8 pF, which pulled the corner down to about 1.9 MHz. At 1 MHz the injected current then led VIN by only about 30 degrees. We found the current that would cancel the output ripple by injecting a test current at the diode loads with VIN quiet (a one-off AC run on a copy of the top, not kept in the project): it must lead VIN by about 100 degrees in the fast range and 120 degrees in the low-power range, with 1.5 to 2.5 uA for each volt of ripple depending on the compensation. An injection 70 degrees away from that cannot cancel much, whatever its size.

## Fix

Cin was raised to about 5 pF, so the gate load no longer sets the corner, and Rin lowered to about 16 kohm. The tail went from 1 to 2.25 uA and the source resistors from 32 to about 5 kohm to restore the gain. The enhancer now improves PSR at 1 MHz by about 3 to 4 dB in both ranges (psr bench, with and without the enhancer, signoff sim, typical corner, worse of resistor and current-sink load). A 3 uA tail gained another 0.5 dB but cost accuracy in the low-power range (see the note on low-power mismatch).

## Still open

The injection still arrives about 25 degrees short of the phase that is needed, because it reaches VB through the EA's diode loads and output mirrors. psr_fast stays on the pending list. The next step is a path that injects at VB with less delay, or a high-pass that gives more lead.

## Since then

The enhancer now injects at PD, so its whole current reaches VB through the PMOS output mirror alone (see the note on supply rejection).
