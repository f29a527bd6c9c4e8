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

Rin is given as its length at w = 0.35 um (13 um is about 37 squares), R1 in squares of its 1 um width.

Each figure is from signoff sim on a copy of the project (schematic core unless the row says otherwise, worse of the two loads), fast and low-power range.

| Attempt | psr_fast / psr_lp (dB): tt, ss_cold, ff_hot, ff_hot_1v6, ss_hot | Why it was not kept |
|---|---|---|
| 1. Enhancer tail fed from a constant-gm reference with a start-up path, VREF_PSR 0.2 V lower so the tail saturates, pair 25/4 um, R1 of 11 squares, Rin 19.5 um long | -27.6/-24.5, -25.8/-27.3, -26.6/-21.4, -19.4/-19.2, -24.0/-22.4 | the output's offset between the ranges grew to +1.5 and -1.9 % at ff_hot, and 30 mismatch samples there read +3.10 and -3.81 % at three sigma |
| 2. Attempt 1 with the pair back at 50/8 um | -24.4/-21.6 at tt, -24.1/-19.8 at ff_hot | psr_lp misses at ff_hot, and the offset spread at ff_hot stays at 2.8 % |
| 3. Attempt 1 with the tail from the IBIAS mirror, still saturated | -27.7/-24.4, -29.0/-22.5, -26.4/-20.9, -18.8/-18.1, -24.5/-22.4 | the output reads -2.27 % at ff_hot before any mismatch |
| 4. The first enhancer with only the AC path changed: R1 of 12 squares, Rin 13 um long, 12.8 pF on VREF_PSR | -28.9/-23.1, -28.0/-21.4, -29.4/-22.0, -18.7/-18.0, -24.8/-21.1 | kept |
| 5. Attempt 4 with R1 back at 10 or 11 squares, for the phase margin that the crossings at 1.95 V and -40 C with the passives high lack (core extracted) | R1 of 10: -25.6/-20.7, -24.7/-19.5, -26.9/-20.3, -18.4/-17.1, -22.5/-18.5; R1 of 11: -26.2/-21.2, -25.5/-19.8, -27.4/-20.6, -18.6/-17.4, -23.4/-19.2 | pm_fast at ss, 1.95 V, -40 C with the passives high reads 45.7 degrees with R1 of 10 and 42.4 with 11, against 39.0 with 12, but psr_lp at ss_cold misses with either, and every figure is 0.4 to 1.7 dB worse |

With the core extracted, attempt 4 reads -26.9/-21.7, -26.3/-20.1, -28.0/-21.0, -18.8/-17.7 and -24.2/-19.9 dB at the five corners (signoff sim psr at the five corners on commit c8cbc3e), so psr_lp misses at ss_hot by 0.1 dB as well. The crossings run on the same commit misses at five of seven crossings, worst -19.5/-16.6 dB at ss, 1.95 V, -40 C with the passives high (*Crossings*).

Sweeps of the enhancer's gain (Rin, Cin, the tail and the VREF_PSR capacitor) in attempts 1 and 4 left ff_hot_1v6 between -16 and -20.6 dB in the fast range. A larger gain that helps there takes tt and ff_hot over the limit. In attempt 1, R1 of 13 squares gained another 1 to 2 dB but left 40 degrees of margin at ss_cold with 20 mA.

## Fix

Attempt 8 below (the canceller) met both rows at the five corners but was a second supply-cancellation mechanism outside the specified architecture, and it was taken out again (note: The output-side canceller). The enhancer itself was then rebuilt on ratios and made to follow VIN (attempts 9 to 12 at the end of this note). Attempt 12 is the design: a constant-gm reference sets the pair's gm, a matched pair senses (VIN - VOUT)/R and takes it from the reference's copy before the tail mirror, both pair devices are cascoded from VREF_PSR, and the reference side leaves PD through a mirror of its own.

## The enhancer's current against the null current

