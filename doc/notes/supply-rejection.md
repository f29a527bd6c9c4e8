# Supply rejection at 1 MHz

The first circuit read -22.7 dB at tt, -14.8 dB at ss_cold and -21.9 dB at ff_hot in the fast range at 20 mA (psr bench, signoff sim at each corner), against -24 dB.

## Cause

At 1 MHz the outer loop through FB has no gain left, so only the local loop through Cc fights the ripple. Its gain is about (Cc/C_VB)(gm/gds) of the pass device, and with L = 0.35 um the pass device had gm/gds of only 10 to 11 at 20 mA. Its gds (12 to 20 mS) sets the output node at 1 MHz, not the 100 pF (0.63 mS). The enhancer kept VSG still but could not touch the ripple current through gds, and half of its current entered at node X, where Cc to VOUT took part of it and turned its phase. At ss_cold the EA's cascode also left saturation, because VB had to sit at 0.21 V (see the note on gate headroom).

To see what the enhancer must deliver, we injected a test current at VB with the enhancer off and solved for the current that nulls VOUT at 1 MHz (one-off AC runs on a copy of the top, not kept in the project). The null is close to a pure capacitive current that leads VIN by 83 to 88 degrees. It is 6.6 uA per volt at tt, 9.3 at ss_cold and 5.4 at ff_hot, about the same in both ranges and the same with a resistor or a current-sink load. The same null injected at X needs 113 to 125 degrees of lead, which a high-pass cannot give.

## What was tried

Each figure is from signoff sim on a copy of the project with the changed circuit (not kept), fast and low-power range at 20 and 2 mA, worse of the two loads.

| Attempt | psr_fast tt / ss_cold / ff_hot (dB) | Why it was not kept |
|---|---|---|
| Followers 90 um wide, nothing else | -22.8 / -21.3 / -22.0 | function at ff_hot rose to 8.8 % |
| Pass device L = 0.5 um, 2.5 times the width | -25.1 / -9.9 / -24.8 | phase margin 25 degrees, VB too low at ss_cold |
| Enhancer as a five-transistor OTA into VB, biased from VIN, with a pass device of L = 0.45 um and 10 mm | -25.5 / -20.3 / -26.1 | phase margin 35 degrees at tt, and at light load VB sits above the OTA's output range and the OTA pulls it down (with the first pass device VOUT reached 1.60 V at 0.1 mA at ff_hot) |
| Enhancer into node X, same pass device | -22.2 / -18.4 / -21.9 | X diverts the current into Cc |
| EA tail in the fast range three and six times larger | -22.5 / -21.7 / -21.4 and -21.3 / -20.5 / -20.4 | the outer loop loses margin and gains nothing at 1 MHz |

## Fix

The enhancer now injects at PD, the diode of the EA's PMOS output mirror. The VHP side of the pair sources its current straight into PD, and the VREF_PSR side goes into the left diode load, whose cascoded mirror pulls the same DC current back out of PD. At 1 MHz the whole differential current reaches VB through the PMOS mirror alone. The mirror is short (8/2.5 and 16/2.5 um), so its pole stays near 10 MHz with 1 uA in the diode. The pair's drain at PD needs its source well above PD, so VREF_PSR is now made one pair VSG plus 0.1 V below VIN and low-passed to VSS. The pass device went to L = 0.4 um and 7 mm, and the followers to 90 um. C1 went from about 7 to 14 pF for margin, and the enhancer tail from 2.25 to 6 uA to deliver the null current through the larger C_VB.

The pass device's operating points, from the pass_op bench (signoff sim at each corner on the committed netlists):

| Corner | gm, 20 mA (mS) | gds, 20 mA (mS) | gm/gds | Cgd (pF) | gm, 2 mA (mS) | gds, 2 mA (mS) | gm/gds |
|---|---|---|---|---|---|---|---|
| tt | 169.9 | 12.35 | 13.8 | 0.146 | 22.7 | 1.58 | 14.4 |
| ss_cold | 207.3 | 16.84 | 12.3 | 0.145 | 27.8 | 2.12 | 13.1 |
| ff_hot | 143.0 | 10.21 | 14.0 | 0.150 | 17.0 | 1.44 | 11.8 |

On the schematic the fast range now reads -26.5, -26.6 and -25.2 dB, and the low-power range -22.9, -24.4 and -21.7 dB (tt, ss_cold, ff_hot). Both rows are met, but the margins of -27 and -23 dB that we wanted for extraction are not, and neither is the stretch goal of -32 dB. A tail of 7 uA reached -30 dB at every corner on a copy but took the low-power quiescent current over 25 uA and the three-sigma output offset over 3 %, because the enhancer's DC current flows through the EA's mirrors (see the note on mismatch through the enhancer current).
