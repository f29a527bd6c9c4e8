# The output-side canceller

For one release the fast range met its supply-rejection row through a second mechanism beside the enhancer: an NMOS sink at VOUT whose gate took VIN's ripple through a 5 pF MIM capacitor and its bias from a replica of pass slice 1 (attempts 7 and 8 of the note on supply rejection at low VIN with heat). With it drawn in the core, psr_fast read -24.3 dB at worst and psr_lp -25.4 dB over the five corners (signoff run on commit 35486b4). It has been taken out of the design, the core and its layout.

## Cause

The specification names the blocks and keeps every block but the enhancer plain, and the enhancer is an Rin-Cin high-pass driving a pair whose current is injected at the buffer input. The canceller was a sink at VOUT with a bias chain of its own (replica, diode, knee, lag resistor) that shared only the feed pin with the enhancer, so it was a second supply-cancellation path. It also turned the output's ripple into the difference of two large, nearly equal currents, tuned to the full load. Runs at the review of the canceller (core extracted, scratch decks that include the top level, commits 3ecc111 without and 7c1d054 with it) show what that cost:

| Figure | Enhancer alone | With the canceller |
|---|---|---|
| Current from VIN beyond the load, 20 mA fast, tt / ss_cold / ss_hot | 0.08 / 0.06 / 0.25 mA | 1.63 / 1.45 / 1.56 mA |
| VIN from 1.6 to 1.95 V in 1 us, fast, 1 mA, tt | +1.19 / -0.01 % | +2.14 / -2.55 % |
| psr_fast spread over 10 mismatch samples, resistor load, tt / ss_cold | 0.67 / 0.70 dB | 4.62 / 4.70 dB |
| psr_fast at ss_cold, resistor load, 18 / 20 / 22 mA | | -29.5 / -26.3 / -23.4 dB |
| 50 mV at 1 MHz on VIN, 20 mA, tt: VOUT at 1 and 2 MHz | | 0.61 and 0.66 mV |

On the line step the sink's gate followed the ramp through the feed capacitor by about 0.29 V and the sink jumped from 0.27 to 6.5 mA. Thirty mismatch samples at ss_cold took psr_fast over -24 dB in 13. With the canceller in place the enhancer_cin fault no longer moved psr_fast at all, because the fast range rested on the sink.

## Fix

The canceller is gone from design/, the core's netlist and layout, the planted faults and the documents, and the enhancer's Cin is back at 50 um square. Supply rejection at low VIN with heat has to come from the enhancer and plain means again, so psr_fast and psr_lp stand in the pending list at ff_hot_1v6 (and psr_lp at ss_hot) until an enhancer whose current follows the pass device over VIN is built. The attempts towards that are in the note on supply rejection at low VIN with heat.
