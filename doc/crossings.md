# Crossings

The five corners of `signoff/corners.toml` are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, passives high), ff_hot (ff, 1.95 V, 105 C, passives low), ff_hot_1v6 (ff, 1.6 V, 105 C, passives low) and ss_hot (ss, 1.6 V, 105 C, passives high). The specification's ranges also allow the crossings below, which `crossings/boaquell.toml` adds as corners of its own. They run outside CI.

| Crossing | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v95 | ss | 1.95 V | -40 C | high |
| ss_hot_passives_low | ss | 1.6 V | 105 C | low |
| ff_cold | ff | 1.95 V | -40 C | low |
| ff_cold_passives_high | ff | 1.95 V | -40 C | high |
| ff_hot_1v6_passives_high | ff | 1.6 V | 105 C | high |
| tt_passives_high | tt | 1.8 V | 27 C | high |
| tt_passives_low | tt | 1.8 V | 27 C | low |
| tt_cold_1v95 | tt | 1.95 V | -40 C | typical |
| tt_1v95 | tt | 1.95 V | 27 C | typical |
| ss_hot_1v95_passives_high | ss | 1.95 V | 105 C | high |
| ff_hot_passives_high | ff | 1.95 V | 105 C | high |

## Run

The figures below come from the commands that `make crossings` runs (`signoff sim crossings/boaquell.toml BENCH --corner` with the crossings, `--samples 0`). The psr, loop, function, load_step and startup rows (function, psr_fast to the highest PSR, pm_fast, pm_lp, undershoot, startup_time, startup_peak and enhancer_reference_startup) are from commit 5111976, run by hand with `-j 5` for psr and loop and `-j 6` for the others, beside other simulations; the loop bench takes the loop gain at VB by double injection. The operating-point rows (vout_high, vout_low, gate_floor, iq_fast and iq_lp) are from commit 5ee2420, run by hand with `-j 3` beside a signoff run and the iq bench with `-j 8` after it, and for ff_hot_passives_high from commit 43d2c90 with `-j 8`. Commits 5ee2420 and 43d2c90 had R1 of 11.5 squares, C1 of 85 um square and Cc of 74 um square, commit 5111976 has 10.5 squares, 86.5 um and 75 um; the operating points are ones that R1, C1 and Cc do not move, since they carry no DC current. The core was extracted from its drawn layout. Mismatch was not run at the crossings. vout_high and vout_low give the worst over VIN of 1.6, 1.8 and 1.95 V, and gate_floor the figure at the crossing's own VIN. Where a bench has several loads, the worst is given: the resistor and the current-sink mirror for psr, load_step and startup, and those two and a DC current source for the loop.

