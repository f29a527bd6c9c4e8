# Crossings

The three corners of `signoff/corners.toml` put slow devices with cold and low supply, and fast devices with hot and high supply. The specification's ranges also allow the crossings below, which `crossings/boaquell.toml` adds as corners of its own. They run outside CI.

| Crossing | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.6 V | 105 C | high |
| ff_cold | ff | 1.95 V | -40 C | low |
| tt_passives_high | tt | 1.8 V | 27 C | high |
| tt_passives_low | tt | 1.8 V | 27 C | low |

## Run

The figures below come from the commands of `make crossings` (`signoff sim crossings/boaquell.toml BENCH --corner CORNER --samples 0` for the function, accuracy, psr, loop, load_step, startup and iq benches) on commit 981b2dc, with the core extracted from its drawn layout. The four corners ran side by side in four clones of that commit rather than one after another in a single `make crossings`. Mismatch was not run at the crossings.

| Row | Limit | ss_hot | ff_cold | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|
| function | at most 3 % | 1.70 % | 0.50 % | 1.99 % | 0.66 % |
| psr_fast | at most -24 dB | **-20.9 dB** | -27.3 dB | -26.4 dB | **-23.9 dB** |
| psr_lp | at most -20 dB | **-19.0 dB** | -24.5 dB | -21.7 dB | -21.1 dB |
| vout_high, worst over VIN | at most 3 % | 1.09 % | 0.34 % | 0.62 % | 0.41 % |
| vout_low, worst over VIN | at least -3 % | -0.60 % | -0.50 % | -0.62 % | -0.70 % |
| gate_floor | at least 0.8 V | 1.05 V | 1.40 V | 1.25 V | 1.25 V |
| pm_fast | at least 45 deg | 68.0 deg | 56.1 deg | 54.4 deg | 59.9 deg |
| pm_lp | at least 45 deg | 59.7 deg | 54.5 deg | 59.3 deg | 54.2 deg |
| undershoot | at most 250 mV | 176 mV | 105 mV | 145 mV | 134 mV |
| startup_time | at most 200 us | 89 us | 56 us | 91 us | 55 us |
| startup_peak | at most 1.26 V | 1.211 V | 1.202 V | 1.206 V | 1.203 V |
| iq_fast, iq_lp | typical only | 247 uA, 45 uA | 52 uA, 23 uA | 73.9 uA, 24.1 uA | 73.8 uA, 24.0 uA |

The quiescent-current rows are stated at the typical corner only. At ss_hot the bleeder's replica leaks several times more than at tt, so the currents there are given for information.

## Misses

Supply rejection misses at two crossings. At ss_hot the fast range reads -20.9 dB and the low-power range -19.0 dB, and at tt with the passives low the fast range reads -23.9 dB. Without the enhancer the same runs read -12.5, -10.6 and -14.8 dB. The null-current measurement of the note on supply rejection was not repeated at these crossings, so the cause is not established. These misses were not mended here. They stand in `signoff/pending`, and each needs its cause found before the enhancer's gain or bias is changed.
