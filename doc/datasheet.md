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
| EN | input | high enables the regulator, CMOS levels referred to VIN |
| RANGE | input | high selects the fast range, low the low-power range |

## Operating conditions

VIN may lie anywhere from 1.6 to 1.95 V, and the junction temperature from -40 to 105 C. VREF and IBIAS are expected through a real source impedance (the testbenches use 10 kohm and 10 Mohm with 0.5 pF). The load must be at least 0.1 mA. With no load at all the output is not regulated, and the iq bench reads 1.207 V in the fast range and 1.197 V in the low-power range at tt, and 1.212 V and 1.213 V at ff_hot.

The load may exceed 2 mA only 40 us after RANGE rises, because the three extra pass slices are released slowly to avoid a step at the output. The load must be 2 mA or less before RANGE falls. With EN low the output stays near VSS with no load or with 1 mA, 38 mV at most (at ff_hot).

## The two ranges

The figures are the worst over the five corners unless a corner is named. They come from the iq, psr and loop benches in the signoff run on commit 35486b4, and the slice, tail, bleeder and canceller settings from the design netlists.

| | Fast range | Low-power range |
|---|---|---|
| Load | 0.1 to 20 mA | 0.1 to 2 mA |
| Pass slices and followers running | 4 | 1 |
| EA tail current | 4 uA | 2 uA |
| Bleeder sink, a multiple of the replica's leakage | 136 | 16 |
| Canceller sink, a multiple of its replica's current | 65, with the knee on | 5 |
| Quiescent current at no load, tt | 73.9 uA | 24.5 uA |
| PSR at 1 MHz, with and without the enhancer | -24.3 dB, -13.3 dB (ss_cold) | -25.4 dB, -12.0 dB (ss_hot) |
| Phase margin, 0.1 mA to full load, 0 to 100 pF external | 56.8 deg (ss_cold) | 59.9 deg (tt) |
| Lowest DC loop gain | 40.0 dB (ff_hot_1v6) | 27.0 dB (ff_hot) |

## Specification rows

Every figure is the worst over the corners of the row, from `signoff run signoff/boaquell.toml` on commit 35486b4, with the core (pass device, buffer, enhancer and canceller) simulated as its extracted layout and the other blocks as schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, passives high), ff_hot (ff, 1.95 V, 105 C, passives low), ff_hot_1v6 (ff, 1.6 V, 105 C, passives low) and ss_hot (ss, 1.6 V, 105 C, passives high). Where a bench has two loads, the worse of a resistor and a transistor current sink is given.

| Row | Limit | Worst figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt, function, settled error of VOUT from EN through both ranges | at most 3 % | 1.80 % | ss_hot | extracted core | function |
| psr_fast, PSR at 1 MHz, fast range, 20 mA | at most -24 dB | -24.3 dB | ss_cold | extracted core | psr |
| psr_lp, PSR at 1 MHz, low-power range, 2 mA | at most -20 dB | -25.4 dB | ss_hot | extracted core | psr |
| psr_fast_stretch, tt only | at most -32 dB | -38.0 dB | tt | extracted core | psr |
| vout_high, vout_low, 0.1 mA to full load, VIN 1.6 to 1.95 V | within ±3 % | +1.09 %, -0.79 % | ss_hot, ff_hot | extracted core | accuracy |
| vout_high_mismatch, vout_low_mismatch, 30 samples, mean ±3 sigma, tt, ss_cold, ff_hot | within ±3 % | +2.50 %, -2.56 % | ff_hot | extracted core | accuracy |
| gate_floor, pass gate at 20 mA, ss_cold | at least 0.8 V | 0.827 V | ss_cold | extracted core | accuracy |
| pm_fast, 12 cases, loop broken at VB | at least 45 deg | 56.8 deg | ss_cold | extracted core | loop |
| pm_lp, 8 cases, loop broken at VB | at least 45 deg | 59.9 deg | tt | extracted core | loop |
| undershoot, 1 to 20 mA in 1 us | at most 250 mV | 173 mV | ss_hot | extracted core | load_step |
| iq_fast, no load, tt only | at most 100 uA | 73.9 uA | tt | extracted core | iq |
| iq_lp, no load, tt only | at most 25 uA | 24.5 uA | tt | extracted core | iq |
| startup_time, EN to within 3 %, 1 mA | at most 200 us | 91 us | ss_hot | extracted core | startup |
| startup_peak | at most 1.26 V | 1.211 V | ss_hot | extracted core | startup |
| model_fast, model's PSR error at 1 MHz, fast range | at most 3 dB | 1.20 dB | ss_cold | model against extracted core | model |
| model_lp, model's PSR error at 1 MHz, low-power range | at most 3 dB | 2.19 dB | tt | model against extracted core | model |