| Row | Limit | ss_cold_1v95 | ss_hot_passives_low | ff_cold | ff_cold_passives_high | ff_hot_1v6_passives_high |
|---|---|---|---|---|---|---|
| function | at most 3 % | 1.62 % | 0.35 % | 0.39 % | 2.10 % | 3.13 % |
| psr_fast | at most -24 dB | -30.5 dB | -26.9 dB | -30.4 dB | -34.5 dB | -26.2 dB |
| psr_fast without the enhancer |  | -18.2 dB | -13.8 dB | -17.8 dB | -17.9 dB | -13.8 dB |
| psr_lp | at most -20 dB | -28.9 dB | -25.2 dB | -29.0 dB | -32.0 dB | -20.6 dB |
| psr_lp without the enhancer |  | -16.1 dB | -12.0 dB | -16.1 dB | -15.9 dB | -12.5 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -31.3 dB | -28.1 dB | -31.2 dB | -35.3 dB | -23.9 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -31.2 / -29.5 dB | -29.4 / -23.7 dB | -32.2 / -28.4 dB | -36.7 / -31.0 dB | -29.0 / -22.5 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -30.2 / -26.5 dB | -29.8 / -20.0 dB | -31.3 / -25.7 dB | -36.0 / -26.8 dB | -23.0 / -17.1 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +1.9 / -4.2 dB | +1.4 / -2.1 dB | +0.8 / -3.6 dB | +1.5 / -4.1 dB | +0.7 / -3.3 dB |
| vout_high | at most 3 % | 0.61 % | 0.55 % | 0.71 % | 0.67 % | 0.40 % |
| vout_low | at least -3 % | 0.16 % | -0.32 % | 0.24 % | 0.25 % | -0.95 % |
| gate_floor | at least 0.8 V | 1.207 V | 1.054 V | 1.397 V | 1.397 V | 1.209 V |
| pm_fast | at least 45 deg | 36.9 deg | 55.6 deg | 48.2 deg | 37.7 deg | 60.3 deg |
| pm_lp | at least 45 deg | 52.0 deg | 45.5 deg | 47.6 deg | 53.7 deg | 66.8 deg |
| undershoot | at most 250 mV | 99 mV | 150 mV | 100 mV | 107 mV | 119 mV |
| startup_time | at most 200 us | 94 us | 64 us | 62 us | 99 us | 109 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.205 V | 1.205 V | 1.205 V | 1.202 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 58.6 uA, 23.1 uA | 249.6 uA, 48.2 uA | 52.5 uA, 23.1 uA | 51.0 uA, 21.9 uA | 4.93 mA, 737.2 uA |

| Row | Limit | tt_passives_high | tt_passives_low | tt_cold_1v95 | tt_1v95 | ss_hot_1v95_passives_high |
|---|---|---|---|---|---|---|
| function | at most 3 % | 2.17 % | 0.29 % | 0.41 % | 0.66 % | 2.66 % |
| psr_fast | at most -24 dB | -32.0 dB | -31.2 dB | -31.1 dB | -32.8 dB | -28.6 dB |
| psr_fast without the enhancer |  | -16.6 dB | -16.4 dB | -18.1 dB | -17.3 dB | -16.9 dB |
| psr_lp | at most -20 dB | -27.9 dB | -28.3 dB | -29.5 dB | -29.5 dB | -24.4 dB |
| psr_lp without the enhancer |  | -14.1 dB | -14.4 dB | -16.1 dB | -15.1 dB | -14.2 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -31.7 dB | -32.1 dB | -31.9 dB | -33.7 dB | -27.8 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -35.9 / -27.7 dB | -34.2 / -27.7 dB | -32.4 / -29.4 dB | -35.9 / -29.0 dB | -31.6 / -25.0 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -32.9 / -22.6 dB | -32.3 / -23.5 dB | -31.4 / -26.4 dB | -33.9 / -24.4 dB | -28.5 / -19.8 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +1.5 / -3.2 dB | +1.2 / -2.8 dB | +1.2 / -3.9 dB | +1.1 / -3.7 dB | +1.3 / -3.4 dB |
| vout_high | at most 3 % | 0.60 % | 0.68 % | 0.67 % | 0.64 % | 0.48 % |
| vout_low | at least -3 % | 0.03 % | 0.03 % | 0.21 % | 0.03 % | -0.33 % |
| gate_floor | at least 0.8 V | 1.246 V | 1.246 V | 1.303 V | 1.407 V | 1.430 V |
| pm_fast | at least 45 deg | 45.9 deg | 52.9 deg | 42.9 deg | 47.3 deg | 46.1 deg |
| pm_lp | at least 45 deg | 52.5 deg | 46.4 deg | 50.2 deg | 49.5 deg | 50.2 deg |
| undershoot | at most 250 mV | 137 mV | 127 mV | 100 mV | 130 mV | 158 mV |
| startup_time | at most 200 us | 99 us | 62 us | 77 us | 79 us | 103 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.204 V | 1.205 V | 1.203 V | 1.200 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 74.0 uA, 24.1 uA | 75.3 uA, 25.5 uA | 57.4 uA, 23.6 uA | 77.2 uA, 24.6 uA | 302.3 uA, 52.4 uA |

