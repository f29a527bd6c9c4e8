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

The figures below come from the commands that `make crossings` runs (`signoff sim crossings/boaquell.toml BENCH --corner` with the crossings, `--samples 0`). The psr and loop rows (psr_fast to the highest PSR, pm_fast and pm_lp) are from commit 3efd61f, run by hand with `-j 3` for the loop and `-j 2` for psr, beside a signoff run. The other rows (function, vout_high, vout_low, gate_floor, undershoot, startup_time, startup_peak, enhancer_reference_startup, iq_fast and iq_lp) are from commit 5ee2420, run by hand with `-j 3` beside a signoff run and the iq bench with `-j 8` after it, and for ff_hot_passives_high from commit 43d2c90 with `-j 8`. Commits 5ee2420 and 43d2c90 had R1 of 11.5 squares and C1 of 85 um square, commit 3efd61f has 11 squares and 86 um. The accuracy and iq rows are operating points, which R1 and C1 do not move, since they carry no DC current; the function, undershoot and start-up rows are transients, which the compensation touches, and were not run again on commit 3efd61f. The core was extracted from its drawn layout. Mismatch was not run at the crossings. vout_high and vout_low give the worst over VIN of 1.6, 1.8 and 1.95 V, and gate_floor the figure at the crossing's own VIN. Where a bench has several loads, the worst is given: the resistor and the current-sink mirror for psr, load_step and startup, and those two and a DC current source for the loop.

| Row | Limit | ss_cold_1v95 | ss_hot_passives_low | ff_cold | ff_cold_passives_high | ff_hot_1v6_passives_high |
|---|---|---|---|---|---|---|
| function | at most 3 % | 1.62 % | 0.35 % | 0.39 % | 2.10 % | 3.13 % |
| psr_fast | at most -24 dB | -31.0 dB | -27.3 dB | -30.8 dB | -35.3 dB | -26.6 dB |
| psr_fast without the enhancer |  | -18.2 dB | -13.8 dB | -17.8 dB | -17.9 dB | -13.9 dB |
| psr_lp | at most -20 dB | -29.5 dB | -25.5 dB | -29.4 dB | -32.6 dB | -20.8 dB |
| psr_lp without the enhancer |  | -16.2 dB | -12.0 dB | -16.1 dB | -16.0 dB | -12.6 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -31.8 dB | -28.6 dB | -31.6 dB | -36.1 dB | -23.7 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -31.6 / -30.2 dB | -29.8 / -24.1 dB | -32.5 / -28.8 dB | -37.7 / -31.5 dB | -29.4 / -22.8 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -30.6 / -27.2 dB | -30.2 / -20.3 dB | -31.6 / -26.1 dB | -36.9 / -27.2 dB | -23.1 / -17.3 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +2.1 / -4.1 dB | +1.4 / -2.1 dB | +0.9 / -3.6 dB | +1.7 / -3.9 dB | +0.8 / -3.2 dB |
| vout_high | at most 3 % | 0.61 % | 0.55 % | 0.71 % | 0.67 % | 0.40 % |
| vout_low | at least -3 % | 0.16 % | -0.32 % | 0.24 % | 0.25 % | -0.95 % |
| gate_floor | at least 0.8 V | 1.207 V | 1.054 V | 1.397 V | 1.397 V | 1.209 V |
| pm_fast | at least 45 deg | 35.9 deg | 56.7 deg | 47.9 deg | 36.9 deg | 59.9 deg |
| pm_lp | at least 45 deg | 52.9 deg | 46.5 deg | 48.8 deg | 54.0 deg | 67.3 deg |
| undershoot | at most 250 mV | 97 mV | 147 mV | 98 mV | 104 mV | 116 mV |
| startup_time | at most 200 us | 94 us | 64 us | 61 us | 99 us | 109 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.205 V | 1.205 V | 1.205 V | 1.202 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 58.6 uA, 23.1 uA | 249.6 uA, 48.2 uA | 52.5 uA, 23.1 uA | 51.0 uA, 21.9 uA | 4.93 mA, 737.2 uA |

