# Boaquell datasheet

Boaquell is a 1.2 V linear post-regulator for the core rails of a power-management chip, in SKY130 with 1.8 V devices. It runs from the output of an on-chip buck converter (1.6 to 1.95 V) that switches near 1 MHz, and it holds its output on 100 pF of on-chip MIM capacitance with no external capacitor. A feed-forward enhancer cancels most of the buck's ripple at 1 MHz. The RANGE pin selects a fast range for loads up to 20 mA or a low-power range for loads up to 2 mA.

## How it works

The pass device is a PMOS (pfet_01v8_lvt, 7 mm at L = 0.4 um) in four equal slices. Each slice has its own PMOS source follower, and the four followers take their input from VB, the output of a symmetrical OTA error amplifier that compares the divided output with VREF. A capacitor Cc from VOUT into the source of the EA's pull-down cascode closes a fast local loop through VB, and R1 with C1 from VB to VIN holds VB still against the supply and sets the dominant pole. In the low-power range only the first slice and its follower run, and half of the EA tail is parked.

Without the enhancer, VIN ripple reaches the output through the pass device's gds and through the part of the ripple that the gate does not follow, and the loop has little gain left at 1 MHz to fight it. The enhancer cancels it in two places, both fed from VFF (VIN at the top level) and drawn in the core.

At the gate, a high-pass of Cin (a 20 um square MIM capacitor, about 0.8 pF) and Rin (high-resistance poly 0.35 um wide and 13 um long) drives a degenerated lvt differential pair, whose other input is VREF_PSR, a level one pair VSG and 0.1 V below VIN that is low-passed to VSS by 12.8 pF. VREF_PSR is not quiet at 1 MHz, because Cin's ripple current returns through that capacitor, so the high-pass is Cin, Rin and the capacitor in series. The pair's current goes into PD, the diode of the EA's PMOS output mirror, and so reaches VB through that mirror and moves the pass gates by slightly more than VIN.

At the output, the canceller sinks from VOUT a current in phase with VIN's ripple, which takes out most of the ripple current that the pass device's gds lets through. Its sink (nfet_01v8, 50/0.15 um in both ranges and another 600/0.15 um in the fast range) takes VIN's ripple on its gate through a 5 pF MIM capacitor, and its DC level through 1 Mohm of poly from a diode that a small replica of pass slice 1 feeds. The sink's current therefore follows the load: about 1.6 mA at 20 mA and 0.1 mA at 2 mA at tt, and almost nothing at no load. A poly resistor in series with the fast sink's gate gives it about 10 degrees of lag at 1 MHz, which takes out the quadrature part of the ripple that the pair's late injection leaves. In the fast range a resistor beside the diode keeps the sink nearly off below about a tenth of full load, where it would otherwise over-cancel.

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

The figures are the worst over the five corners unless a corner is named. They come from the iq, psr and loop benches, run as in the tables below, and the slice, tail and bleeder settings from the design netlists.

| | Fast range | Low-power range |
|---|---|---|
| Load | 0.1 to 20 mA | 0.1 to 2 mA |
| Pass slices and followers running | 4 | 1 |
| EA tail current | 4 uA | 2 uA |
| Bleeder sink, a multiple of the replica's leakage | 136 | 16 |
| Quiescent current at no load, tt | 73.8 uA | 24.0 uA |
| PSR at 1 MHz, with and without the enhancer | -18.8 dB, -12.9 dB (ff_hot_1v6) | -17.7 dB, -11.8 dB (ff_hot_1v6) |
| Phase margin, 0.1 mA to full load, 0 to 100 pF external | 49.5 deg (ss_cold) | 59.2 deg (tt) |
| Lowest DC loop gain | 39.8 dB (ff_hot_1v6) | 26.3 dB (ff_hot) |

## Specification rows

Every figure is the worst over the corners of the row, from `signoff run signoff/boaquell.toml` on commit c8cbc3e, with the core (pass device, buffer and enhancer) simulated as its extracted layout and the other blocks as schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, passives high), ff_hot (ff, 1.95 V, 105 C, passives low), ff_hot_1v6 (ff, 1.6 V, 105 C, passives low) and ss_hot (ss, 1.6 V, 105 C, passives high). Where a bench has two loads, the worse of a resistor and a transistor current sink is given.

