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

Attempts 7 to 9 used the same kind of scratch decks, built from signoff's run folders of commit db99060 (five corners) and commit 5ee2420 (crossings), which hold the same circuit: the VB-break copy with nine cases (fast range DC source at 20 mA with 0 and 100 pF, 5 mA with 0 pF, 1 and 0.1 mA with 100 pF, resistor at 20 mA with 100 pF; low-power range DC source at 2 mA with 0 pF, 0.5 and 0.1 mA with 100 pF) at the eight corners and crossings where the loop is weakest, and the psr decks at 1 MHz (one sweep from 100 kHz to 100 MHz) at three to sixteen corners and crossings. None ran the whole loop bench, a layout or mismatch samples except where a figure says so.

7. A resistor Rz (res_high_po, 1 um wide) in series with Cc, in both ranges. Above the current-buffer pole the return then falls from the cascode's gm to 1/(Rz + 1/gm), which also follows temperature less. Rz of 20 squares gave pm_fast 45.5 degrees at ss, 1.95 V, -40 C with the passives high, but 45.0 at tt, 1.95 V, -40 C with 0.1 mA and pm_lp 41.4 at ss, 1.6 V, 105 C with the passives low, because Rz adds to the time constant Cc (Rz + 1/gm) that lags the light-load crossover near 1 MHz, most in the low-power range, where gm is half. psr_fast_load at ff_hot fell to -23.96 dB. A larger Cc made light load worse. With Rz of 20 squares, C1 of 100 um gave 47.6 and 48.2 degrees, but psr_fast at ff_hot_1v6 -20.0 dB, since C1 carries VIN into VB and moves the null. A larger FB capacitor to VSS restored light load (Cc 86 um, Rz 15 squares, 48 um: 46.6 and 46.6 degrees), but psr_lp at ff, 1.6 V and 1.95 V, 105 C with the passives high fell to -19.2 dB against -20 dB, psr_fast at 1.95 V there fell to -22.2 dB from -23.9 dB, and the FB path, now cut above about 100 kHz, let through up to 8 dB more ripple below 500 kHz there (the FB capacitor alone, fast range, 20 mA). Not kept.
8. Rz of attempt 7 shorted in the low-power range by an NMOS switch driven by PARK2, two new devices. Rz carries no DC, so the switch joins two nodes at the same voltage and, unlike a switched capacitor, does not step X. With Rz of 18 squares and Cc unchanged the eight weakest points held 45.1 degrees fast (ss, 1.95 V, -40 C with the passives high, 20 mA, 100 pF) and 45.8 degrees low power, but psr_fast_load at ff_hot read -24.06 dB (from -24.94 dB), psr_fast at ff_hot_1v6 -24.67 dB (from -25.24 dB), and at ff, 1.95 V, 105 C with the passives high psr_fast -22.3 dB (from -23.9 dB) and psr_fast_load -20.7 dB (from -22.3 dB). An FB capacitor of 20 um raised the margins to 46.8 and 48.3 degrees and put psr_fast_load at ff_hot at -23.6 dB. When hot the Cc branch at 1 MHz is already limited by the cascode's 1/gm (about 12 kohm, estimated from its current), so an Rz that halves the cold return at 30 MHz (about 7 kohm) costs loop gain at 1 MHz when hot: with Rz of 18 squares the PSR with the enhancer off rose by 0.6 to 1.4 dB at the hot corners and crossings, and that shows wherever the enhancer's injection is off the null (about 1.4 times it at ff_hot and 5 mA). One version (Cc 86 um, Rz 15 squares, FB capacitor 48 um) ran signoff sim of the accuracy bench at ff_hot with its new mismatch draw: vout_low_mismatch -2.62 %. Not kept: its margins are tenths of a degree and hundredths of a decibel.
9. The followers' bias current, set by the pull-ups in the drawn core. Twice the current moves the fast crossover to 45 MHz and pm_fast falls to 25.1 degrees at ss, 1.95 V, -40 C with the passives high; two thirds of it gives 39.2 degrees there and pm_lp 44.1 degrees at ss, 1.6 V, 105 C with the passives low. Not kept, and not run for supply rejection, since the gate-node pole is what the enhancer's phase was set against.

