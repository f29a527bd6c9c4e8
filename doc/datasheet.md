# Boaquell datasheet

Boaquell is a 1.2 V linear post-regulator for the core rails of a power-management chip, in SKY130 with 1.8 V devices. It runs from the output of an on-chip buck converter (1.6 to 1.95 V) that switches near 1 MHz, and it holds its output on 100 pF of on-chip MIM capacitance with no external capacitor. A feed-forward enhancer cancels most of the buck's ripple at 1 MHz. The RANGE pin selects a fast range for loads up to 20 mA or a low-power range for loads up to 2 mA.

## How it works

The pass device is a PMOS (pfet_01v8_lvt, 7 mm at L = 0.4 um) in four equal slices. Each slice has its own PMOS source follower, and the four followers take their input from VB, the output of a symmetrical OTA error amplifier that compares the divided output with VREF. A capacitor Cc from VOUT into the source of the EA's pull-down cascode closes a fast local loop through VB, and R1 with C1 from VB to VIN holds VB still against the supply and sets the dominant pole. In the low-power range only the first slice and its follower run, and half of the EA tail is parked.

Without the enhancer, VIN ripple reaches the output through the pass device's gds and through the part of the ripple that the gate does not follow, and the loop has little gain left at 1 MHz to fight it. The enhancer makes the pass gates follow VIN by slightly more than VIN itself, so that the gate-source voltage takes up the drain's share as well.

A high-pass of Cin (a 50 um square MIM capacitor, about 5 pF) and Rin (high-resistance poly 0.35 um wide and 10 um long) drives an lvt differential pair, whose other input is VREF_PSR, a level one pair VSG and about 0.15 V below VIN that is low-passed to VSS by 12.8 pF. VREF_PSR is not quiet at 1 MHz, because Cin's ripple current returns through that capacitor, so the high-pass is Cin, Rin and the capacitor in series. The VHP side's current goes through a cascode into PD, the diode of the EA's PMOS output mirror, and so reaches VB and the pass gates. The other side's current goes through a matching cascode into a small NMOS mirror that pulls the same DC current back out of PD.

The pair's gain is set by ratios. Its tail is a copy of a constant-gm reference, so the pair's gm times Rin depends on the ratio of two poly resistors and not on temperature or the poly corner. The current that cancels the ripple rises as VIN falls, because the pass device has only 0.4 V across it at 1.6 V, so the tail does the same: a matched pair of lvt devices senses (VIN - VOUT) across a resistor, and that current is taken from the reference's copy before the tail mirror. From 1.6 to 1.95 V the tail falls by 1.26 times at ff and 105 C and by 1.72 times at ss and -40 C. A start-up path brings the reference up with EN.

A bleeder sinks a current from VOUT that a replica of the pass device sets from its own leakage, so that the output does not drift up at light load when the pass device leaks at high temperature. While EN is low, the pass gates are pulled to VIN and a switch pulls VOUT to VSS.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V from the buck converter |
| VSS | ground | |
| VOUT | output | 1.2 V, 0.1 mA up to 20 mA (fast range) or 2 mA (low-power range), 100 pF on chip |
| VREF | input | 0.6 V reference, gate load only |
| IBIAS | input | 1 uA bias current into the pin |
| EN | input | high enables the regulator, CMOS levels referred to VIN. EN must be driven with a logic edge (the startup bench uses 10 ns). A slow EN ramp, such as one from an RC network, makes the output overshoot at 105 C with fast devices. |
| RANGE | input | high selects the fast range, low the low-power range |

## Operating conditions

VIN may lie anywhere from 1.6 to 1.95 V, and the junction temperature from -40 to 105 C. EN must be driven with a logic edge (the startup bench uses 10 ns). A slow EN ramp, such as one from an RC network, makes the output overshoot at 105 C with fast devices. VREF and IBIAS are expected through a real source impedance (the testbenches use 10 kohm and 10 Mohm with 0.5 pF). The load must be at least 0.1 mA. With no load at all the output is not regulated, and the iq bench reads 1.206 V in the fast range and 1.207 V in the low-power range at tt, and 1.202 V and 1.215 V at ff_hot (signoff run and `signoff sim` of the iq bench on commit 5ee2420).

The load may exceed 2 mA only 40 us after RANGE rises, because the three extra pass slices are released slowly to avoid a step at the output. The load must be 2 mA or less before RANGE falls. With EN low the output stays near VSS with no load or with 1 mA, 38 mV at most (at ff_hot).

## The two ranges