| Row | Limit | Worst figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| function_tt, function, settled error of VOUT from EN through both ranges | at most 3 % | 2.02 % | ss_hot | extracted core | function |
| psr_fast, PSR at 1 MHz, fast range, 20 mA | at most -24 dB | **-18.8 dB, missed** | ff_hot_1v6 | extracted core | psr |
| psr_lp, PSR at 1 MHz, low-power range, 2 mA | at most -20 dB | **-17.7 dB, missed** (and -19.9 dB at ss_hot) | ff_hot_1v6 | extracted core | psr |
| psr_fast_stretch, tt only | at most -32 dB | -26.9 dB, missed | tt | extracted core | psr |
| vout_high, vout_low, 0.1 mA to full load, VIN 1.6 to 1.95 V | within ±3 % | +1.09 %, -0.78 % | ss_hot, ff_hot | extracted core | accuracy |
| vout_high_mismatch, vout_low_mismatch, 30 samples, mean ±3 sigma, tt, ss_cold, ff_hot | within ±3 % | +2.59 %, -2.63 % | ff_hot | extracted core | accuracy |
| gate_floor, pass gate at 20 mA, ss_cold | at least 0.8 V | 0.834 V | ss_cold | extracted core | accuracy |
| pm_fast, 12 cases, loop broken at VB | at least 45 deg | 49.5 deg | ss_cold | extracted core | loop |
| pm_lp, 8 cases, loop broken at VB | at least 45 deg | 59.2 deg | tt | extracted core | loop |
| undershoot, 1 to 20 mA in 1 us | at most 250 mV | 174 mV | ss_hot | extracted core | load_step |
| iq_fast, no load, tt only | at most 100 uA | 73.8 uA | tt | extracted core | iq |
| iq_lp, no load, tt only | at most 25 uA | 24.0 uA | tt | extracted core | iq |
| startup_time, EN to within 3 %, 1 mA | at most 200 us | 92 us | ss_hot | extracted core | startup |
| startup_peak | at most 1.26 V | 1.211 V | ss_hot | extracted core | startup |
| model_fast, model's PSR error at 1 MHz, fast range | at most 3 dB | 1.33 dB | ss_hot | model against extracted core | model |
| model_lp, model's PSR error at 1 MHz, low-power range | at most 3 dB | 0.43 dB | ss_cold | model against extracted core | model |

Supply rejection at 1 MHz misses the specification where low VIN meets heat: at ff_hot_1v6 in both ranges and at ss_hot in the low-power range. It also misses at five of the seven crossings of `doc/crossings.md`, where the fast range's phase margin falls to 39.0 degrees at ss, 1.95 V and -40 C with the passives high. The enhancer's current follows the passives and the temperature rather than VIN, and arrives late; the note on supply rejection at low VIN with heat in `doc/notes/` gives the runs, seven attempts and the direction. Until that is mended, a user who needs the specification's rejection at 1.6 V and 105 C does not get it from this design.

## Other figures

No row bounds these, but a user of the regulator will need them. They come from the same kind of runs.

| Figure | tt | ss_cold | ff_hot | ff_hot_1v6 | ss_hot | Run |
|---|---|---|---|---|---|---|
| PSR at 100 kHz, fast and low-power range | -27.0, -41.6 dB | -30.0, -32.3 dB | -22.4, -40.6 dB | -21.8, -31.7 dB | -19.8, -28.8 dB | psr |
| PSR at 0.7 MHz, fast and low-power range | -33.7, -25.8 dB | -30.8, -22.7 dB | -38.4, -25.3 dB | -20.5, -20.7 dB | -28.7, -25.5 dB | psr |
| PSR at 1.4 MHz, fast and low-power range | -22.2, -17.5 dB | -22.3, -17.0 dB | -22.3, -16.7 dB | -16.4, -14.2 dB | -19.6, -15.1 dB | psr |
| PSR at 2 MHz, fast and low-power range | -17.9, -13.1 dB | -18.3, -13.4 dB | -17.4, -12.1 dB | -13.3, -10.2 dB | -15.3, -10.5 dB | psr |
| PSR at 5 MHz, fast and low-power range | -9.0, -4.4 dB | -9.8, -5.0 dB | -7.8, -4.2 dB | -5.4, -3.4 dB | -6.7, -3.2 dB | psr |
| Highest PSR from 10 kHz to 100 MHz, fast and low-power range | +0.1, -3.3 dB | +1.6, -2.2 dB | -1.2, -4.0 dB | -0.8, -3.4 dB | +0.2, -3.0 dB | psr |
| Quiescent current at no load, fast range | 73.8 uA | 56.8 uA | 6.8 mA | 4.9 mA | 247 uA | iq |
| Quiescent current at no load, low-power range | 24.0 uA | 23.5 uA | 0.94 mA | 0.74 mA | 45 uA | iq |
| Output with EN low, 1 mA or no load | 0.07 mV | below 0.01 mV | 38 mV | 36 mV | 0.95 mV | startup |
| Overshoot on release, 20 to 1 mA in 1 us | 299 mV | 222 mV | 138 mV | 160 mV | 313 mV | load_step |
| Peak deviation when RANGE changes at 2 mA | 91 mV | 76 mV | 48 mV | 67 mV | 106 mV | function |