After attempt 5 we compared, at 1 MHz, the current that the enhancer puts into PD with the current that would null VOUT's ripple there. Both come from the psr bench's run folders (schematic core, fast range, 20 mA into the current sink) on a scratch copy: one AC run as the bench has it gives VOUT with the enhancer (H_on) and with Cin on a quiet supply (H_off); a second run with VIN quiet and 1 A of AC current into PD of the quiet-Cin copy gives the transfer from PD to VOUT (H_i). The null current is -H_off / H_i and the enhancer's current is (H_on - H_off) / H_i, both per volt of VIN ripple, with their phase against VIN.

| Corner | Null current | Enhancer's current | Ratio | psr_fast |
|---|---|---|---|---|
| tt | 5.35 uA at -110 deg | 5.54 uA at -121 deg | 1.04 at -12 deg | -28.9 dB |
| tt, passives high | 5.74 uA at -114 deg | 6.92 uA at -125 deg | 1.21 at -11 deg | -26.0 dB |
| tt, passives low | 4.94 uA at -105 deg | 4.22 uA at -117 deg | 0.86 at -13 deg | -27.3 dB |
| ss_cold | 7.80 uA at -110 deg | 8.13 uA at -120 deg | 1.04 at -10 deg | -28.0 dB |
| ss, 1.95 V, -40 C, passives high | 5.12 uA at -112 deg | 8.49 uA at -120 deg | 1.66 at -8 deg | -20.2 dB |
| ff, 1.95 V, -40 C, passives low | 4.55 uA at -100 deg | 5.05 uA at -114 deg | 1.11 at -14 deg | -27.5 dB |
| ff_hot | 4.08 uA at -111 deg | 3.77 uA at -124 deg | 0.93 at -13 deg | -29.4 dB |
| ff_hot_1v6 | 6.46 uA at -104 deg | 3.64 uA at -124 deg | 0.56 at -20 deg | -18.7 dB |
| ss_hot | 7.20 uA at -117 deg | 5.99 uA at -129 deg | 0.83 at -12 deg | -24.8 dB |

In the low-power range the ratio's phase is 14 to 25 degrees late. Three things stand out:

- The enhancer's current spreads by 2.3 times over the corners, the null current by 1.9 times, and the two do not move together. The enhancer's current follows the passives (6.92 against 4.22 uA at tt, high against low) and the temperature (5.05 uA at ff and -40 C against 3.77 uA at ff and 105 C), neither of which moves the null current much. The null current follows VIN (6.46 uA at ff_hot_1v6 against 4.08 uA at ff_hot) and the process, and the enhancer's current does not follow VIN at all.
- The enhancer's current arrives 8 to 20 degrees late in the fast range and 14 to 25 degrees late in the low-power range. With the magnitude exact, 20 degrees alone would leave a third of the ripple.
- The bleeder is not the cause. With the replica fed from a quiet copy of VIN, psr_fast at ff_hot_1v6 read -17.4 dB instead of -18.8 dB (core extracted): the replica's leakage follows VIN the other way from the pass device's gds and helps a little.

A shorter or longer Rin moves every corner's ratio together: 10 um long, ss at 1.95 V, -40 C with the passives high reached -26.0 dB but ff_hot_1v6 fell to -17.4 dB, and 16 um long, ff_hot_1v6 rose only to -19.6 dB, held back by its phase, while tt fell to -23.9 dB (schematic core).

## Attempt 6: a capacitor from VIN into the EA's left diode

The null-current table suggests what a fixed injection could do. VOUT's ripple at 1 MHz is linear in the injected currents, so from three AC runs at each corner (the regulator with the enhancer, with Cin on a quiet supply, and with a test current into PD) the ripple can be worked out for the enhancer's current scaled by a and an added current into PD of any fixed size and phase. Over all twelve corners (the five locked and the seven crossings, schematic core, fast and low-power range, worse of the two loads) the best such pair gives -25.5 dB fast and -27.4 dB low power at worst (a of 0.35 and 0.20, about 4 uA per volt at -100 to -105 degrees), against -18.7 and -17.4 dB now; with the added current held at -90 degrees, as a capacitor would give it, -24.5 and -26.3 dB. A current into INJ_L leaves PD through the left mirror with its sign turned, so a capacitor from VFF to INJ_L gives a current of the right phase, with no DC current and no change to the offset, and its size is a MIM capacitor's, like C1's.