| Row | Limit | ff_hot_passives_high |
|---|---|---|
| function | at most 3 % | 3.29 % |
| psr_fast | at most -24 dB | -24.4 dB |
| psr_fast without the enhancer |  | -17.9 dB |
| psr_lp | at most -20 dB | -21.0 dB |
| psr_lp without the enhancer |  | -15.1 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -22.8 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -26.2 / -21.9 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -22.9 / -17.9 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +0.5 / -4.4 dB |
| vout_high | at most 3 % | 0.40 % |
| vout_low | at least -3 % | -0.95 % |
| gate_floor | at least 0.8 V | 1.578 V |
| pm_fast | at least 45 deg | 50.4 deg |
| pm_lp | at least 45 deg | 62.0 deg |
| undershoot | at most 250 mV | 106 mV |
| startup_time | at most 200 us | 110 us |
| startup_peak | at most 1.26 V | 1.200 V |
| enhancer_reference_startup | within 20 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 6.81 mA, 942.8 uA |

The quiescent-current rows are stated at the typical corner only; at 105 C the pass device's and the bleeder's leakage dominate, and those figures are given for information. With the passives low the low-power range draws 25.5 uA at tt, above the 25 uA that the specification sets at the typical corner, so the quiescent current has no margin against the poly corner.

## Misses

Supply rejection at 1 MHz is met with the enhancer alone at all eleven crossings in both ranges, at ff, 1.95 V, 105 C with the passives high by 0.4 dB (psr_fast -24.4 dB). Three things miss.

- pm_fast misses at three crossings, each time with the DC current source: 36.9 degrees at ss, 1.95 V, -40 C with the passives high (14 mA, no external capacitor), 37.7 at ff, 1.95 V, -40 C with the passives high (10 mA, no external capacitor) and 42.9 at tt, 1.95 V, -40 C (10 mA, no external capacitor). With the current-sink mirror the same crossings read 41.5, 42.9 and 47.0 degrees, and with the resistor 54.4 degrees or more. Cold and at 1.95 V the local loop through Cc crosses over past the gate and output poles; the attempts on the compensation are recorded in the note on phase margin with a current-source load, and R1 of 10.5 squares with C1 of 86.5 um square and Cc of 75 um square is the setting that holds the five corners, tt with the passives high and ss at 1.95 V and 105 C with the passives high over the whole load range: pm_fast reads 45.9 degrees at tt with the passives high and 46.1 degrees at ss, 1.95 V, 105 C with the passives high, both with the DC current source at 14 mA and 100 pF. pm_lp is met everywhere, with 45.5 degrees at ss, 1.6 V, 105 C with the passives low (DC current source, 0.5 mA, 100 pF) at worst.
- function reads 3.13 % at ff, 1.6 V, 105 C and 3.29 % at ff, 1.95 V, 105 C, both with the passives high. The output is still rising 100 us after EN, where the bench's first settled window opens: the soft start's time constant is longest with the passives high, and start-up there takes 109 and 110 us. startup_time's 200 us is met.
- psr_fast_load reads -23.9 dB at ff, 1.6 V, 105 C and -22.8 dB at ff, 1.95 V, 105 C, both with the passives high and 5 mA in the fast range. This is the project's own row.

The PSR at 1.4 MHz misses the 1 MHz limits at ff_hot_1v6_passives_high (-22.5 dB fast, -17.1 dB low power), at ff_hot_passives_high (-21.9 dB fast, -17.9 dB low power) and in the low-power range at ss, 1.95 V, 105 C with the passives high (-19.8 dB); those rows gate nothing. The highest PSR in the fast range is above 0 dB at every crossing, +1.9 dB at worst at ss, 1.95 V, -40 C. All the misses stand in `signoff/pending`.