## Loads between 5 and 20 mA

The loop bench took the DC current source at 0.1, 1, 5 and 20 mA only, and at ss_cold the lowest margin lies between those loads: 43.9 degrees at 8 mA and 44.0 at 10 mA with no external capacitor and 44.6 at 14 mA with 100 pF, against 46.0 at 5 mA (signoff sim of the loop bench at the five corners with the added loads, on the circuit of commit 2b9ea2d). With no external capacitor the crossover rises from 22.5 MHz at 5 mA to 25.7 MHz at 8 mA and 26.8 MHz at 10 mA. The bench now takes the DC current source at 8, 10 and 14 mA in the fast range and at 1 and 1.5 mA in the low-power range as well, each with 0 and 100 pF.

10. R1 lowered, alone and with Cc or C1 changed. Scratch copies of the loop bench's VB break, built from signoff's run folders of commit de1b5cc (the crossings from the same folders with the corner's model and temperature lines changed), took the DC current source at 0.1, 1, 5, 8, 10, 14 and 20 mA in the fast range and at 0.1, 0.5, 1, 1.5 and 2 mA in the low-power range, with 0 and 100 pF. For R1 of 11 and of 10.75 squares with Cc and C1 unchanged they also took the resistor at 20 mA and the mirror at 5 and 20 mA in the fast range and the resistor at 0.1 mA and the mirror at 2 mA in the low-power range, at the five corners and the eleven crossings; the other rows ran the DC source alone at ss_cold, tt, tt_1v95, ff_cold, ss_hot_passives_low and tt_passives_low. The supply rejection comes from copies of the psr bench at the five corners and four crossings (ff_hot_1v6_passives_high, ff_hot_passives_high, ss_hot_1v95_passives_high, ss_hot_passives_low), or at tt alone where the table has no other supply-rejection figure. Those copies agree with signoff's benches to 0.01 degree and 0.01 dB where both ran (commit 336fdc0: pm_fast at the eleven crossings, psr_fast_stretch at tt and the 1.4 MHz rows at ff_hot_1v6).

| R1 (squares) | Cc (um square) | C1 (um square) | pm_fast at ss_cold | lowest pm_lp, at ss, 1.6 V, 105 C, passives low (0.5 mA, 100 pF) | psr_fast at tt | psr_fast at ff_hot_1v6 | psr_fast_load at ff_hot |
|---|---|---|---|---|---|---|---|
| 11.5 | 74 | 85 | 43.9 deg (8 mA) | 46.5 deg | -32.46 dB | -25.24 dB | -24.94 dB |
| 11 | 74 | 85 | 45.8 deg | 45.7 deg | -31.90 dB | -24.92 dB | -24.86 dB |
| 10.75 | 74 | 85 | 46.75 deg | 45.3 deg | -31.62 dB | -24.76 dB | -24.81 dB |
| 10.5 | 74 | 85 | 47.7 deg | 44.96 deg | not run | not run | not run |
| 10.5 | 72 | 85 | 48.0 deg | 45.95 deg | -30.96 dB | -24.32 dB | -24.45 dB |
| 11 | 77 | 85 | 45.5 deg | 44.4 deg | not run | not run | not run |
| 10.5 | 77 | 85 | 47.4 deg | 43.6 deg | not run | not run | not run |
| 10.5 | 80 | 85 | 47.1 deg | 42.4 deg | not run | not run | not run |
| 10.75 | 76 | 85 | not run | not run | -32.00 dB | not run | not run |
| 10.75 | 74 | 83 | not run | not run | -30.56 dB | not run | not run |
| 10.75 | 74 | 86 | 46.9 deg | 46.1 deg | -32.09 dB | -24.53 dB | -25.11 dB |
| 10.75 | 74 | 87 | 47.0 deg | 46.8 deg | -32.50 dB | -24.27 dB | -25.43 dB |
| 11 | 74 | 86 | 45.9 deg | 46.45 deg | -32.41 dB | -24.68 dB | -25.16 dB |

Lower R1 lowers the cascode's gm times R1 and with it the cold crossover. A larger Cc gives back loop gain at 1 MHz but lags the light-load crossover in the low-power range, and a smaller one costs supply rejection. C1 moves the null: more C1 helps tt, ff_hot and the 1.95 V crossings and costs ff_hot_1v6 and ss_cold (-26.40 dB there with 87 um, from -27.80 dB). R1 of 10.5 squares with Cc of 72 um also put psr_lp at ff, 1.6 V, 105 C with the passives high at -20.06 dB and psr_fast at ff, 1.95 V, 105 C with the passives high at -23.46 dB (from -23.94 dB, a listed miss).

R1 of 10.75 squares with Cc and C1 unchanged landed first (commit 336fdc0). Its signoff run held pm_fast at 46.75 degrees at ss_cold, but read psr_fast_stretch -31.62 dB at tt against -32 dB, a row that R1 of 11.5 squares met, so it was replaced by R1 of 11 squares with C1 of 86 um square (commit 3efd61f), the row that holds the stretch row with margin while pm_fast holds at ss_cold.

## Fix

R1 is 11 squares, about 4.0 kohm at tt (was 12, then 11.5), C1 86 um square, about 14.8 pF (was 85 um), and Cc 74 um square, about 11 pF (was 9.8 pF). No device is added, so signoff's mismatch draws are those of before. Over 30 fast-range and 22 low-power cases the five corners then hold pm_fast at 45.9 degrees (ss_cold, DC source, 8 mA, no external capacitor) and pm_lp at 50.9 degrees (tt, DC source, 0.1 mA, 100 pF), with psr_fast at -24.7 dB (ff_hot_1v6), psr_fast_stretch at -32.4 dB (tt) and psr_fast_load at -25.2 dB (ff_hot) (signoff run on commit 3efd61f). With the DC source three crossings still miss: 35.9 degrees at ss, 1.95 V, -40 C with the passives high (14 mA, no external capacitor), 36.9 at ff, 1.95 V, -40 C with the passives high (10 mA) and 42.1 at tt, 1.95 V, -40 C (10 mA). tt with the passives high and ss, 1.95 V, 105 C with the passives high now hold 45.2 and 45.6 degrees, and pm_lp is at least 46.5 degrees at every crossing (signoff sim of the loop bench at the crossings on commit 3efd61f, *Crossings*). The three misses stand in the pending list.

Middlebrook's double injection at VB, in a scratch deck of the same top without the bench's buffered break and replica load (DC source, built from the run folders of commit de1b5cc), reads about 1 degree less than the bench. On the circuit before it read 44.7, 42.8, 43.0 and 44.7 degrees at ss_cold with 5, 8, 10 and 14 mA and no external capacitor, where the bench reads 46.0, 43.9, 44.0 and 45.6. With R1 of 11 squares and C1 of 86 um square it reads 44.8 degrees at 8 mA and 45.0 at 10 mA there (the bench 45.9 and 46.0), 45.2 at 14 mA with 100 pF, and 46.1 at worst at tt, 1.95 V, 27 C. By that method ss_cold is therefore still 0.2 degrees short, and that stands in the pending list.

## The loop bench's break

The bench broke the loop with 1 MH in line and 1 F to the test source. Single-copy decks built the same way returned noise above 10 MHz at tt, 1.95 V, -40 C (no crossover), and with other pivot tolerances margins of several hundred degrees in other cases. Each driven side now follows the other at DC through a buffer and a 1 Mohm, 1 F low-pass and takes the test signal on top. The figures agree with the old break to 0.01 degree where it gave a sane answer, and no case has failed since.
