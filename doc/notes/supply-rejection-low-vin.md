# Supply rejection at low VIN with heat

Once the locked corners gained ff_hot_1v6 (ff, 1.6 V, 105 C, passives low) and ss_hot (ss, 1.6 V, 105 C, passives high), the drawn core read psr_fast -17.1 and -20.9 dB and psr_lp -16.6 and -19.0 dB there (psr bench, signoff sim at each corner, worse of the two loads). The other three corners met both rows with 0.4 to 1.7 dB to spare.

## Cause

We measured the current that would null VOUT's ripple if it were injected at VB, and compared it with what the enhancer delivers there. Both come from one AC run on a scratch copy of the top (not kept): the regulator with the enhancer on, a copy with Cin fed from a quiet supply, and a third copy driven by a test current into VB. The null current rises steeply as VIN falls, at every corner, because the pass device has only 0.4 V of VSD at 1.6 V and its gm/gds drops from 14.0 to 9.0 at 20 mA (pass_op bench at ff_hot and ff_hot_1v6). The gate must then move 1.11 times VIN instead of 1.07.

| Corner, fast range, 20 mA | 1.6 V | 1.7 V | 1.8 V | 1.95 V |
|---|---|---|---|---|
| tt, null current (uA per V of VIN) | 12.0 | 10.5 | 9.7 | 8.9 |
| ff, 105 C, passives low | 13.4 | 10.2 | 8.9 | 7.9 |
| ss, -40 C, passives high | 14.6 | 11.0 | 10.1 | 9.1 |
| ss, 105 C, passives high | 13.2 | 11.0 | 10.0 | 9.1 |

These figures were taken with a variant of attempt 1 below (pair 37.5/6 um, R1 of 13 squares), on the schematic. The enhancer's gain is fixed by its devices and passives and does not rise at low VIN, so a gain that nulls the ripple at 1.8 V is 1.5 times too small at ff, 1.6 V and 105 C. In the first enhancer the gain also fell at heat, since its tail runs in triode from a fixed current (gm falls as 1/T) and Rin times Cin falls by a quarter with the passives low. The injection also arrives 10 to 25 degrees late at VB, because of the pair's gate load on VHP, the left diode's pole and the PD mirror.

## What was tried

Each figure is from signoff sim on a copy of the project (schematic core, worse of the two loads), fast and low-power range.

| Attempt | psr_fast / psr_lp (dB): tt, ss_cold, ff_hot, ff_hot_1v6, ss_hot | Why it was not kept |
|---|---|---|
| 1. Enhancer tail fed from a constant-gm reference with a start-up path, VREF_PSR 0.2 V lower so the tail saturates, pair 25/4 um, R1 of 11 squares, Rin of 19.5 squares | -27.6/-24.5, -25.8/-27.3, -26.6/-21.4, -19.4/-19.2, -24.0/-22.4 | the output's offset between the ranges grew to +1.5 and -1.9 % at ff_hot, and 30 mismatch samples there read +3.10 and -3.81 % at three sigma |
| 2. Attempt 1 with the pair back at 50/8 um | -24.4/-21.6 at tt, -24.1/-19.8 at ff_hot | psr_lp misses at ff_hot, and the offset spread at ff_hot stays at 2.8 % |
| 3. Attempt 1 with the tail from the IBIAS mirror, still saturated | -27.7/-24.4, -29.0/-22.5, -26.4/-20.9, -18.8/-18.1, -24.5/-22.4 | the output reads -2.27 % at ff_hot before any mismatch |
| 4. The first enhancer with only the AC path changed: R1 of 12 squares, Rin of 13 squares, 12.8 pF on VREF_PSR | -28.9/-23.1, -28.0/-21.4, -29.4/-22.0, -18.7/-18.0, -24.8/-21.1 | kept |

Sweeps of the enhancer's gain (Rin, Cin, the tail and the VREF_PSR capacitor) in attempts 1 and 4 left ff_hot_1v6 between -16 and -20.6 dB in the fast range. A larger gain that helps there takes tt and ff_hot over the limit. In attempt 1, R1 of 13 squares gained another 1 to 2 dB but left 40 degrees of margin at ss_cold with 20 mA.

## Fix

Attempt 4 is kept, because it changes nothing at DC, so the accuracy and mismatch rows and the quiescent current stay as they were. R1 of 12 squares lets the current that VB draws through R1-C1 lag a little more, towards the enhancer's late injection. It costs 6 degrees of margin at ss_cold (49.5 degrees, core extracted). The shorter Rin and the larger capacitor on VREF_PSR make the high-pass lead more and the reference side quieter.

psr_fast and psr_lp still miss at ff_hot_1v6, and they stay in the pending list. What the design needs there is a feed-forward gain that follows the pass device's gds/gm as VIN falls, for example a bias that sees VIN - VOUT, or a pass device with more intrinsic gain at 0.4 V of VSD. Attempt 1's constant-gm bias is the way to make the rest of the gain a resistor ratio, once the offset that its pair adds in the low-power range is dealt with.