The figures are the worst over the five corners unless a corner is named. They come from the iq, psr and loop benches in the signoff run on commit 5111976, and the slice, tail and bleeder settings from the design netlists.

| | Fast range | Low-power range |
|---|---|---|
| Load | 0.1 to 20 mA | 0.1 to 2 mA |
| Pass slices and followers running | 4 | 1 |
| EA tail current | 4 uA | 2 uA |
| Bleeder sink, a multiple of the replica's leakage | 136 | 16 |
| Enhancer tail current, not switched by RANGE | 2.5 to 3.6 uA at tt over 1.6 to 1.95 V | the same |
| Quiescent current at no load, tt | 74.5 uA | 24.7 uA |
| Current from VIN beyond the load at full load, tt | 83.8 uA (0.42 % of 20 mA) | 27.8 uA (1.4 % of 2 mA) |
| PSR at 1 MHz, with and without the enhancer | -24.4 dB, -13.5 dB (ff_hot_1v6) | -21.6 dB, -12.4 dB (ff_hot_1v6) |
| Phase margin, 0.1 mA to full load, 0 to 100 pF external, loop gain at VB by double injection | 46.7 deg (ss_cold, DC current source, 8 mA, no external capacitor) | 50.1 deg (tt, DC current source, 0.1 mA, 100 pF) |
| Lowest DC loop gain | 40.2 dB (ff_hot_1v6) | 26.6 dB (ff_hot) |

## Specification rows

Every figure is the worst over the corners of the row, from `signoff run signoff/boaquell.toml` on commit 5111976, with the core (pass device, buffer and enhancer) simulated as its extracted layout and the other blocks as schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, passives high), ff_hot (ff, 1.95 V, 105 C, passives low), ff_hot_1v6 (ff, 1.6 V, 105 C, passives low) and ss_hot (ss, 1.6 V, 105 C, passives high). The loop bench loads the output with a resistor, a current-sink mirror and a DC current source, and the psr, load_step and startup benches with the resistor and the mirror; each row gives the worst of its loads. The mirror is an nfet_01v8 mirror of 1 to 100 (10 um diode, 1000 um output, L = 0.5 um) whose own capacitance damps the loop, so a load that acts as a plain current source, such as the loop bench's DC current source, sees less phase margin and a higher PSR peak.

| Row | Limit | Worst figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt, function, settled error of VOUT from EN through both ranges | at most 3 % | 2.45 % | ss_hot | extracted core | function |
| psr_fast, PSR at 1 MHz, fast range, 20 mA | at most -24 dB | -24.4 dB | ff_hot_1v6 | extracted core | psr |
| psr_lp, PSR at 1 MHz, low-power range, 2 mA | at most -20 dB | -21.6 dB | ff_hot_1v6 | extracted core | psr |
| psr_fast_stretch, tt only | at most -32 dB | -32.2 dB | tt | extracted core | psr |
| vout_high, vout_low, 0.1 mA to full load, VIN 1.6 to 1.95 V | within ±3 % | +0.73 %, -0.54 % | ff_hot | extracted core | accuracy |
| vout_high_mismatch, vout_low_mismatch, 30 samples, mean ±3 sigma, tt, ss_cold, ff_hot | within ±3 % | +2.56 %, -2.46 % | ff_hot | extracted core | accuracy |
| gate_floor, pass gate at 20 mA, ss_cold | at least 0.8 V | 0.833 V | ss_cold | extracted core | accuracy |
| pm_fast, 30 cases (0.1, 1, 5 and 20 mA with the resistor and the mirror, and 0.1, 1, 5, 8, 10, 14 and 20 mA with the DC current source, each with 0 and 100 pF), loop gain at VB by double injection | at least 45 deg | 46.7 deg (DC current source, 8 mA, no external capacitor) | ss_cold | extracted core | loop |
| pm_lp, 22 cases (0.1, 0.5 and 2 mA with the resistor and the mirror, and 0.1, 0.5, 1, 1.5 and 2 mA with the DC current source, each with 0 and 100 pF), loop gain at VB by double injection | at least 45 deg | 50.1 deg (DC current source, 0.1 mA, 100 pF) | tt | extracted core | loop |
| undershoot, 1 to 20 mA in 1 us | at most 250 mV | 163 mV | ss_hot | extracted core | load_step |
| iq_fast, no load, tt only | at most 100 uA | 74.5 uA | tt | extracted core | iq |
| iq_lp, no load, tt only | at most 25 uA | 24.7 uA | tt | extracted core | iq |
| startup_time, EN or VIN to within 3 %, 1 mA, both ranges | at most 200 us | 102 us | ss_hot | extracted core | startup |
| startup_peak | at most 1.26 V | 1.206 V | ss_cold | extracted core | startup |
| model_fast, model's PSR error at 1 MHz, fast range | at most 3 dB | 1.39 dB | ss_cold | model against extracted core | model |
| model_lp, model's PSR error at 1 MHz, low-power range | at most 3 dB | 0.58 dB | ss_cold | model against extracted core | model |