The psr, startup, load_step and function figures are from the same signoff run, and the quiescent current from `signoff sim signoff/boaquell.toml iq` at each corner on the same commit. At 1.6 V and 105 C the fast range rejects less at 100 kHz than at 1 MHz (-19.8 dB at ss_hot, -21.8 dB at ff_hot_1v6); the cause has not been traced yet. In the fast range the rejection rises just above 0 dB between 10 and 100 MHz at ss_cold, ss_hot and tt, so some ripple there is passed with a little gain.

The quiescent current at 105 C with fast devices is large because the bleeder sinks 136 times (fast range) or 16 times (low-power range) the leakage of its replica, which runs at a larger drain voltage than the pass device and leaks far more at 105 C than at 27 C. That current flows from VIN to VSS through the pass device and the bleeder, and it is the price of holding the light-load output down at ff_hot. Above 1 MHz the supply rejection falls quickly, and at 5 MHz the low-power range passes more than half of the ripple.

## Behavioural model

`model/boaquell.va` is a continuous-time Verilog-A model of the regulator for OpenVAF, with the same ports as the transistor top level. It is a small-signal model about the operating point of each range, the fast one at 20 mA and the low-power one at 2 mA, and RANGE selects the parameter set. It reads as its equations: the divider with its feed-forward capacitors, the EA as a transconductance with an inner pole into VB, R1 and C1 from VB to VIN, Cc into the cascode's source resistance, the enhancer as a high-pass of VIN into VB, the follower's gm, the pass device's gm, gds and Cgd, the 100 pF output capacitor, and the quiescent current from VIN. What each node sees beyond these elements (wiring, junctions, the bleeder) is a conductance and a capacitance to VIN and to VSS, measured at 1 MHz.

The model bench (`python3 -m boaquell.model`, run by signoff as the bench `model`) takes every parameter from block runs at the same corner. Cc, C1, R1, the output capacitor and the divider are read from the design netlists and simulated at the corner. The loop is opened at the EA input with VOUT held at 1.2 V, and the bench reads the EA's gain and pole, the responses at VB and at the pass gate, the enhancer's current into VB at 1 MHz, and the output node. The pass slices are simulated with their gate where the opened loop puts it, and the quiescent current comes from a settled transient. The same command then runs the model's and the transistors' supply rejection at 1 MHz with both loads, and prints every parameter.

| Corner | Fast range, model / transistors | Error | Low-power range, model / transistors | Error |
|---|---|---|---|---|
| tt | -27.5 / -26.9 dB | 0.58 dB | -21.6 / -21.4 dB | 0.18 dB |
| ss_cold | -26.6 / -26.2 dB | 0.39 dB | -19.5 / -19.9 dB | 0.43 dB |
| ff_hot | -28.7 / -28.0 dB | 0.73 dB | -20.8 / -20.8 dB | 0.09 dB |
| ff_hot_1v6 | -19.2 / -18.8 dB | 0.42 dB | -17.5 / -17.7 dB | 0.20 dB |
| ss_hot | -25.5 / -24.2 dB | 1.33 dB | -19.9 / -19.6 dB | 0.29 dB |

These figures are from the model bench in the same signoff run on commit c8cbc3e, a run at each corner, with the worse of the two loads in each column. The transistors' figures here come from the model bench's own runs and differ from the psr bench's by up to 0.3 dB.

The model has been compared with the transistors on the supply rejection at 1 MHz only, at the two operating points. It does not hold start-up, the range change, the soft start or the output at other loads, and it gives no noise.

## Area

The drawn core (pass device, followers, enhancer and canceller) is 271.3 by 53.2 um, 14,419 um², from `signoff run signoff/core.toml` on commit 6d03046. The canceller's feed capacitor (2,500 um²) lies over the pass array. The other blocks are not drawn yet. Their MIM capacitors add 86,575 um² of plate (the output capacitor alone 49,985 um², C1 and Cc 12,125 um², the bias filters 24,013 um², the divider's 452 um²), and their resistor bodies and transistor gates about 3,800 um², summed from the netlists. The whole regulator is therefore estimated at about 0.1 mm², if nothing is placed under the MIM capacitors. This estimate leaves out spacing and wiring.

## Plots

Each plot is drawn by `make plots` (`boaquell/plots.py`) from the runs that its caption names.

![Supply rejection in both ranges, with and without the enhancer, at the five corners](plots/psr.png)

![Loop gain and phase of the worst case for phase margin](plots/loop.png)

![Output during the 1 to 20 mA load step](plots/load_step.png)

![Start-up from EN](plots/startup.png)

![Layout of the drawn core](plots/core_layout.png)
