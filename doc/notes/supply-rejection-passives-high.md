# Supply rejection with the passives high, hot and at 1.95 V

At ff, 1.95 V, 105 C with the resistors and capacitors high (the crossing ff_hot_passives_high), psr_fast reads -23.9 dB against -24 dB, and the project's psr_fast_load reads -22.3 dB at 5 mA. With the passives low, at the locked ff_hot, the same rows read -26.7 and -24.9 dB. Both sets of figures come from signoff sim of the psr bench at both corners, with the core extracted, on commit 43d2c90.

## Cause

The currents below are worked out from the psr bench's run folders in the same way as in the note on supply rejection at low VIN with heat. They are the current that would null VOUT's ripple if injected at PD, and the current that the enhancer puts there, both per volt of VIN ripple at 1 MHz, fast range, 20 mA into the current sink, core extracted. The two split corners (resistors high with capacitors low, and the reverse) were run from a scratch configuration that is not kept.

| Corner | Null current | Enhancer's current | Ratio | psr_fast |
|---|---|---|---|---|
| ff_hot (passives low) | 3.86 uA at -88 deg | 4.60 uA at -104 deg | 1.19 at -16 deg | -26.7 dB |
| ff_hot, resistors high | 3.65 uA at -89 deg | 4.95 uA at -108 deg | 1.36 at -18 deg | -24.1 dB |
| ff_hot, capacitors high | 4.66 uA at -93 deg | 5.70 uA at -107 deg | 1.22 at -14 deg | -26.7 dB |
| ff_hot_passives_high | 4.34 uA at -96 deg | 6.09 uA at -111 deg | 1.40 at -15 deg | -23.9 dB |
| ff_hot_1v6 | 6.35 uA at -90 deg | 5.42 uA at -104 deg | 0.85 at -14 deg | -25.2 dB |
| ss_cold | 7.52 uA at -106 deg | 5.99 uA at -110 deg | 0.80 at -4 deg | -27.6 dB |

The capacitors move both currents alike, since the null charges the MIM capacitors C1 and Cc while the enhancer's current comes through Cin. The resistors do not. From low to high (1.34 times) the null falls by 5 % and the enhancer's current rises by 8 %. The pair's gm times Rin ought to hold, because the reference and Rin are the same poly. It does not hold, for two reasons (operating points of the schematic core at ff_hot with the resistors low and high):

- The tail falls only to 0.80 of its value (3.81 to 3.06 uA), where 1/R would give 0.75. The reference and the sensed current do fall to 0.74 and 0.75, but the mirrors that subtract one from the other and the 17 to 1 tail mirror are not exact ratios.
- The pair runs in moderate inversion, with a gm/ID of 13 per volt at 105 C, about half the weak-inversion value. With less current it moves towards weak inversion and gains gm/ID.

Even with the passives low the enhancer already puts 1.19 times the null at 1.95 V and 105 C, because its injection rises with temperature and, when hot, changes too little with VIN (review F3 and F4). The passives' spread then takes the ratio past the point where a lag of 15 degrees still leaves -24 dB.

## What was tried

Each attempt used a scratch copy of the psr bench's decks at the five corners and the eleven crossings, fast range at 20 mA into the sink and at 5 mA into the resistor. Attempts 1 and 3 ran on the extracted core, attempt 2 on the schematic core. At the hot corners the schematic reads 0.7 to 4.2 dB better than the extracted core, so each attempt is compared with the unchanged design on the same core.

1. A steeper VIN slope. A shorter Rk (it is 2530 um) with a wider reference copy (it is 24 um) makes the tail fall faster towards 1.95 V and hold at 1.6 V.
   - With Rk of 2000 um and a 26 um copy, ff_hot_passives_high read -24.9 dB. But psr_fast_load at ff, 1.6 V, 105 C with the passives high fell from -23.5 to -23.1 dB, a listed miss, and the crossings at 1.95 V and -40 C lost 3.9 to 5.3 dB (ss there from -31.9 to -26.6 dB).
   - Half that step (2365 um, 24.5 um) read -24.2 dB at ff_hot_passives_high, and still took psr_fast_load at ff, 1.6 V, 105 C with the passives high 0.12 dB lower, more than a tenth of a decibel.
   - With Rk of 2000 um and a 25 um copy, both rows were met at ff_hot_passives_high (-26.1 and -24.2 dB). ss_cold then fell from -27.6 to -26.0 dB and ff_hot_1v6 from -25.2 to -25.0 dB, and both are listed misses (psr_fast's mean plus three sigma over mismatch, and the design's -27 dB goal).

   The sensed current does not follow temperature, while the reference is PTAT. A slope that is steep enough at 105 C is therefore about twice as steep at -40 C, and no pivot at 1.6 V suits ss_cold (cold), ff_hot_1v6 (hot, passives low) and ff, 1.6 V, 105 C with the passives high at 5 mA together.
2. A pair in deeper weak inversion, tried as 50/2 um with Rin of 8 um, 50/2 um with Rin of 9 um and the tail at 0.8 times, and 100/2 um with Rin of 7 um. Every corner's ratio moved together. The spread of the ratio over the sixteen corners (highest over lowest) read 1.70, 1.74 and 1.57, against 1.67 now. ss_cold fell from 0.80 to between 0.62 and 0.70, and the 100 um pair lagged 17 to 19 degrees at 105 C and 1.95 V.
3. A shorter Rin, 9.5 and 9 um (it is 10 um), which lowers the injection everywhere. ff_hot_passives_high read -25.0 and -26.2 dB, and psr_fast_load there -23.2 and -24.1 dB. psr_fast at ff_hot_1v6 fell from -25.2 to -24.9 and -24.3 dB, and at ss_cold from -27.6 to -26.7 and -25.6 dB. Both are listed misses (the design's -27 dB goal, and psr_fast's mean plus three sigma over mismatch), and both would lose more than a tenth of a decibel.

A tail and tail diode of twice the width (schematic core), to take the tail out of triode at ff and 105 C, moved no corner by more than 0.71 dB.

## Fix

None in the enhancer. R1 of 11 squares with C1 of 86 um square, chosen for the phase margin over the whole load range (note: Phase margin with a current-source load), moves the null toward 1.95 V: psr_fast at ff_hot_passives_high then reads -24.2 dB, within -24 dB by 0.2 dB, and psr_fast_load there -22.5 dB (signoff sim of the psr bench at the crossings on commit 3efd61f). psr_fast_load there stands in the pending list. Closing them needs two things together. One is an injection whose rise from 1.95 to 1.6 V at 105 C matches the null's (1.65 times, against 1.18 now) without a steeper slope at -40 C, for example a subtraction that scales with the reference (F3 and F4). The other is a tail that follows 1/R (F5). Both need new devices in the enhancer. New devices change signoff's fixed-seed mismatch draw, and the accuracy rows at ff_hot have no margin for that (F7).
