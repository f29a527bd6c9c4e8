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

The figures below come from the commands that `make crossings` runs (`signoff sim crossings/boaquell.toml BENCH --corner` with the crossings, `--samples 0` for the function, accuracy, psr, loop, load_step, startup and iq benches), run by hand on commit 5ee2420 with `-j 3` beside a signoff run, the iq bench with `-j 8` after it. ff_hot_passives_high was added later; its column comes from the same commands with `--corner ff_hot_passives_high -j 8`, run by hand on commit 43d2c90, whose circuits are those of commit 5ee2420. The core was extracted from its drawn layout. Mismatch was not run at the crossings. vout_high and vout_low give the worst over VIN of 1.6, 1.8 and 1.95 V, and gate_floor the figure at the crossing's own VIN. Where a bench has several loads, the worst is given: the resistor and the current-sink mirror for psr, load_step and startup, and those two and a DC current source for the loop.

| Row | Limit | ss_cold_1v95 | ss_hot_passives_low | ff_cold | ff_cold_passives_high | ff_hot_1v6_passives_high |
|---|---|---|---|---|---|---|
| function | at most 3 % | 1.62 % | 0.35 % | 0.39 % | 2.10 % | 3.13 % |
| psr_fast | at most -24 dB | -32.0 dB | -28.0 dB | -31.6 dB | -36.2 dB | -26.8 dB |
| psr_fast without the enhancer |  | -18.4 dB | -14.0 dB | -17.9 dB | -18.1 dB | -14.1 dB |
| psr_lp | at most -20 dB | -30.4 dB | -26.0 dB | -30.1 dB | -33.0 dB | -20.8 dB |
| psr_lp without the enhancer |  | -16.4 dB | -12.2 dB | -16.3 dB | -16.2 dB | -12.8 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -32.8 dB | -29.3 dB | -32.3 dB | -36.9 dB | -23.4 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -32.5 / -31.1 dB | -30.8 / -24.6 dB | -33.4 / -29.4 dB | -39.0 / -32.0 dB | -29.7 / -23.0 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -31.5 / -28.0 dB | -30.9 / -20.6 dB | -32.4 / -26.6 dB | -37.8 / -27.4 dB | -23.1 / -17.4 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +2.4 / -3.9 dB | +1.5 / -2.0 dB | +1.1 / -3.4 dB | +2.1 / -3.7 dB | +0.9 / -3.0 dB |
| vout_high | at most 3 % | 0.61 % | 0.55 % | 0.71 % | 0.67 % | 0.40 % |
| vout_low | at least -3 % | 0.16 % | -0.32 % | 0.24 % | 0.25 % | -0.95 % |
| gate_floor | at least 0.8 V | 1.207 V | 1.054 V | 1.397 V | 1.397 V | 1.209 V |
| pm_fast | at least 45 deg | 35.3 deg | 56.9 deg | 47.1 deg | 36.5 deg | 58.4 deg |
| pm_lp | at least 45 deg | 51.8 deg | 46.5 deg | 48.9 deg | 52.9 deg | 66.9 deg |
| undershoot | at most 250 mV | 97 mV | 147 mV | 98 mV | 104 mV | 116 mV |
| startup_time | at most 200 us | 94 us | 64 us | 61 us | 99 us | 109 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.205 V | 1.205 V | 1.205 V | 1.202 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 58.6 uA, 23.1 uA | 249.6 uA, 48.2 uA | 52.5 uA, 23.1 uA | 51.0 uA, 21.9 uA | 4.93 mA, 737.2 uA |

| Row | Limit | tt_passives_high | tt_passives_low | tt_cold_1v95 | tt_1v95 | ss_hot_1v95_passives_high |
|---|---|---|---|---|---|---|
| function | at most 3 % | 2.17 % | 0.29 % | 0.40 % | 0.66 % | 2.66 % |
| psr_fast | at most -24 dB | -31.6 dB | -32.0 dB | -32.6 dB | -33.7 dB | -27.9 dB |
| psr_fast without the enhancer |  | -16.8 dB | -16.6 dB | -18.2 dB | -17.5 dB | -17.1 dB |
| psr_lp | at most -20 dB | -27.6 dB | -29.0 dB | -30.9 dB | -30.2 dB | -24.0 dB |
| psr_lp without the enhancer |  | -14.4 dB | -14.5 dB | -16.3 dB | -15.3 dB | -14.5 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -30.7 dB | -32.9 dB | -33.3 dB | -34.4 dB | -27.0 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -35.1 / -27.6 dB | -35.3 / -28.3 dB | -33.8 / -30.8 dB | -37.2 / -29.6 dB | -30.5 / -24.6 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -32.2 / -22.6 dB | -33.2 / -24.1 dB | -32.8 / -27.6 dB | -34.8 / -24.9 dB | -27.7 / -19.6 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +1.8 / -2.9 dB | +1.4 / -2.7 dB | +1.6 / -3.6 dB | +1.3 / -3.5 dB | +1.7 / -3.0 dB |
| vout_high | at most 3 % | 0.60 % | 0.68 % | 0.67 % | 0.64 % | 0.48 % |
| vout_low | at least -3 % | 0.03 % | 0.03 % | 0.21 % | 0.03 % | -0.33 % |
| gate_floor | at least 0.8 V | 1.246 V | 1.246 V | 1.303 V | 1.407 V | 1.430 V |
| pm_fast | at least 45 deg | 44.0 deg | 53.3 deg | 41.0 deg | 45.6 deg | 44.1 deg |
| pm_lp | at least 45 deg | 53.5 deg | 47.5 deg | 51.1 deg | 50.4 deg | 51.2 deg |
| undershoot | at most 250 mV | 134 mV | 124 mV | 97 mV | 127 mV | 155 mV |
| startup_time | at most 200 us | 99 us | 62 us | 77 us | 80 us | 103 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.204 V | 1.205 V | 1.203 V | 1.200 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 74.0 uA, 24.1 uA | 75.3 uA, 25.5 uA | 57.4 uA, 23.6 uA | 77.2 uA, 24.6 uA | 302.3 uA, 52.4 uA |