Every row is met at these five corners. Over the crossings of the specification's ranges that they leave out (`doc/crossings.md`), two rows miss: pm_fast at three crossings at 1.95 V and -40 C with the DC current source, and function at ff and 105 C with the passives high. That document gives the figures and their runs, and both stand in `signoff/pending`. At the five corners supply rejection at 1 MHz is weakest where low VIN meets heat: psr_fast reads -24.4 dB at ff_hot_1v6, where the enhancer's injection still rises too little as VIN falls. Thirty mismatch samples of the psr bench at ss_cold put psr_fast's mean plus three sigma at -18.8 dB with the nominal on the same resistor load at -28.3 dB and the worst sample at -24.0 dB, and at ff_hot_1v6 at -23.0 dB with the worst sample at -23.0 dB; that project row stands in `signoff/pending`. The note on supply rejection at low VIN with heat in `doc/notes/` gives the twelve attempts, and the note on phase margin with a current-source load the attempts on the loop.

## Other figures

No row bounds these, but a user of the regulator will need them. They come from the signoff run on commit 5111976 unless the run column says otherwise.

| Figure | tt | ss_cold | ff_hot | ff_hot_1v6 | ss_hot | Run |
|---|---|---|---|---|---|---|
| PSR at 100 kHz, fast and low-power range | -55.0, -49.4 dB | -38.6, -45.0 dB | -34.8, -24.0 dB | -37.3, -24.9 dB | -52.9, -40.9 dB | psr |
| PSR at 0.7 MHz, fast and low-power range | -35.8, -33.4 dB | -26.9, -35.2 dB | -29.0, -25.1 dB | -26.5, -24.4 dB | -33.8, -28.6 dB | psr |
| PSR at 1.4 MHz, fast and low-power range | -28.0, -23.3 dB | -26.2, -26.2 dB | -24.0, -19.3 dB | -21.5, -17.8 dB | -24.7, -18.6 dB | psr |
| PSR at 2 MHz, fast and low-power range | -23.2, -17.4 dB | -24.3, -19.9 dB | -20.0, -14.5 dB | -17.5, -12.9 dB | -19.5, -13.0 dB | psr |
| PSR at 5 MHz, fast and low-power range | -10.8, -4.5 dB | -12.5, -6.0 dB | -8.5, -3.8 dB | -6.2, -2.9 dB | -7.5, -2.6 dB | psr |
| Highest PSR from 10 kHz to 100 MHz, fast and low-power range | +1.3, -3.1 dB | +1.9, -2.2 dB | +0.4, -3.5 dB | +0.6, -2.7 dB | +1.5, -2.3 dB | psr |
| PSR at 1 MHz, fast range, resistor load of 1, 5, 10 and 20 mA | -31.2, -32.9, -33.1, -33.0 dB | -33.7, -34.1, -34.7, -28.3 dB | -23.8, -25.4, -26.5, -27.8 dB | -25.6, -27.2, -27.8, -25.5 dB | -25.9, -27.2, -28.4, -30.5 dB | psr |
| PSR at 1 MHz, low-power range, resistor load of 0.2, 1 and 2 mA | -25.7, -29.1, -29.4 dB | -28.3, -31.7, -32.3 dB | -22.7, -23.4, -23.7 dB | -22.0, -22.7, -22.6 dB | -21.9, -24.0, -24.7 dB | psr |
| Quiescent current at no load, fast and low-power range | 74.5, 24.7 uA | 56.2, 22.9 uA | 6.81, 0.94 mA | 4.93, 0.74 mA | 248, 47 uA | iq, signoff sim on 5ee2420 at the corners other than tt, whose operating point this circuit keeps (R1, C1 and Cc carry no DC current) |
| Current from VIN beyond the load at 20 and 2 mA | 83.8, 27.8 uA | 57.3, 23.1 uA | 6.81, 0.95 mA | 4.93, 0.74 mA | 254, 50 uA | iq, the same |
| Output with EN low, 1 mA or no load | 0.07 mV | below 0.01 mV | 38 mV | 36 mV | 0.95 mV | startup |
| Overshoot on release, 20 to 1 mA in 1 us | 296 mV | 227 mV | 130 mV | 153 mV | 311 mV | load_step |
| Peak deviation when RANGE falls and rises at 2 mA | 78, 68 mV | 67, 9 mV | 36, 31 mV | 54, 44 mV | 85, 69 mV | function |