We built it on scratch copies with the capacitor (Cff) in the enhancer beside a smaller Cin, and swept Cin, Cff and Rin (psr bench, schematic core, seven corners: tt, ss_cold, ff_hot, ff_hot_1v6, ss_hot and the crossings ss at 1.95 V, -40 C and ff at 1.95 V, -40 C, both with the passives high):

| Cin, Cff (um square), Rin (um long) | Worst psr_fast / psr_lp, seven corners | Where |
|---|---|---|
| 50, none, 13 (the design) | -18.7 / -17.4 dB | ff_hot_1v6 / ss at 1.95 V, -40 C |
| 30, 18, 13 | -21.4 / -20.8 dB | ff_hot_1v6 / ss at 1.95 V, -40 C |
| 25, 20, 13 | -21.9 / -21.7 dB | ff_hot_1v6 / ss at 1.95 V, -40 C |
| 25, 22, 13 | -20.8 / -19.0 dB | ss at 1.95 V, -40 C, for both; at the five locked corners -24.4 / -25.3 dB |
| 20, 19, 20 | -21.8 / -21.8 dB | ff_hot_1v6 / ss at 1.95 V, -40 C |

Twenty-six variants were run; the best stay near -22 dB at worst, because ff_hot_1v6 wants more injection and ss at 1.95 V, -40 C with the passives high wants less, and a MIM capacitor, like the enhancer, gives more with the passives high. With Cin of 25, Cff of 20 and Rin of 13 the other five crossings read -22.8 to -40.0 dB fast and -23.1 to -33.4 dB low power. The capacitor loads INJ_L, whose pole is part of the EA's left path, but it costs little margin: the loop bench read pm_fast 47.9 degrees at tt, 43.3 at ss_cold, 32.3 at ss, 1.95 V, -40 C and 34.8 at ff, 1.95 V, -40 C, both with the passives high, against 48.1, 43.7, 32.9 and 35.3 degrees for the design on the same schematic core. (The schematic core reads the fast range's margin 5 to 6 degrees lower than the extracted one: 49.5 degrees at ss_cold and 39.0 at ss, 1.95 V, -40 C with the core extracted.) The highest PSR from 10 kHz to 100 MHz rose from +1.6 to +3.8 dB in the fast range. Attempt 6 was not built into the design in this round: it still misses psr_fast at ff_hot_1v6 (-21.9 dB), it makes the ripple above 10 MHz worse, and landing it needs a review of the changed enhancer, a redrawn core and the model's check, for which there was no time once attempt 7 had shown a route that also lowers that peak.

## Attempt 7: a sink at VOUT in phase with VIN's ripple (prototype)

Following the worked-out sums below, we tried on a scratch copy an NMOS (200/0.15 um) from VOUT to VSS whose gate takes VIN's ripple through 5 pF and its DC bias through 1 Mohm from a 2/0.15 um diode fed by an ideal current, 4 uA in the fast range and 0.25 uA in the low-power range (a mirror ratio of 100, so about 0.4 mA and 25 uA in the NMOS if the two drains sat alike; the NMOS current was not read), with Cin cut to 20 um square. This is a prototype for the supply rejection at full load only: its bias does not follow the load, so it would sink the same current at no load and over-cancel there. Over the same seven corners (schematic core) it read -23.6 dB fast and -22.2 dB low power at worst (ss_hot in both), -25.4 and -24.4 dB at ff_hot_1v6, and over the other five crossings -22.4 and -19.6 dB at worst (ss, 1.6 V, 105 C with the passives low); the highest PSR from 10 kHz to 100 MHz fell to -7.1 dB. Twelve variants of the two currents and Cin were run; 4 uA and 0.25 uA with Cin of 20 um was the best. The loop bench read the same margins as without it (32.9 degrees at ss, 1.95 V, -40 C, schematic core).

