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

The figures below come from one `make crossings` (`signoff sim crossings/boaquell.toml BENCH --corner` all seven `--samples 0` for the function, accuracy, psr, loop, load_step, startup and iq benches) on the design and benches of commit c8cbc3e, with the core extracted from its drawn layout. It took 11 minutes 24 s of wall time and 62 minutes of user time on 8 cores, which it shared with two single-core runs. Mismatch was not run at the crossings. Rows with a supply sweep give the worst over 1.6, 1.8 and 1.95 V. Where a row has two loads, the worse of the resistor and the current sink is given.

| Row | Limit | ss_cold_1v95 | ss_hot_passives_low | ff_cold | ff_cold_passives_high | ff_hot_1v6_passives_high | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|
| function | at most 3 % | 1.75 % | 0.72 % | 0.50 % | 2.28 % | 2.43 % | 2.15 % | 0.66 % |
| psr_fast | at most -24 dB | **-19.5 dB** | **-20.4 dB** | -25.9 dB | **-19.8 dB** | **-21.1 dB** | -24.4 dB | -26.7 dB |
| psr_fast without the enhancer | | -17.0 dB | -13.1 dB | -16.5 dB | -16.9 dB | -12.9 dB | -15.5 dB | -15.3 dB |
| psr_lp | at most -20 dB | **-16.6 dB** | **-18.4 dB** | -22.8 dB | **-16.9 dB** | **-18.4 dB** | **-19.6 dB** | -22.1 dB |
| psr_lp without the enhancer | | -15.0 dB | -11.3 dB | -14.7 dB | -15.1 dB | -11.8 dB | -13.3 dB | -13.2 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -20.6 / -18.3 dB | -22.0 / -17.9 dB | -29.1 / -22.8 dB | -21.0 / -18.4 dB | -24.7 / -17.5 dB | -27.8 / -20.9 dB | -31.8 / -22.5 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -18.2 / -14.8 dB | -21.3 / -14.9 dB | -25.5 / -19.5 dB | -18.6 / -14.9 dB | -23.1 / -14.2 dB | -22.8 / -16.1 dB | -25.7 / -18.2 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | **+2.2** / -2.6 dB | -0.2 / -2.9 dB | -0.01 / -3.4 dB | **+1.3** / -3.0 dB | -0.5 / -3.5 dB | **+0.6** / -3.2 dB | -0.2 / -3.4 dB |
| vout_high | at most 3 % | 0.36 % | 0.68 % | 0.34 % | 0.43 % | 1.37 % | 0.62 % | 0.41 % |
| vout_low | at least -3 % | -0.46 % | -0.79 % | -0.50 % | -0.47 % | -0.64 % | -0.62 % | -0.70 % |
| gate_floor | at least 0.8 V | 0.834 V | 1.053 V | 1.021 V | 1.021 V | 1.206 V | 1.030 V | 1.030 V |
| pm_fast | at least 45 deg | **39.0 deg** | 63.4 deg | 51.8 deg | **40.7 deg** | 63.7 deg | 48.5 deg | 58.0 deg |
| pm_lp | at least 45 deg | 57.7 deg | 57.0 deg | 56.5 deg | 59.7 deg | 72.2 deg | 61.9 deg | 56.5 deg |
| undershoot | at most 250 mV | 104 mV | 160 mV | 104 mV | 111 mV | 125 mV | 144 mV | 133 mV |
| startup_time | at most 200 us | 88 us | 56 us | 56 us | 94 us | 96 us | 93 us | 56 us |
| startup_peak | at most 1.26 V | 1.203 V | 1.206 V | 1.202 V | 1.204 V | 1.214 V | 1.206 V | 1.203 V |
| iq_fast, iq_lp | typical only | 60.3, 25.0 uA | 247, 45 uA | 52.4, 23.2 uA | 52.2, 23.3 uA | 4.93, 0.74 mA | 73.9, 24.1 uA | 73.8, 24.0 uA |

The quiescent-current rows are stated at the typical corner only; at 105 C the pass device's and the bleeder's leakage dominate, and those figures are given for information.

## Misses

Supply rejection at 1 MHz misses the specification at five of the seven crossings, and the fast range's phase margin at two.

- psr_fast and psr_lp miss wherever the passives are high with 1.95 V and -40 C (ss_cold_1v95, ff_cold_passives_high), at 1.6 V and 105 C (ss_hot_passives_low, ff_hot_1v6_passives_high), and psr_lp also at tt with the passives high. At 1.95 V and -40 C with the passives high the enhancer gains only 1.6 to 2.9 dB over the regulator without it, and the fast range's rejection rises above 0 dB between 10 and 100 MHz (+2.2 dB at ss_cold_1v95). The likely cause, not measured at these crossings (the null-current runs of that note were not repeated here): the enhancer's gain at 1 MHz follows Rin times the series of Cin and the VREF_PSR capacitor, so it is too high with the passives high and at 1.95 V, where the pass device needs less of VIN at its gate, and too low with them low and at 1.6 V. The note on supply rejection at low VIN with heat gives the attempts and the direction.
- pm_fast reads 39.0 degrees at ss_cold_1v95 and 40.7 degrees at ff_cold_passives_high, both with 20 mA into the current sink and 100 pF. R1 of 12 squares costs this: the same bench with R1 of 10 squares read 45.7 and 47.3 degrees there, and with 11 squares 42.4 and 44.0 degrees (signoff sim on a scratch copy). R1 of 12 squares stays, because R1 of 10 squares costs 0.4 to 1.7 dB of supply rejection at the five locked corners and takes psr_lp at ss_cold to -19.5 dB, over its limit (psr bench at the five corners on the same scratch copy, core extracted; the note on supply rejection at low VIN with heat).

Each miss stands in `signoff/pending`.
