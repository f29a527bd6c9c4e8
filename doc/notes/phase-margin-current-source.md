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

R1 of 10.75 squares with Cc and C1 unchanged landed first (commit 336fdc0). The signoff run on that commit held pm_fast at 46.75 degrees at ss_cold, but read psr_fast_stretch -31.62 dB at tt against -32 dB, a row that R1 of 11.5 squares met, so it was replaced by R1 of 11 squares with C1 of 86 um square (commit 3efd61f), the row that holds the stretch row with margin while pm_fast holds at ss_cold.

## The loop bench by double injection

The loop bench used to break VB with a buffered break and load the EA side with a replica: four schematic followers driving four pass slices whose drains sat at a still VOUT. The real VB node also carries the enhancer's injection and the extracted core's wiring, and its pass drains move with VOUT, so the EA saw a schematic load in a row that asks for the extracted figure. With R1 of 11 squares, C1 of 86 um square and Cc of 74 um square that break read 45.9 degrees at ss_cold (DC source, 8 mA, no external capacitor) and met the row. The bench now takes the loop gain at VB by Middlebrook's double injection with the loop closed: one copy of the top with a series voltage between the EA's output and the core's VB pin, one with a shunt current into VB between two sense sources, and T = (Tv Ti - 1) / (Tv + Ti + 2), which needs no replica. On the same circuit it reads about 1 degree less (DC source, no external capacitor unless a load says so; the break's figures from the signoff run and the crossing runs on commit 3efd61f, double injection from signoff sim of the loop bench at the five corners and the eleven crossings on commit b7525cc):

| Corner or crossing | Buffered break | Double injection | Worst load by double injection |
|---|---|---|---|
| ss_cold | 45.9 deg | 44.8 deg | 8 mA |
| tt, passives high | 45.2 deg | 44.2 deg | 10 mA |
| ss, 1.95 V, 105 C, passives high | 45.6 deg | 44.8 deg | 10 mA, and 14 mA with 100 pF |
| ss, 1.95 V, -40 C, passives high | 35.9 deg | 34.9 deg | 14 mA |
| ff, 1.95 V, -40 C, passives high | 36.9 deg | 35.8 deg | 10 mA |
| tt, 1.95 V, -40 C | 42.1 deg | 41.1 deg | 10 mA |

pm_lp by double injection was at least 46.4 degrees (ss, 1.6 V, 105 C, passives low, 0.5 mA with 100 pF), against 46.5 by the break.

11. R1, C1 and Cc by double injection. Scratch copies of the loop bench's run folders of commit b7525cc with the three values changed took the DC current source alone (0.1, 1, 5, 8, 10, 14 and 20 mA fast, 0.1, 0.5, 1, 1.5 and 2 mA low power, each with 0 and 100 pF) at ss_cold, tt with the passives high, ss at 1.95 V and 105 C with the passives high, and ss at 1.6 V and 105 C with the passives low; scratch copies of the psr bench's run folders took ff_hot_1v6, ff_hot, and ff at 1.6 V and at 1.95 V and 105 C with the passives high. On the unchanged circuit they read 44.83 degrees at ss_cold and -24.68 dB at ff_hot_1v6, as the benches do.

