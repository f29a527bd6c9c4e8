# Start-up with EN tied to VIN

When EN rises with VIN already up, the bias block brings the regulator up in order. The mirrors come on, VREF_EA follows VREF through the soft-start low-pass (about 20 us), slice 1 comes on a few microseconds later (ON1), and slices 2 to 4 are released as ON2 ramps, 26 to 60 us after EN (ff_hot to ss_cold). The EA always aims at a reference that rises more slowly than the output can follow, and when the three slices are released the output is still 0.1 to 0.25 V below 1.2 V. While EN is low the soft-start capacitor and ON2 are held at VSS.

A chip that ties EN to VIN gets none of that order, so the startup testbench now has this case beside the two that start from EN. VIN rises from 0 to the corner's supply in 10 us, EN and RANGE follow VIN through 1 kohm each, and a 1.2 kohm resistor loads the output (1 mA). The case has its own copy of the regulator, its own VREF resistor and its own IBIAS source. Its figures (t_settle_ramp_us, vout_peak_ramp_v) count from the start of the ramp, and startup_time and startup_peak take the worst of all three cases.

## Failure

Before the fix the new case peaked above the specification's 1.26 V at four of the five corners.

| Corner | Peak | When | Settled within 3 % |
|---|---|---|---|
| tt | 1.2904 V | 36.3 us after the ramp starts | 39.6 us |
| ss_cold | 1.2748 V | 57.7 us | 58.3 us |
| ff_hot | 1.2595 V | 33.7 us | 47.6 us |
| ff_hot_1v6 | 1.2825 V | 24.2 us | 42.3 us |
| ss_hot | 1.3083 V | 47.3 us | 60.0 us |