We then gave the sink a bias that follows the load, on another scratch copy (schematic core only, since the core has no VG1 port yet). A replica of pass slice 1 (pfet_01v8_lvt 7/0.4 um, gate at VG1, source at VIN) feeds a 10/0.15 um NMOS diode, whose level reaches the sink's gate through 1 Mohm while 5 pF from VIN brings the ripple. The sink is 50/0.15 um in both ranges and another 550/0.15 um in the fast range, switched in series by ON2. At tt and 20 mA the replica carries 28 uA and the sink 1.6 mA, 8 % of the load, with a gm of 29 mS, more than twice the pass device's gds (12.4 mS), and at no load almost nothing. So the sink over-cancels the gds current on its own and the smaller enhancer makes up the difference; how the two combine across corners was not taken apart. Cin was 20 um square. Over the twelve corners (psr bench, worse of the two loads) it read:

| Corners | psr_fast | psr_lp | Highest PSR, fast |
|---|---|---|---|
| tt, ss_cold, ff_hot, ff_hot_1v6, ss_hot | -30.7, -24.9, -25.0, -25.1, -24.2 dB | -35.7, -28.2, -31.4, -31.9, -24.5 dB | -8.5 to -15.7 dB |
| ss 1.95 V -40 C high, ff -40 C low, ff -40 C high | -28.1, -23.3, -20.8 dB | -39.1, -36.7, -26.8 dB | -4.9 to -11.3 dB |
| ff 1.6 V 105 C high, tt high, tt low, ss 1.6 V 105 C low | -26.8, -28.5, -33.3, -22.9 dB | -42.2, -45.2, -29.7, -21.2 dB | -10.3 to -17.4 dB |

So on the schematic both rows are met at all five locked corners, and three crossings still miss in the fast range. The other benches, on the schematic, at the corners named: pm_fast 50.9, 46.2, 59.1, 67.5 and 62.5 degrees at tt, ss_cold, ff_hot, ff_hot_1v6 and ss_hot, and 34.6 at ss, 1.95 V, -40 C with the passives high (48.1, 43.7 and 32.9 degrees without the sink at tt, ss_cold and that crossing); iq_fast 84.3 uA and iq_lp 24.5 uA at tt (73.8 and 24.0 without it); undershoot 130, 165 and 93 mV and overshoot on release 171, 236 and 117 mV at tt, ss_hot and ff_hot (138, 174 and 98 mV, and 298, 312 and 137 mV, without it); function within 1.81 % and the peaks at a RANGE change within 2 mV of the design's; start-up 58 to 91 us with a peak of 1.211 V. At ff, 1.95 V, -40 C with the passives high the loop bench gave no crossover: its AC solution there is noise above 10 MHz in every case, while the same circuit's operating point and a short AC sweep from it look normal. That was not resolved. The model bench, the extracted core, the psr bench's copy without the enhancer, the Cin fault and the accuracy and mismatch rows were not run with the sink. A scratch redraw of the core with VG1 brought out as a port and Cin of 20 um square passed the core's sign-off (DRC, LVS, extraction and the VB-to-gate bandwidth, 5.86 MHz at worst) at 13,102 um², and with Cin that small and no sink psr_fast reads -18.7 dB at tt, so the two changes only make sense together.

Before any of this was built into the design, the plan for the load-following sink was read against the specification by a reviewer with no part in it (see *Review of the output-side sink* in the design review). The reviewer modelled the sink beside the pass device alone, with VOUT held, and found that the plan's text gave the sink 0.7 mA where its sizes give about 2 mA, that the sink's gm falls by 14 % from 1.95 to 1.6 V while the pass device's gds rises by 37 % (the replica's VSD shrinks with VIN), that mismatch spreads the sink's gm by 4.8 % (fast) and 9.1 % (low power) at one sigma, and that at 0.1 mA it over-cancels by 2 to 3 times.

## Attempt 8: the canceller, built