| Row | Limit | tt_passives_high | tt_passives_low | tt_cold_1v95 | tt_1v95 | ss_hot_1v95_passives_high |
|---|---|---|---|---|---|---|
| function | at most 3 % | 2.17 % | 0.29 % | 0.40 % | 0.66 % | 2.66 % |
| psr_fast | at most -24 dB | -32.0 dB | -31.5 dB | -31.6 dB | -33.3 dB | -28.4 dB |
| psr_fast without the enhancer |  | -16.6 dB | -16.4 dB | -18.0 dB | -17.3 dB | -16.9 dB |
| psr_lp | at most -20 dB | -27.9 dB | -28.6 dB | -30.0 dB | -29.9 dB | -24.3 dB |
| psr_lp without the enhancer |  | -14.2 dB | -14.4 dB | -16.2 dB | -15.1 dB | -14.3 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -31.3 dB | -32.4 dB | -32.4 dB | -34.2 dB | -27.5 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -35.8 / -27.7 dB | -34.6 / -28.0 dB | -32.8 / -30.0 dB | -36.5 / -29.4 dB | -31.1 / -24.9 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -32.7 / -22.7 dB | -32.6 / -23.8 dB | -31.8 / -27.0 dB | -34.4 / -24.7 dB | -28.2 / -19.8 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +1.6 / -3.1 dB | +1.3 / -2.8 dB | +1.4 / -3.8 dB | +1.2 / -3.6 dB | +1.5 / -3.2 dB |
| vout_high | at most 3 % | 0.60 % | 0.68 % | 0.67 % | 0.64 % | 0.48 % |
| vout_low | at least -3 % | 0.03 % | 0.03 % | 0.21 % | 0.03 % | -0.33 % |
| gate_floor | at least 0.8 V | 1.246 V | 1.246 V | 1.303 V | 1.407 V | 1.430 V |
| pm_fast | at least 45 deg | 45.2 deg | 53.0 deg | 42.1 deg | 47.0 deg | 45.6 deg |
| pm_lp | at least 45 deg | 53.4 deg | 47.4 deg | 51.0 deg | 50.3 deg | 51.1 deg |
| undershoot | at most 250 mV | 134 mV | 124 mV | 97 mV | 127 mV | 155 mV |
| startup_time | at most 200 us | 99 us | 62 us | 77 us | 80 us | 103 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.204 V | 1.205 V | 1.203 V | 1.200 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 74.0 uA, 24.1 uA | 75.3 uA, 25.5 uA | 57.4 uA, 23.6 uA | 77.2 uA, 24.6 uA | 302.3 uA, 52.4 uA |

| Row | Limit | ff_hot_passives_high |
|---|---|---|
| function | at most 3 % | 3.29 % |
| psr_fast | at most -24 dB | -24.2 dB |
| psr_fast without the enhancer |  | -18.0 dB |
| psr_lp | at most -20 dB | -21.0 dB |
| psr_lp without the enhancer |  | -15.2 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -22.5 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -25.9 / -21.8 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -22.9 / -18.0 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +0.7 / -4.3 dB |
| vout_high | at most 3 % | 0.40 % |
| vout_low | at least -3 % | -0.95 % |
| gate_floor | at least 0.8 V | 1.578 V |
| pm_fast | at least 45 deg | 49.9 deg |
| pm_lp | at least 45 deg | 62.6 deg |
| undershoot | at most 250 mV | 103 mV |
| startup_time | at most 200 us | 110 us |
| startup_peak | at most 1.26 V | 1.200 V |
| enhancer_reference_startup | within 20 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 6.81 mA, 942.8 uA |

The quiescent-current rows are stated at the typical corner only; at 105 C the pass device's and the bleeder's leakage dominate, and those figures are given for information. With the passives low the low-power range draws 25.5 uA at tt, above the 25 uA that the specification sets at the typical corner, so the quiescent current has no margin against the poly corner.

## Misses

Supply rejection at 1 MHz is met with the enhancer alone at all eleven crossings in both ranges, at ff, 1.95 V, 105 C with the passives high by 0.2 dB (psr_fast -24.2 dB). Three things miss.

- pm_fast misses at three crossings, each time with the DC current source: 35.9 degrees at ss, 1.95 V, -40 C with the passives high (14 mA, no external capacitor), 36.9 at ff, 1.95 V, -40 C with the passives high (10 mA) and 42.1 at tt, 1.95 V, -40 C (10 mA). With the current-sink mirror the same crossings read 41.1, 42.6 and 46.7 degrees, and with the resistor 53.8 degrees or more. Cold and at 1.95 V the local loop through Cc crosses over past the gate and output poles; the attempts on the compensation are recorded in the note on phase margin with a current-source load, and R1 of 11 squares with C1 of 86 um square and Cc of 11 pF is the one that holds the five corners over the whole load range. pm_lp is met everywhere, with 46.5 degrees at ss, 1.6 V, 105 C with the passives low (DC current source, 0.5 mA, 100 pF) at worst.
- function reads 3.13 % at ff, 1.6 V, 105 C and 3.29 % at ff, 1.95 V, 105 C, both with the passives high (commits 5ee2420 and 43d2c90). The output is still rising 100 us after EN, where the bench's first settled window opens: the soft start's time constant is longest with the passives high, and start-up there takes 109 and 110 us. startup_time's 200 us is met.
- psr_fast_load reads -23.7 dB at ff, 1.6 V, 105 C and -22.5 dB at ff, 1.95 V, 105 C, both with the passives high and 5 mA in the fast range. This is the project's own row.

The PSR at 1.4 MHz misses the 1 MHz limits at ff_hot_1v6_passives_high (-22.8 dB fast, -17.3 dB low power), at ff_hot_passives_high (-21.8 dB fast, -18.0 dB low power) and in the low-power range at ss, 1.95 V, 105 C with the passives high (-19.8 dB); those rows gate nothing. The highest PSR in the fast range is above 0 dB at every crossing, +2.1 dB at worst at ss, 1.95 V, -40 C. All the misses stand in `signoff/pending`.