These are from `signoff sim` of the new startup deck on the design of commit 28005ae, at each corner, with every block simulated as a schematic (a copy of signoff/boaquell.toml without the core's layout key).

## Cause

While VIN is at zero nothing can turn the soft-start reset on, so the bench's 0.6 V reference charges the soft-start capacitor before the ramp begins (VREF_EA is at 0.600 V in the initial operating point). EN follows VIN, so ENB never rises and nothing empties the capacitor. VREF_EA drifts up to about 0.615 V during the ramp, the EA aims at about 1.23 V from the start, and VOUT follows VIN up to that level with no soft start at all (1.260 V at tt, 16 us after the ramp starts).

ON2 then reaches the release level while VOUT already sits at its final value. VB is still where one slice carries the load (1.05 V at tt, against 1.15 V with four), so the three parked gates fall to that follower level together and VOUT jumps by another 35 to 60 mV before the loop catches it (tt, ss_cold, ff_hot_1v6 and ss_hot). At tt the peak comes 36.3 us after the ramp starts, 2.3 us after VG2 leaves VIN. Starting from EN, the same release arrives while VREF_EA is still at 0.47 to 0.55 V, so the step is lost below 1.2 V.

## Fix

A VIN level detector in the bias block holds the soft-start capacitor and ON2 at VSS until VIN can carry the output. It has two legs, each a twentieth of a bias line (1/20 um against the 4/4 um diodes, about 50 nA at tt).

| Device | Size | Role |
|---|---|---|
| xdet_d | pfet_01v8_lvt, 1/20 um, diode from VIN | det_a sits one VSG below VIN |
| xdet_s | nfet_01v8, 1/20 um, gate on NB | about 50 nA out of det_a |
| xdet_n | nfet_01v8_lvt, 1/20 um, gate on det_a | pulls det_x low once det_a passes its threshold |
| xdet_p | pfet_01v8_lvt, 1/20 um, gate on PB | about 50 nA into det_x |
| xok_p, xok_n, xlow_p, xlow_n | two inverters | vin_low, high while VIN is below the level |
| xlow_ss | nfet_01v8, 2/0.5 um | empties VREF_EA beside the EN reset |
| xlow_on2 | nfet_01v8, 1/0.15 um | holds ON2 beside the EN reset |

The level is one lvt VSG plus one lvt VGS at that current, and the long channels put it near 1.2 V at tt. We use the bias lines rather than a resistor divider, because a divider would need several megohms of res_high_po to stay within the quiescent budget. With EN tied to VIN the bias lines come up with VIN, so the detector needs no bias of its own. With EN low its legs are off, and the EN resets hold both nodes anyway. The reset on VREF_EA is four times the width of the EN reset, because vin_low only rises with VIN and must empty 10 pF in the 1 to 3 us between VIN reaching an NMOS threshold and the detector's level.

After the release the regulator starts exactly as it does from EN, with VIN still rising beneath it. The level has no hysteresis. It lies 0.17 V below VIN at ss_cold and further below at every other corner, so ripple on VIN in operation does not reach it.

The levels and internal nodes below were read from a copy of the deck that also saves VREF_EA, ON2, VB, VG2 and vin_low, at the same corners. The figures for the start from EN above come from the same kind of copy at tt, ss_cold and ff_hot.

| Corner | VIN at release | VIN when VREF_EA falls below 50 mV | VG2 leaves VIN | VOUT then |
|---|---|---|---|---|
| tt | 1.198 V | 0.830 V | 34.7 us after the ramp starts | 0.891 V |
| ss_cold | 1.430 V | 0.992 V | 55.2 us | 1.008 V |
| ff_hot | 0.944 V | 0.749 V | 24.0 us | 0.883 V |
| ff_hot_1v6 | 0.945 V | 0.733 V | 24.1 us | 0.896 V |
| ss_hot | 1.119 V | 0.815 V | 44.2 us | 0.922 V |

## Results

`signoff sim` of the startup testbench at each corner on the design with the detector, every block as a schematic (same configuration as above):

| Corner | EN, resistor | EN, current sink | VIN ramp |
|---|---|---|---|
| tt | 73.3 us, 1.2046 V | 73.3 us, 1.2045 V | 78.2 us, 1.2046 V |
| ss_cold | 87.8 us, 1.2032 V | 87.8 us, 1.2031 V | 96.0 us, 1.2032 V |
| ff_hot | 58.3 us, 1.2100 V | 58.3 us, 1.2099 V | 59.9 us, 1.2100 V |
| ff_hot_1v6 | 58.9 us, 1.2094 V | 59.0 us, 1.2093 V | 62.3 us, 1.2094 V |
| ss_hot | 92.2 us, 1.2112 V | 92.2 us, 1.2112 V | 93.9 us, 1.2112 V |

Each entry gives the settling time within 3 % and the peak. startup_time reads 96.0 us at worst (ss_cold) against 200 us, and startup_peak 1.2112 V (ss_hot) against 1.26 V. In the VIN-ramp case the peak is the final value, reached at the end of the run. The two EN cases moved by at most 0.05 us and 0.1 mV against the same runs without the detector.

The other testbenches that the change could touch, from `signoff sim` on the same configuration before and after the detector:

| Figure | Before | After |
|---|---|---|
| iq_fast, tt | 73.834 uA | 73.950 uA |
| iq_lp, tt | 24.015 uA | 24.131 uA |
| function, vout_err_pct, tt and ss_cold | 0.642 %, 1.731 % | 0.642 %, 1.732 % |
| function, RANGE fall, rise and fall again peaks, tt | 91.1, 80.3, 91.1 mV | 91.0, 80.2, 91.1 mV |
| function, the same at ss_cold | 76.8, 8.1, 76.8 mV | 76.8, 8.1, 76.8 mV |
| function, drop when 20 mA arrives after the wait, tt and ss_cold | 98.0, 158 mV | 98.0, 158 mV |

The detector draws 0.116 uA at tt, which leaves iq_lp 0.87 uA under its limit of 25 uA.

Slower ramps were run once outside the testbench, as scratch copies of the deck with only the VIN-ramp regulator and the ramp stretched to 100 us and to 1 ms, at the five corners. The peak stays at the final value with 100 us. With 1 ms it reaches 1.2260 V at ff_hot and 1.2223 V at ff_hot_1v6, where the detector releases at 0.91 V and slices 2 to 4 come in while VIN is near 1.0 V, and at most 1.2171 V elsewhere.

The psr, loop, accuracy, load_step and model testbenches, the extracted core and the crossings were not run for this change.