Attempt 7's load-following sink went into the design as its own block (design/canceller.spice), first as a schematic beside the drawn core, with VG1 brought out of the core as a port and Cin cut to 20 um square in the core and its layout. Against the prototype, its 1 Mohm and 5 pF are now the kit's high-resistance poly (0.35 by 1080 um) and a 50 um square MIM capacitor, and the fast sink's gate is fed from the small sink's gate through another 0.35 by 60 um of poly (about 55 kohm). That resistor and the sink's gate capacitance make the fast sink lag by about 10 degrees at 1 MHz (8.9 to 13.0 degrees in the second reviewer's decks). We found the lag by working out, at each corner, the sink admittance that would null VOUT's ripple on top of the present one: from the psr bench's decks with an extra AC-only transconductance from VIN's ripple into VOUT, VOUT is linear in it, so two AC runs give the null. In the fast range the null wanted 2 to 4 mS more sink at -90 degrees at every locked corner (a current that lags VIN's ripple), and it wanted nothing of the kind in the low-power range, so only the fast sink has the resistor. Resistors of 8, 13, 20, 60 and 90 um were tried the same way, on the prototype's decks with its ideal 1 Mohm and 5 pF; 60 um took the quadrature part below 2 mS at every locked corner, and 90 um went past the null at tt and ss_cold.

The reviewer's S2 said the sink's gm should follow VIN through a replica whose VSD follows the pass device's. We tried that with an ideal replica whose drain was held at VOUT by a controlled source (analysis only, on the prototype's decks at the five locked corners, extracted core): the null moved by 1.2 to 1.8 mS at every corner alike and the spread across corners did not shrink, so the replica's VSD is not what sets the spread. The switch in series with the fast sink stays in its source, since ON2 is only at VIN and a switch at VOUT's side would have about 0.4 V of gate drive at 1.6 V.

With the core extracted and the canceller still a schematic (signoff run on commit 1b4b60d):

| Corner | psr_fast | psr_lp | Highest PSR, fast | pm_fast | Overshoot on release |
|---|---|---|---|---|---|
| tt | -34.2 dB | -38.1 dB | -3.2 dB | 62.0 deg | 169 mV (299 mV before) |
| ss_cold | -25.4 dB | -29.6 dB | -1.2 dB | 56.9 deg | 131 mV |
| ff_hot | -26.6 dB | -30.7 dB | -5.3 dB | 68.6 deg | 118 mV (138 mV before) |
| ff_hot_1v6 | -26.3 dB | -32.5 dB | -3.9 dB | 74.7 deg | 135 mV |
| ss_hot | -26.7 dB | -25.7 dB | -2.3 dB | 71.2 deg | 233 mV (313 mV before) |

Every row of the specification is met at all five corners. The PSR at 0.7 and 1.4 MHz is within the specification's limits everywhere (worst -24.9 dB fast at 1.4 MHz, ss_cold) and psr_fast_stretch reads -34.2 dB. The quiescent current rose to 84.2 uA in the fast range and 24.5 uA in the low-power range (73.8 and 24.0 uA before); the canceller adds that at no load. At 20 mA in the fast range the replica carries 29 to 38 uA and the sink 1.5 to 2.1 mA, so the regulator draws 7 to 11 % more than its load there. The model's agreement at 1 MHz fell to 3.3 dB in the low-power range at ss_cold on the first run, because with the ripple this small a 0.35 % difference between the schematic slices' gm and the drawn core's moved the prediction by that much. The model now takes the pass device's gm from the opened loop's VB to VOUT response, and read 2.5 dB at worst on that commit (tt, low-power range).

