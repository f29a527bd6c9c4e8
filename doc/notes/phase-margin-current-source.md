# Phase margin with a current-source load

The loop bench's only current sink used to be an NMOS mirror of 1 to 100 whose 1000 um output device has its gate held by a 10 um diode. Near the crossover the output device's Cgd drives that weakly held gate, so the sink damps the output like a few hundred ohms, and the bench's two regulator copies shared its gate. With a DC current source beside it, pm_fast read 44.9 degrees at ss_cold (5 mA, no external capacitor) and 33.6 degrees at ss, 1.95 V, -40 C with the passives high (20 mA), where the mirror had given 50.3 and 39.3 (signoff sim of the loop bench on commit 0a09566 at the five corners and at the crossings).

## Cause

At 20 mA, cold and at 1.95 V the pass device's gm/gds and every weak-inversion gm are at their highest, and the local loop through Cc crosses over near 35 MHz. At ss, 1.95 V, -40 C (DC source, 20 mA, no external capacitor) the crossover sat at 35.7 MHz, where the follower gave -12 dB and -58 degrees, the pass device into the output node -64 degrees (its pole near 30 MHz with nothing to damp it) and the return through Cc, the cascode and R1 another -24 degrees. Above the current-buffer pole (about 2 MHz) the return is flat at the cascode's gm times R1, and the R1-C1 zero near 2.4 MHz flattens the loop gain from 2 to 10 MHz (21 dB at 1 MHz, 13 dB at 10 MHz), so the crossover lands past both the gate pole and the output pole.

## What was tried

The figures below come from scratch decks built from the design netlists with the changed sizes (not kept): the loop bench's VB-break copy alone, with the extracted core and 16 DC-source cases, and the psr bench's enhancer-on copy. They agree with the loop bench to 0.1 degree where both ran.

1. R1 and Cc alone. R1 of 10 squares raised pm_fast by about 7 degrees (41.0 at ss, 1.95 V, -40 C), but psr_fast fell to -23.7 dB at ff_hot_1v6. The loop gain at 1 MHz hardly moved (8.0 against 7.9 dB there), so the loss is in the phase of what C1 couples from VIN into VB. Cc of 80 um brought psr_fast back to -25.1 dB, and pm_lp then fell to 42.4 and 41.6 degrees at tt and at ss, 1.6 V, 105 C, both with the passives low. R1 of 11.5 squares with Cc of 74 um is the balance that landed (see Fix).
2. A narrower cascode (2/1 um instead of 8/1 um) lowers its gm by moving it out of weak inversion, and gave pm_fast of 48 degrees at the cold 1.95 V crossings. X fell to 65 to 87 mV, the right mirror left saturation and VOUT read 1.125 to 1.169 V at 20 mA. Not kept.
3. A capacitor CX from X to VSS, which with Cc divides X and so lowers the cascode's effective gm above the current-buffer pole without moving X. In both ranges, 2.5 pF gave pm_fast +7 degrees and pm_lp -6 degrees, and 5 pF +13 and -10 degrees. Switched in with the fast range through an NMOS switch, 7 pF with Cc 13.4 pF, R1 of 13 squares and C1 15.1 pF gave at least 45.4 degrees fast and 47.1 degrees low power at the eight corners and crossings where the loop is weakest, with psr_fast at ss_cold down to -24.8 dB from -28.1 dB. The switch, CX, its hold resistor and an inverter are five new devices, and they change signoff's fixed-seed mismatch draw for every device after them. A signoff run of that version read vout_low_mismatch -3.35 % at ff_hot against ±3 %. Without CX the mismatch rows at ff_hot read +2.56 and -2.46 % with signoff's own draw (signoff run on commit 5ee2420), +2.61 and -2.39 % with `--seed 1` and +2.85 and -3.12 % with `--seed 3` (signoff sim of the accuracy bench at ff_hot on the same commit), so the rows are marginal at ff_hot with or without CX, and CX waits until they have margin. An independent review of the switched CX (with the source resistors of attempt 4) also found that X sits 26 mV lower in the fast range than where the hold resistor keeps the open plate, so closing the switch dips VOUT by 23 mV instead of 13 mV at tt and 2 mA, and that a RANGE-switched compensation capacitor makes the error amplifier less plain.
4. Source resistors of 8.9 kohm on the input pair. Near 1 MHz the path through FB is about as large as the one through Cc and lags it by some 60 degrees, and at light load that is where the loop crosses over. They gave 1 to 4 degrees at light load, and raised accuracy's mean plus three sigma at ss_cold to 2.96 % from 2.53 %. Not kept.
5. A larger FB capacitor, which lowers the FB path near 1 MHz without touching DC, gave 3 to 6 degrees at light load, and psr_fast at ss_cold fell to -23.6 to -24.4 dB. Not kept.
6. An output-stage mirror ratio of 1.5 instead of 2 (both NMOS mirrors, PD to PU kept at 2) lowered the cascode's gm and the FB path together, and pm_lp fell to 43 to 45 degrees at light load with psr_lp at -20.4 dB at ff_hot_1v6. Not kept.

## Fix

R1 is 11.5 squares (was 12) and Cc 74 um square, about 11 pF (was 9.8 pF). No device is added, so signoff's mismatch draws are those of before. The five corners then hold pm_fast at 46.0 degrees (ss_cold, DC source, 5 mA, no external capacitor) and pm_lp at 51.0 degrees (tt, DC source, 0.1 mA, 100 pF), with psr_fast at -25.2 dB (ff_hot_1v6) and psr_fast_load at -24.9 dB (ff_hot) (signoff run on commit 5ee2420). With the DC source at 20 mA the crossings still read 35.3 degrees at ss, 1.95 V, -40 C with the passives high, 36.5 at ff, 1.95 V, -40 C with the passives high, 41.0 at tt, 1.95 V, -40 C, 44.0 at tt with the passives high and 44.1 at ss, 1.95 V, 105 C with the passives high, and they stand in the pending list (make crossings on commit 5ee2420, *Crossings*).

## The loop bench's break

The bench broke the loop with 1 MH in line and 1 F to the test source. Single-copy decks built the same way returned noise above 10 MHz at tt, 1.95 V, -40 C (no crossover), and with other pivot tolerances margins of several hundred degrees in other cases. Each driven side now follows the other at DC through a buffer and a 1 Mohm, 1 F low-pass and takes the test signal on top. The figures agree with the old break to 0.01 degree where it gave a sane answer, and no case has failed since.