Every row is met at every corner. Supply rejection at 1 MHz has little to spare in the fast range: psr_fast reads -24.3 dB at ss_cold, and thirty mismatch samples of the psr deck there take it over -24 dB in 13 (scratch runs on commit 35486b4, design review C2). The crossings of `doc/crossings.md` miss psr_fast at two of seven points, -22.8 dB at ss, 1.6 V, 105 C with the passives low and -22.9 dB at ff, 1.95 V, -40 C with the passives high. The ripple current that must be cancelled rises as VIN falls, while the canceller's sink follows the load only; the note on supply rejection at low VIN with heat in `doc/notes/` gives the runs, eight attempts and the direction.

## Other figures

No row bounds these, but a user of the regulator will need them. They come from the same kind of runs.

| Figure | tt | ss_cold | ff_hot | ff_hot_1v6 | ss_hot | Run |
|---|---|---|---|---|---|---|
| PSR at 100 kHz, fast and low-power range | -23.9, -38.6 dB | -26.9, -36.4 dB | -19.4, -32.5 dB | -19.3, -31.2 dB | -17.1, -24.2 dB | psr |
| PSR at 0.7 MHz, fast and low-power range | -35.1, -37.6 dB | -25.0, -29.5 dB | -25.4, -32.7 dB | -26.0, -33.4 dB | -24.2, -26.1 dB | psr |
| PSR at 1.4 MHz, fast and low-power range | -32.1, -35.0 dB | -23.7, -29.1 dB | -25.5, -29.2 dB | -24.6, -29.6 dB | -24.7, -24.5 dB | psr |
| PSR at 2 MHz, fast and low-power range | -26.1, -30.5 dB | -22.6, -28.6 dB | -23.1, -26.3 dB | -21.2, -27.1 dB | -22.1, -22.8 dB | psr |
| PSR at 5 MHz, fast and low-power range | -14.6, -16.6 dB | -14.9, -15.6 dB | -13.6, -17.4 dB | -10.8, -17.1 dB | -11.5, -13.4 dB | psr |
| Highest PSR from 10 kHz to 100 MHz, fast and low-power range | -3.0, -12.5 dB | -1.0, -8.8 dB | -5.2, -15.2 dB | -3.8, -14.3 dB | -2.2, -11.4 dB | psr |
| PSR at 1 MHz and 0.1 mA, fast and low-power range, resistor load | -23.8, -25.2 dB | -21.0, -29.3 dB | -16.1, -18.6 dB | -18.6, -22.8 dB | -20.2, -38.9 dB | psr deck, scratch |
| Quiescent current at no load, fast range | 73.9 uA | 56.8 uA | 7.6 mA | 5.6 mA | 247 uA | iq |
| Quiescent current at no load, low-power range | 24.5 uA | 23.6 uA | 0.99 mA | 0.78 mA | 47.5 uA | iq |
| Output with EN low, 1 mA or no load | 0.07 mV | below 0.01 mV | 38 mV | 36 mV | 0.95 mV | startup |
| Overshoot on release, 20 to 1 mA in 1 us | 172 mV | 134 mV | 118 mV | 135 mV | 237 mV | load_step |
| Peak deviation when RANGE changes at 2 mA | 91 mV | 76 mV | 47 mV | 66 mV | 106 mV | function |

The psr, startup, load_step and function figures are from the same signoff run, and the quiescent current from `signoff sim signoff/boaquell.toml iq` at each corner on the same commit. The PSR at 0.1 mA comes from scratch runs of the psr bench's deck on the same commit with its resistor load set to 0.1 mA. In the fast range at light load the canceller's knee holds its sink nearly off, but at ff_hot the pass device carries the bleeder's current of several milliamperes even at 0.1 mA, the sink stays on and over-cancels, and the rejection there is 9 dB worse than with the canceller's feed removed (-25.2 dB). Below 2 mA the low-power range rejects more than the fast range at every corner (table). At 1.6 V and 105 C the fast range rejects less at 100 kHz than at 1 MHz (-17.1 dB at ss_hot, -19.3 dB at ff_hot_1v6); the cause has not been traced yet.