Two things then came out of runs that no row makes. First, the sink over-cancelled at light load in the fast range. A sweep of the psr deck's resistor load from 0.1 to 20 mA (scratch runs, core extracted) read -9.2 dB at 0.1 mA at tt against -23.0 dB with the canceller's feed capacitor on VSS, and the canceller made the fast range worse than without it up to about 5 mA. The sink's gm per ampere rises towards weak inversion much faster than the pass device's gds does. A resistor beside the diode, switched on with the fast range, now takes the replica's current up to about a tenth of full load, so the sink stays nearly off there. We tried 20 and 40 kohm with a replica four times larger, and 160 kohm with the replica as it is; the last, with the fast sink widened from 550 to 600 um to win back the full-load margin, is built. Second, mismatch. Thirty samples of the psr deck with the kit's mismatch switch (scratch AC runs, seeds 1 to 30) took psr_fast at ss_cold over -24 dB in 6 of 30 before the knee. A replica and diode four times larger halved the low-power spread (one sigma 1.7 against 3.2 dB at ss_cold) but left the fast one (1.4 against 1.5 dB), so they were not kept; what spreads the fast range was not traced.

The canceller was then drawn into the core, so that the extracted PSR covers it. Its feed capacitor became a met4 and met5 MIM (cap_mim_m3_2) of the same area, 125 by 20 um over the pass array, with the sink's gate on the top plate, so the bottom plate's coupling to the array lands on VFF. The replica and diode stay single fingers, because two fingers moved the sink's bias and cost 6 dB at tt. The core grew to 271.3 by 53.2 um, 14,419 um², with the feed capacitor over the pass array.

With the canceller drawn and the core extracted (signoff run on commit 35486b4):

| Corner | psr_fast | psr_lp | Highest PSR, fast | pm_fast | Overshoot on release | PSR at 0.1 mA, fast (feed on VSS) |
|---|---|---|---|---|---|---|
| tt | -38.0 dB | -37.0 dB | -3.0 dB | 62.1 deg | 172 mV | -23.8 dB (-23.8 dB) |
| ss_cold | -24.3 dB | -29.2 dB | -1.0 dB | 56.8 deg | 134 mV | -21.0 dB (-21.0 dB) |
| ff_hot | -26.3 dB | -31.3 dB | -5.2 dB | 68.9 deg | 118 mV | -16.1 dB (-25.2 dB) |
| ff_hot_1v6 | -26.2 dB | -31.7 dB | -3.8 dB | 74.6 deg | 135 mV | -18.6 dB (-20.2 dB) |
| ss_hot | -25.2 dB | -25.4 dB | -2.2 dB | 69.8 deg | 237 mV | -20.2 dB (-20.1 dB) |

The PSR at 0.1 mA comes from scratch runs of the psr deck of the same commit with its resistor load at 0.1 mA, as built and with the canceller's feed capacitor on VSS. At ff_hot the pass device carries the bleeder's milliamperes even at 0.1 mA, so the knee does not hold the sink off there and the canceller still over-cancels. The quiescent current reads 73.9 uA in the fast range and 24.5 uA in the low-power range at tt: with the knee, the canceller draws almost nothing at no load. psr_fast at ss_cold keeps only 0.3 dB to its limit, and thirty mismatch samples there take it over -24 dB in 13 (design review, C2). Balancing ss_cold against ff_hot with one more scale of the sink would gain about 0.8 dB at ss_cold and cost ff_hot about 1.2 dB (worked out from the null at both corners), which does not change the picture, so it was not drawn.

What is left is the spread of the null, which the sink does not follow. The figures in this paragraph and the table below are from the canceller as a schematic, without the knee. The sink's own transadmittance at 1 MHz, read as the null's change when the feed capacitor is tied to VSS, is 13 to 18 mS in the fast range at the five corners, while the sink that would null the ripple with the enhancer as it is spans 12 mS (ff_hot, 1.95 V) to 26 mS (ss_cold, 1.6 V) there. At ff, 1.95 V, -40 C with the passives high the null wants 14.5 mS less than the sink gives, because the enhancer gives more there.