| Row | Limit | ff_hot_passives_high |
|---|---|---|
| function | at most 3 % | 3.29 % |
| psr_fast | at most -24 dB | -23.9 dB |
| psr_fast without the enhancer |  | -18.2 dB |
| psr_lp | at most -20 dB | -20.9 dB |
| psr_lp without the enhancer |  | -15.4 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -22.3 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -25.6 / -21.6 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -22.8 / -18.0 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +0.9 / -4.1 dB |
| vout_high | at most 3 % | 0.40 % |
| vout_low | at least -3 % | -0.95 % |
| gate_floor | at least 0.8 V | 1.578 V |
| pm_fast | at least 45 deg | 49.0 deg |
| pm_lp | at least 45 deg | 62.3 deg |
| undershoot | at most 250 mV | 103 mV |
| startup_time | at most 200 us | 110 us |
| startup_peak | at most 1.26 V | 1.200 V |
| enhancer_reference_startup | within 20 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 6.81 mA, 942.8 uA |

The quiescent-current rows are stated at the typical corner only; at 105 C the pass device's and the bleeder's leakage dominate, and those figures are given for information. With the passives low the low-power range draws 25.5 uA at tt, above the 25 uA that the specification sets at the typical corner, so the quiescent current has no margin against the poly corner.

## Misses

Supply rejection at 1 MHz is met with the enhancer alone at ten of the eleven crossings in both ranges. Four things miss.

- pm_fast misses at five crossings, each time with the DC current source at 20 mA: 35.3 degrees at ss, 1.95 V, -40 C with the passives high (no external capacitor), 36.5 at ff, 1.95 V, -40 C with the passives high, 41.0 at tt, 1.95 V, -40 C, 44.0 at tt with the passives high and 44.1 at ss, 1.95 V, 105 C with the passives high (100 pF). With the current-sink mirror the same crossings read 39.3, 40.8, 45.1, 48.1 and 48.5 degrees, and with the resistor 51.6 degrees or more. At 20 mA, cold and at 1.95 V the local loop through Cc crosses over past the gate and output poles; the attempts on the compensation are recorded in the note on phase margin with a current-source load, and R1 of 11.5 squares with Cc of 11 pF is the one that holds the five corners. pm_lp is met everywhere, with 46.5 degrees at ss, 1.6 V, 105 C with the passives low (DC current source, 0.5 mA, 100 pF) at worst.
- psr_fast reads -23.9 dB at ff, 1.95 V, 105 C with the passives high. The enhancer's injection rises with the resistor corner while the null falls. The cause and three attempts are in the note on supply rejection with the passives high, hot and at 1.95 V. psr_lp holds there (-20.9 dB).
- function reads 3.13 % at ff, 1.6 V, 105 C and 3.29 % at ff, 1.95 V, 105 C, both with the passives high. The output is still rising 100 us after EN, where the bench's first settled window opens: the soft start's time constant is longest with the passives high, and start-up there takes 109 and 110 us. startup_time's 200 us is met.
- psr_fast_load reads -23.4 dB at ff, 1.6 V, 105 C and -22.3 dB at ff, 1.95 V, 105 C, both with the passives high and 5 mA in the fast range. This is the project's own row.

The PSR at 1.4 MHz misses the 1 MHz limits at ff_hot_1v6_passives_high (-23.0 dB fast, -17.4 dB low power), at ff_hot_passives_high (-21.6 dB fast, -18.0 dB low power) and in the low-power range at ss, 1.95 V, 105 C with the passives high (-19.6 dB); those rows gate nothing. The highest PSR in the fast range is above 0 dB at every crossing, +2.4 dB at worst at ss, 1.95 V, -40 C. All the misses stand in `signoff/pending`.