Above a few megahertz the enhancer's injection no longer cancels the ripple and adds to it, so the fast range passes up to +1.9 dB of ripple at ss_cold (its highest PSR), and at 5 MHz it rejects only 6 to 13 dB. In the fast range at 1 mA the rejection at ff_hot is -23.8 dB, below the 5 to 20 mA that the project's row covers. The quiescent current at 105 C with fast devices is large because the bleeder sinks 136 times (fast range) or 16 times (low-power range) the leakage of its replica, which runs at a larger drain voltage than the pass device and leaks far more at 105 C than at 27 C. That current flows from VIN to VSS through the pass device and the bleeder, and it is the price of holding the light-load output down at ff_hot. The release overshoot has no row; the output can only source, so the 100 pF takes the pass current until the gate is pulled back.

## Behavioural model

`model/boaquell.va` is a continuous-time Verilog-A model of the regulator for OpenVAF, with the same ports as the transistor top level. It is a small-signal model about the operating point of each range, the fast one at 20 mA and the low-power one at 2 mA, and RANGE selects the parameter set. It reads as its equations: the divider with its feed-forward capacitors, the EA as a transconductance with an inner pole into VB, R1 and C1 from VB to VIN, Cc into the cascode's source resistance, the enhancer as a high-pass of VIN into VB, the follower's gm, the pass device's gm, gds and Cgd, the 100 pF output capacitor, and the quiescent current from VIN. What each node sees beyond these elements (wiring, junctions and the bleeder) is a conductance and a capacitance to VIN and to VSS, measured at 1 MHz. The enhancer's reference and VIN - VOUT sense have no elements of their own: the model takes the enhancer's current into VB at the corner's own VIN.

The model bench (`python3 -m boaquell.model`, run by signoff as the bench `model`) takes every parameter from block runs at the same corner. Cc, C1, R1, the output capacitor and the divider are read from the design netlists and simulated at the corner. The loop is opened at the EA input with VOUT held at 1.2 V, and the bench reads the EA's gain and pole, the responses at VB and at the pass gate, the enhancer's current into VB at 1 MHz, and the output node. The pass slices are simulated with their gate where the opened loop puts it for their gds and gate capacitance, while their gm is taken from the opened loop's VB-to-VOUT response, because the schematic slices and the drawn core differ by a few tenths of a percent and, with the ripple this small, that moved the prediction by up to about 2 dB. The quiescent current comes from a settled transient. The same command then runs the model's and the transistors' supply rejection at 1 MHz with both loads, and prints every parameter.

| Corner | Fast range, model / transistors | Error | Low-power range, model / transistors | Error |
|---|---|---|---|---|
| tt | -32.9 / -32.2 dB | 0.74 dB | -28.7 / -28.6 dB | 0.11 dB |
| ss_cold | -27.9 / -26.5 dB | 1.39 dB | -32.1 / -31.6 dB | 0.58 dB |
| ff_hot | -27.2 / -26.9 dB | 0.29 dB | -22.6 / -22.8 dB | 0.23 dB |
| ff_hot_1v6 | -24.8 / -24.4 dB | 0.37 dB | -21.7 / -21.6 dB | 0.07 dB |
| ss_hot | -30.0 / -29.5 dB | 0.51 dB | -23.4 / -23.7 dB | 0.35 dB |

The figures are from the model bench in the signoff run on commit 5111976, one run at each corner, with the worse of the two loads in each column. The transistors' figures here come from the model bench's own runs and agree with the psr bench's within 0.05 dB.

The model has been compared with the transistors on the supply rejection at 1 MHz only, at the two operating points. It does not hold start-up, the range change, the soft start or the output at other loads, and it gives no noise.

## Area

The drawn core (pass device, followers and enhancer) is 283.6 by 50.4 um, 14,292 um², from `signoff run signoff/core.toml` on commit 5443c68. The enhancer's long resistors are folded under its MIM capacitors and beside the followers. The other blocks are not drawn yet. Their MIM capacitors add 87,557 um² of plate (the output capacitor alone 49,985 um², C1 and Cc 13,107 um², the bias filters 24,013 um², the divider's 452 um²), and their resistor bodies and transistor gates about 3,800 um², summed from the netlists. The whole regulator is therefore estimated at about 0.1 mm², if nothing is placed under the MIM capacitors. This estimate leaves out spacing and wiring.