| Corner, fast range, 20 mA into the sink | Null admittance still wanted | psr_fast |
|---|---|---|
| tt | -2.5 mS | -34.2 dB |
| ss_cold (1.6 V, -40 C) | +8.7 mS | -25.4 dB |
| ff_hot (1.95 V, 105 C) | -5.3 mS | -26.6 dB |
| ff_hot_1v6 (1.6 V, 105 C) | +5.3 mS | -26.3 dB |
| ss_hot (1.6 V, 105 C) | +4.5 mS | -26.7 dB |
| ss, 1.95 V, -40 C, passives high | -6.5 mS | -28.4 dB |
| ss, 1.6 V, 105 C, passives low | +6.0 mS | -24.1 dB |
| ff, 1.95 V, -40 C, passives low | -10.5 mS | -23.2 dB |
| ff, 1.95 V, -40 C, passives high | -14.5 mS | -20.7 dB |

(In-phase part only; the quadrature part is below 2 mS at the five corners and below 3.6 mS at the crossings. Locked corners from the signoff run on commit 1b4b60d, crossings from signoff sim of the psr bench on commit 6cb2166, whose circuits are the same.)

## Attempts 9 to 11: the enhancer alone, set by ratios

With the canceller out, we rebuilt the enhancer on scratch copies along the lines that the null table asks for (schematic core, signoff sim of the psr bench at the five corners and the seven crossings, worse of the two loads, fast and low-power range). Two scratch decks helped: one that prints the enhancer's current and the null current at PD as above, and one that prints the enhancer's operating point.

First we looked for the gain that each corner wants. Sweeping the tail current of a saturated tail over five times (pair 50/8 um) moved every corner through its best, but ff_hot_1v6 never got below -19.7 dB in the fast range on the resistor load. There the enhancer's current arrives 20 to 30 degrees late, so no gain can cancel it. Two things set that lag. The pair's gate capacitance loads VHP (50/8 um is about 400 um² of gate behind Rin), and at ff the pair's drain sits only about 0.1 V below its source once VREF_PSR is lowered for a saturated tail. A pair of 25/2 um with VREF_PSR's drop at 150 um instead of 100 um (about 0.18 V across the tail) gained 3 dB at ff_hot_1v6.

| Attempt | psr_fast / psr_lp (dB): tt, ss_cold, ff_hot, ff_hot_1v6, ss_hot | Worst crossing, fast / low power | Why it was not kept |
|---|---|---|---|
| 9. Tail from a constant-gm reference (lvt beta multiplier, K = 8, res_high_po of 512 um), so gm times Rin is a ratio of like resistors; a subtraction that follows VIN - VOUT (an lvt 4/1 um PMOS with its gate at VOUT and 1400 um of res_high_po in its source, mirrored 1 to 4 out of the tail through a 1 Mohm and 3.2 pF filter); pair 25/2 um | -27.4/-24.1, -30.3/-22.6, -26.9/-21.9, -21.7/-20.7, -27.9/-22.6 | -23.1 dB (ss, 1.95 V, -40 C, passives high) / -19.1 dB (ff, 1.6 V, 105 C, passives high) | the output moved with VIN, because the pair's DC current now changes with VIN and flows into PD and the EA's left diode; vout_low_mismatch read -4.95 % at ff_hot and iq_lp 25.3 uA at tt |
| 10. Attempt 9 with the VREF_PSR side's current in a dedicated 6/6 um NMOS mirror out of PD instead of the EA's left diode, the reference at half the current (1024 um) and the reference device 0.9 times the signal device | -25.7/-23.5, -29.5/-22.4, -25.0/-21.5, -23.0/-20.3, -26.1/-21.5 | -22.2 dB (ss, 1.95 V, -40 C, passives high) / -18.8 dB (ff, 1.6 V, 105 C, passives high) | nominal accuracy within +1.1 and -1.2 %, iq_lp 24.8 uA, but vout_high_mismatch and vout_low_mismatch read +3.44 % (ss_cold) and -3.55 % (ff_hot) at three sigma, against +2.68 and -2.74 % for attempt 4 on the same schematic |
| 11. Attempt 10 without the subtraction | -25.2/-23.0, -29.7/-26.7, -21.8/-20.1, -23.0/-20.3, -27.0/-22.8 | -21.9 dB (ss, 1.95 V, -40 C, passives high) / -18.9 dB (ff, 1.6 V, 105 C, passives high) | the same mismatch rows at +3.15 and -3.61 %, and ff_hot loses 3.2 dB and ff at -40 C and 1.95 V about 2.7 dB, so the subtraction earns its place |

