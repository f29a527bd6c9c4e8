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

The figures below come from one `make crossings` (`signoff sim crossings/boaquell.toml BENCH --corner` all seven `--samples 0` for the function, accuracy, psr, loop, load_step, startup and iq benches) on the design and benches of commit a699479, with the core extracted from its drawn layout. It ran beside other simulations on 8 cores. Mismatch was not run at the crossings. Rows with a supply sweep give the worst over 1.6, 1.8 and 1.95 V. Where a row has two loads, the worse of the resistor and the current sink is given.

| Row | Limit | ss_cold_1v95 | ss_hot_passives_low | ff_cold | ff_cold_passives_high | ff_hot_1v6_passives_high | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|
| function | at most 3 % | 1.61 % | 0.35 % | 0.39 % | 2.10 % | **3.12 %** | 2.17 % | 0.29 % |
| psr_fast | at most -24 dB | -32.0 dB | -27.9 dB | -31.3 dB | -36.5 dB | -26.9 dB | -31.2 dB | -31.8 dB |
| psr_fast without the enhancer |  | -17.9 dB | -13.5 dB | -17.4 dB | -17.6 dB | -13.7 dB | -16.3 dB | -16.0 dB |
| psr_lp | at most -20 dB | -30.5 dB | -26.4 dB | -29.9 dB | -33.8 dB | -21.2 dB | -28.0 dB | -29.3 dB |
| psr_lp without the enhancer |  | -16.0 dB | -11.9 dB | -15.8 dB | -15.8 dB | -12.7 dB | -14.1 dB | -14.1 dB |
| psr_fast_load, 5 to 20 mA | at most -24 dB | -32.8 dB | -29.2 dB | -32.1 dB | -36.5 dB | **-23.0 dB** | -30.1 dB | -32.7 dB |
| psr_fast at 0.7 / 1.4 MHz | goal -24 dB | -32.3 / -31.3 dB | -30.5 / -24.6 dB | -33.1 / -29.3 dB | -39.4 / -32.1 dB | -29.6 / -23.1 dB | -34.5 / -27.3 dB | -35.0 / -28.2 dB |
| psr_lp at 0.7 / 1.4 MHz | goal -20 dB | -31.2 / -28.6 dB | -31.0 / -21.4 dB | -32.1 / -26.9 dB | -38.4 / -28.3 dB | -23.2 / -18.0 dB | -32.3 / -23.3 dB | -33.1 / -24.7 dB |
| Highest PSR, 10 kHz to 100 MHz, fast / low power | goal below 0 dB | +1.5 / -4.3 dB | +1.0 / -3.0 dB | +0.1 / -3.9 dB | +1.0 / -4.1 dB | +0.4 / -3.8 dB | +1.1 / -3.6 dB | +0.7 / -3.6 dB |
| vout_high | at most 3 % | 0.41 % | 0.55 % | 0.51 % | 0.52 % | 0.30 % | 0.43 % | 0.45 % |
| vout_low | at least -3 % | 0.16 % | -0.04 % | 0.24 % | 0.25 % | -0.64 % | 0.09 % | 0.12 % |
| gate_floor | at least 0.8 V | 1.208 V | 1.054 V | 1.397 V | 1.397 V | 1.209 V | 1.246 V | 1.246 V |
| pm_fast | at least 45 deg | **39.3 deg** | 62.1 deg | 52.2 deg | **41.1 deg** | 63.1 deg | 48.6 deg | 58.4 deg |
| pm_lp | at least 45 deg | 59.2 deg | 55.4 deg | 55.3 deg | 61.1 deg | 72.6 deg | 60.5 deg | 55.1 deg |
| undershoot | at most 250 mV | 102 mV | 156 mV | 103 mV | 110 mV | 120 mV | 141 mV | 131 mV |
| startup_time | at most 200 us | 94 us | 64 us | 61 us | 99 us | 109 us | 99 us | 62 us |
| startup_peak | at most 1.26 V | 1.204 V | 1.205 V | 1.205 V | 1.205 V | 1.202 V | 1.204 V | 1.204 V |
| enhancer_reference_startup | within 20 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % | below 0.001 % |
| iq_fast, iq_lp | typical only | 58.6 uA, 23.2 uA | 249.6 uA, 48.2 uA | 52.6 uA, 23.1 uA | 51.0 uA, 21.9 uA | 4.93 mA, 737 uA | 74.0 uA, 24.1 uA | 75.3 uA, 25.5 uA |

The quiescent-current rows are stated at the typical corner only; at 105 C the pass device's and the bleeder's leakage dominate, and those figures are given for information. With the passives low the low-power range draws 25.5 uA at tt, above the 25 uA that the specification sets at the typical corner, so the quiescent current has no margin against the poly corner.

## Misses

Supply rejection at 1 MHz is met at all seven crossings in both ranges with the enhancer alone. Three things miss.

- pm_fast reads 39.3 degrees at ss, 1.95 V, -40 C with the passives high and 41.1 degrees at ff, 1.95 V, -40 C with the passives high. The enhancer alone read 39.0 and 40.7 degrees there before the canceller (crossings run on commit c8cbc3e), and the canceller had raised them to 45.9 and 50.8 degrees. R1 of 12 squares costs about 6 degrees at these points (the error amplifier's netlist says so beside R1); the margin needs a change to the compensation.
- function reads 3.12 % at ff, 1.6 V, 105 C with the passives high. The output is still rising 100 us after EN, where the bench's first settled window opens: the soft start's time constant is longest with the passives high, and start-up there takes 109 us. startup_time's 200 us is met.
- psr_fast_load reads -23.0 dB at the same crossing, with 5 mA in the fast range. This is the project's own row.

The PSR at 1.4 MHz misses the 1 MHz limits at ff_hot_1v6_passives_high (-23.1 dB fast, -18.0 dB low power); those rows gate nothing. All the misses stand in `signoff/pending`.
