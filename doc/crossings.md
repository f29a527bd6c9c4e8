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

## Run

The figures below come from one `make crossings` (`signoff sim crossings/boaquell.toml BENCH --corner` all seven `--samples 0` for the function, accuracy, psr, loop, load_step, startup and iq benches) on the design and benches of commit 35486b4, with the core, canceller included, extracted from its drawn layout. It ran beside the signoff run of the same commit on 8 cores. Mismatch was not run at the crossings. Rows with a supply sweep give the worst over 1.6, 1.8 and 1.95 V. Where a row has two loads, the worse of the resistor and the current sink is given.

| Row | Limit | ss_cold_1v95 | ss_hot_passives_low | ff_cold | ff_cold_passives_high | ff_hot_1v6_passives_high | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|
| function | at most 3 % | 1.71 % | 0.72 % | 0.51 % | 2.23 % | 2.33 % | 2.04 % | 0.67 % |
| psr_fast | at most -24 dB | -30.1 dB | **-22.8 dB** | -26.6 dB | **-22.9 dB** | -29.4 dB | -32.8 dB | -55.4 dB |
| psr_fast without the enhancer |  | -17.9 dB | -13.5 dB | -17.4 dB | -17.9 dB | -13.3 dB | -16.3 dB | -16.0 dB |
| psr_lp | at most -20 dB | -36.6 dB | -21.4 dB | -35.4 dB | -26.1 dB | -38.0 dB | -44.7 dB | -29.9 dB |
| psr_lp without the enhancer |  | -16.0 dB | -12.0 dB | -15.6 dB | -16.2 dB | -12.6 dB | -14.3 dB | -13.9 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -30.9 / -28.3 dB | -22.6 / -22.1 dB | -27.8 / -25.3 dB | -23.7 / -22.0 dB | -28.5 / -26.2 dB | -32.0 / -29.5 dB | -37.7 / -35.2 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -39.8 / -32.8 dB | -22.8 / -19.8 dB | -36.5 / -33.2 dB | -27.7 / -24.2 dB | -41.9 / -32.0 dB | -48.2 / -36.0 dB | -31.0 / -28.5 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | -0.7 / -9.4 dB | -2.7 / -12.0 dB | -3.8 / -13.0 dB | -2.7 / -11.4 dB | -3.3 / -13.7 dB | -2.6 / -11.9 dB | -3.4 / -13.0 dB |
| vout_high | at most 3 % | 0.36 % | 0.68 % | 0.34 % | 0.43 % | 1.27 % | 0.62 % | 0.41 % |
| vout_low | at least -3 % | -0.46 % | -0.79 % | -0.50 % | -0.47 % | -0.66 % | -0.63 % | -0.70 % |
| gate_floor | at least 0.8 V | 1.201 V | 1.045 V | 1.389 V | 1.389 V | 1.194 V | 1.237 V | 1.238 V |
| pm_fast | at least 45 deg | 45.9 deg | 63.4 deg | 62.2 deg | 50.8 deg | 73.1 deg | 57.2 deg | 62.5 deg |
| pm_lp | at least 45 deg | 57.9 deg | 57.6 deg | 57.3 deg | 60.1 deg | 73.9 deg | 62.5 deg | 57.2 deg |
| undershoot | at most 250 mV | 104 mV | 160 mV | 104 mV | 111 mV | 120 mV | 144 mV | 133 mV |
| startup_time | at most 200 us | 88 us | 55 us | 56 us | 93 us | 95 us | 92 us | 55 us |
| startup_peak | at most 1.26 V | 1.203 V | 1.207 V | 1.202 V | 1.204 V | 1.213 V | 1.206 V | 1.203 V |
| iq_fast, iq_lp | typical only | 60.3 uA, 25.1 uA | 247.0 uA, 47.3 uA | 52.4 uA, 23.5 uA | 52.2 uA, 23.5 uA | 5.62 mA, 778.0 uA | 74.0 uA, 24.6 uA | 73.8 uA, 24.5 uA |

The quiescent-current rows are stated at the typical corner only; at 105 C the pass device's and the bleeder's leakage dominate, and those figures are given for information.

## Misses

psr_fast misses at two of the seven crossings, ss at 1.6 V and 105 C with the passives low (-22.8 dB) and ff at 1.95 V and -40 C with the passives high (-22.9 dB). Every other row is met at every crossing, and so are psr_lp and the fast range's phase margin (45.9 degrees at worst, ss_cold_1v95). The two misses sit at opposite ends of VIN. The in-phase sink current that would null the ripple rises as VIN falls and with the passives low, while the canceller's sink follows the load only, so it gives too little at 1.6 V with the passives low and too much at 1.95 V and -40 C with them high. The note on supply rejection at low VIN with heat gives the runs and the direction. The PSR at 1.4 MHz misses the 1 MHz limits at the same two crossings, and psr_lp at 1.4 MHz at ss_hot_passives_low (-19.8 dB); those rows gate nothing.

Both misses stand in `signoff/pending`.