With the dedicated mirror at 20/20 um and the pair at 100/2 um, one sigma of the output at ss_cold fell only to 0.65 % against 0.58 % for attempt 4, and the larger mirror slows the path from the VREF_PSR side (ff_hot_1v6 lost 2 dB with 10/10 um), so the added spread does not come from the pair and the new mirror alone; where it does come from was not traced. The threshold of the subtraction is an lvt threshold, so it subtracts about 18 % of the tail at ff_hot_1v6 already and little at -40 C and 1.95 V, the opposite of what those corners want.

An independent reviewer read attempt 10's plan against the specification; its findings are in the design review (Review of the enhancer set by ratios).

## Attempt 12: the enhancer as built

Attempt 10 read the right PSR but the wrong offset, and its independent review (design review, E rows) showed why: the sensed current ran through an lvt threshold, so it followed temperature more than VIN, and the pair's two drains sat at different VSD, one following VIN and the other not. We changed four things, each checked on the schematic with signoff sim at the five corners and seven crossings.

- The threshold went. An lvt diode with its source at VOUT biases a matched device whose source resistor (2530 um) goes to VIN, so that device carries (VIN - VOUT)/R. Since this current does not follow temperature while the reference is PTAT, the tail falls more steeply with VIN when cold, which is what the cold crossings at 1.95 V ask.
- The sensed current is taken from three copies of the reference in an NMOS diode, which then feeds the tail mirror (17.3 to 1). Taken from the tail node itself it had wasted about 1.7 uA at tt.
- Both pair devices got an lvt cascode (40/0.5 um) with its gate on VREF_PSR, so their VSD no longer follows VIN. The output's drift over VIN fell from about 0.7 % to 0.4 % at worst.
- The VREF_PSR side now leaves PD through its own 4/1 um NMOS mirror with 107 um of poly in each source. With a plain 4/4 um mirror there the output's sigma at ff_hot read 0.73 % over 90 samples, against 0.64 % with the resistors; an 8/8 um one cost 2 dB at ff_hot_1v6 through its slower gate node, and a cascoded one had no room at ss, 1.6 V.

Rin fell from 13 to 10 um long and VREF_PSR's drop from 150 back to 110 um, which gave the hot corners most of their margin. The final sweep on the schematic, fast and low-power range, worse of the two loads:

| Corners | psr_fast | psr_lp |
|---|---|---|
| tt, ss_cold, ff_hot, ff_hot_1v6, ss_hot | -37.4, -28.5, -29.0, -25.7, -34.0 dB | -34.2, -41.2, -25.3, -23.8, -26.6 dB |
| worst of the seven crossings | -29.2 dB (ss, 1.6 V, 105 C, passives low) | -23.5 dB (ff, 1.6 V, 105 C, passives high) |

The output reads +0.68 and -0.55 % at worst before mismatch, +2.65 and -2.76 % at three sigma of 30 samples, iq_lp 24.66 uA at tt, and pm_fast 44.4 degrees on the schematic core at ss_cold. The second review of this design (F rows) found the VHP side's cascode short of room at ff and 105 C, the injection still short of the null's rise with VIN when hot and rising 16 to 32 % with temperature, and the pair's mismatch using the whole offset allowance. The figures with the core drawn and extracted are in the README.

## Direction for the next attempt

The -27 dB goal in the fast range is met everywhere but ff_hot_1v6. Two things would help there: the injection's rise with VIN when hot (F3 of the review), which wants the VIN slope on the pair's gm rather than the tail current, and the VHP cascode's room above PD (F1), which wants more VSG on PD's diode. The pair's mismatch (F7) wants about four times the area, and that costs phase unless Rin gets shorter at the same time.