The quiescent current at 105 C with fast devices is large because the bleeder sinks 136 times (fast range) or 16 times (low-power range) the leakage of its replica, which runs at a larger drain voltage than the pass device and leaks far more at 105 C than at 27 C. That current flows from VIN to VSS through the pass device and the bleeder, and it is the price of holding the light-load output down at ff_hot. The canceller adds to it there, because its replica follows the pass device's current whatever its cause: 7.6 mA at ff_hot in the fast range, against 6.8 mA before the canceller. Above 1 MHz the supply rejection falls, to -10.8 dB at 5 MHz in the fast range at ff_hot_1v6.

## Behavioural model

`model/boaquell.va` is a continuous-time Verilog-A model of the regulator for OpenVAF, with the same ports as the transistor top level. It is a small-signal model about the operating point of each range, the fast one at 20 mA and the low-power one at 2 mA, and RANGE selects the parameter set. It reads as its equations: the divider with its feed-forward capacitors, the EA as a transconductance with an inner pole into VB, R1 and C1 from VB to VIN, Cc into the cascode's source resistance, the enhancer as a high-pass of VIN into VB, the follower's gm, the pass device's gm, gds and Cgd, the 100 pF output capacitor, and the quiescent current from VIN. What each node sees beyond these elements (wiring, junctions, the bleeder, and the canceller's sink at VOUT) is a conductance and a capacitance to VIN and to VSS, measured at 1 MHz. The canceller has no element of its own, so its current is part of the output node's conductance to VIN.

The model bench (`python3 -m boaquell.model`, run by signoff as the bench `model`) takes every parameter from block runs at the same corner. Cc, C1, R1, the output capacitor and the divider are read from the design netlists and simulated at the corner. The loop is opened at the EA input with VOUT held at 1.2 V, and the bench reads the EA's gain and pole, the responses at VB and at the pass gate, the enhancer's current into VB at 1 MHz, and the output node. The pass slices are simulated with their gate where the opened loop puts it for their gds and gate capacitance, while their gm is taken from the opened loop's VB-to-VOUT response, because the schematic slices and the drawn core differ by a few tenths of a percent and, with the ripple this small, that moved the prediction by up to about 2 dB. The quiescent current comes from a settled transient. The same command then runs the model's and the transistors' supply rejection at 1 MHz with both loads, and prints every parameter.

| Corner | Fast range, model / transistors | Error | Low-power range, model / transistors | Error |
|---|---|---|---|---|
| tt | -37.5 / -37.9 dB | 0.46 dB | -39.5 / -37.3 dB | 2.19 dB |
| ss_cold | -25.5 / -24.3 dB | 1.20 dB | -30.4 / -29.4 dB | 1.06 dB |
| ff_hot | -26.2 / -26.3 dB | 0.07 dB | -29.3 / -31.0 dB | 1.66 dB |
| ff_hot_1v6 | -27.2 / -26.2 dB | 0.96 dB | -33.4 / -32.1 dB | 1.26 dB |
| ss_hot | -26.2 / -25.2 dB | 1.03 dB | -26.6 / -25.7 dB | 0.84 dB |

These figures are from the model bench in the same signoff run on commit 35486b4, a run at each corner, with the worse of the two loads in each column. The transistors' figures here come from the model bench's own runs and differ from the psr bench's by up to 0.3 dB. With the canceller the ripple left at the output is a small difference of large currents, so a small error in any element shows as dB: at tt in the low-power range the model reads 2.2 dB lower than the transistors.

The model has been compared with the transistors on the supply rejection at 1 MHz only, at the two operating points. It does not hold start-up, the range change, the soft start or the output at other loads, and it gives no noise.

## Area

The drawn core (pass device, followers, enhancer and canceller) is 271.3 by 53.2 um, 14,419 um², from `signoff run signoff/core.toml` on commit 35486b4. The canceller's feed capacitor (2,500 um²) lies over the pass array. The other blocks are not drawn yet. Their MIM capacitors add 86,575 um² of plate (the output capacitor alone 49,985 um², C1 and Cc 12,125 um², the bias filters 24,013 um², the divider's 452 um²), and their resistor bodies and transistor gates about 3,800 um², summed from the netlists. The whole regulator is therefore estimated at about 0.1 mm², if nothing is placed under the MIM capacitors. This estimate leaves out spacing and wiring.

## Plots

Each plot is drawn by `make plots` (`boaquell/plots.py`) from the runs that its caption names.

![Supply rejection in both ranges, with and without the enhancer, at the five corners](plots/psr.png)

![Loop gain and phase of the worst case for phase margin](plots/loop.png)

![Output during the 1 to 20 mA load step](plots/load_step.png)

![Start-up from EN](plots/startup.png)

![Layout of the drawn core](plots/core_layout.png)