| R1 (squares) | C1 (um square) | Cc (um square) | pm_fast at ss_cold | pm_fast at tt, passives high | pm_fast at ss, 1.95 V, 105 C, passives high | pm_lp at ss, 1.6 V, 105 C, passives low | psr_fast at ff_hot_1v6 | psr_fast at ff, 1.95 V, 105 C, passives high | psr_lp at ff, 1.6 V, 105 C, passives high | psr_fast_load at ff_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| 11 | 86 | 74 | 44.83 deg | 44.24 deg | 44.83 deg | 46.40 deg | -24.68 dB | -24.20 dB | -20.78 dB | -25.16 dB |
| 10.75 | 86 | 74 | 45.80 deg | 45.16 deg | 45.52 deg | 46.01 deg | -24.53 dB | -24.15 dB | -20.61 dB | -25.11 dB |
| 10.5 | 86 | 74 | 46.77 deg | 45.94 deg | 46.21 deg | 45.63 deg | -24.37 dB | -24.09 dB | -20.43 dB | -25.06 dB |
| 10.5 | 87 | 74 | 46.88 deg | 46.11 deg | 46.41 deg | 46.34 deg | -24.12 dB | -24.45 dB | -20.69 dB | -25.37 dB |
| 10.75 | 87 | 74 | 45.91 deg | 45.28 deg | 45.71 deg | 46.73 deg | -24.27 dB | -24.51 dB | -20.88 dB | -25.43 dB |
| 10.7 | 86.6 | 74 | 46.06 deg | 45.42 deg | 45.78 deg | 46.37 deg | -24.34 dB | -24.35 dB | -20.73 dB | -25.29 dB |
| 10.75 | 86 | 75 | 45.68 deg | 45.03 deg | 45.36 deg | 45.54 deg | -24.66 dB | -24.28 dB | -20.66 dB | -25.27 dB |
| 10.5 | 86.5 | 75 | 46.71 deg | 45.87 deg | 46.15 deg | 45.51 deg | -24.38 dB | -24.40 dB | -20.61 dB | -25.37 dB |
| 10.5 | 87 | 76 | 46.65 deg | 45.81 deg | 46.09 deg | 45.41 deg | -24.38 dB | -24.72 dB | -20.79 dB | -25.68 dB |

A quarter square less R1 gives 0.7 to 1 degree fast and costs about 0.4 degree low power and 0.15 dB at ff_hot_1v6; one um more C1 gives 0.7 degree low power and 0.36 dB at ff, 1.95 V, 105 C with the passives high, and costs 0.25 dB at ff_hot_1v6; one um more Cc gives 0.13 dB at both and costs 0.45 degree low power and 0.13 degree fast. Every setting after the first holds these rows at these points, each by a few tenths. R1 of 10.5 squares with C1 of 86.5 and Cc of 75 um square leaves the most in its weakest rows: 0.38 dB at ff_hot_1v6, 0.40 dB at ff, 1.95 V, 105 C with the passives high, 0.51 degree low power and 0.87 degree fast.

## Fix

R1 is 10.5 squares, about 3.8 kohm at tt (was 12, then 11.5, then 11), C1 86.5 um square, about 15 pF (was 85, then 86 um), and Cc 75 um square, about 11.3 pF (was 9.8 pF, then 74 um square). No device is added, so signoff's mismatch draws are those of before. By double injection over 30 fast-range and 22 low-power cases the five corners hold pm_fast at 46.7 degrees (ss_cold, DC source, 8 mA, no external capacitor) and pm_lp at 50.1 degrees (tt, DC source, 0.1 mA, 100 pF), with psr_fast at -24.4 dB (ff_hot_1v6) and psr_fast_load at -25.4 dB (ff_hot) (signoff run on commit 5111976). The same run puts psr_fast at ss_cold at -26.5 dB, 0.5 dB above the design's goal of -27 dB that it met before, and psr_fast's mean plus three sigma over mismatch, a listed miss, at -18.8 dB at ss_cold and -23.0 dB at ff_hot_1v6 (from -18.8 and -23.2 dB). tt with the passives high and ss, 1.95 V, 105 C with the passives high hold 45.9 and 46.1 degrees (14 mA, 100 pF), pm_lp is at least 45.5 degrees at every crossing (ss, 1.6 V, 105 C, passives low, 0.5 mA, 100 pF), and psr_fast at ff, 1.95 V, 105 C with the passives high reads -24.4 dB. With the DC source three crossings still miss: 36.9 degrees at ss, 1.95 V, -40 C with the passives high (14 mA, no external capacitor), 37.7 at ff, 1.95 V, -40 C with the passives high (10 mA) and 42.9 at tt, 1.95 V, -40 C (10 mA) (signoff sim of the loop and psr benches at the crossings on commit 5111976, *Crossings*). Those three stand in the pending list.
