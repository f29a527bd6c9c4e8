# Boaquell

Boaquell is a capacitor-less 1.2 V post-regulator for the core rails of a power-management chip, built in SKY130 with 1.8 V devices. It sits behind an on-chip buck converter switching near 1 MHz and holds its output on 100 pF of on-chip MIM capacitance, with no external capacitor. A feed-forward supply-cancellation enhancer makes the pass gate follow VIN, so the buck ripple is rejected at the source. The RANGE pin selects a fast range to 20 mA or a low-power range to 2 mA.

```
 VIN ─┬──────────────────┬──────────────────┬───────────────┬────────────────┐
      │            R1-C1 ┤                  │               │                │
  Cin ┴ Rin        ┌─────┴──────┐     ┌─────┴──────┐  ┌─────┴──────┐         │
 VHP ─┴──────────▶ │ enhancer   │ PD  │ EA, sym.   │VB│ buffer     │ VG1..4  │ bleeder
 VREF_PSR ───────▶ │ lvt pair,  ├────▶│ OTA, diode ├─▶│ 4 PMOS     ├──▶ pass │ (replica
 VOUT (sense) ───▶ │ const-gm   │     │ loads      │  │ followers  │  4 slices──┬──▶ VOUT
                   └────────────┘     └─────┬──────┘  └────────────┘            │
                      VREF_EA ──▶ cascoded pull-down X ◀─ Cc ◀──────────────────┤
                            FB ◀── divider 2 x 600 kohm + Cff ◀─────────────────┤
 VREF, IBIAS, EN, RANGE ─▶ bias and control                          100 pF ────┘
```

The circuits are hand-written SPICE subcircuits in `design/`, one block a file, simulated with ngspice on the SKY130 models. `design/boaquell.spice` only wires the blocks. The testbenches in `bench/` are plain ngspice decks, and the Python package `boaquell/` reads their raw files and computes the figures. The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`, and each design failure met so far has a short note in `doc/notes/`.

## Results

Every figure below is the worst over the five corners of `signoff/corners.toml` (tt at 1.8 V and 27 C; ss_cold at 1.6 V and -40 C, passives high; ff_hot at 1.95 V and 105 C, passives low; ff_hot_1v6 at 1.6 V and 105 C, passives low; ss_hot at 1.6 V and 105 C, passives high), or over the corners that the row names, from `signoff run signoff/boaquell.toml` on commit 5111976 (spec table in `build/signoff/boaquell/spec/table.md`). The core (pass device, buffer and enhancer) is simulated as its extracted layout, and the other blocks as schematics with estimated wire loads. The loop bench loads the output with a resistor, a current-sink mirror and a DC current source, and the psr, load_step and startup benches with the resistor and the mirror; each row gives the worst of its loads. The mirror is an nfet_01v8 mirror of 1 to 100 (10 um diode, 1000 um output, L = 0.5 um) whose own capacitance damps the loop, so a load that acts as a plain current source, such as the loop bench's DC current source, sees less phase margin and a higher PSR peak.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, function, worst settled error of VOUT | at most 3 % | 2.45 % | ss_hot | extracted core | met |
| psr_fast, PSR at 1 MHz, fast range, 20 mA | at most -24 dB | -24.4 dB (-13.5 dB without the enhancer) | ff_hot_1v6 | extracted core | met |
| psr_lp, PSR at 1 MHz, low-power range, 2 mA | at most -20 dB | -21.6 dB (-12.4 dB without the enhancer) | ff_hot_1v6 | extracted core | met |
| psr_fast_stretch, tt only | at most -32 dB | -32.2 dB | tt | extracted core | met (stretch) |
| vout_high, vout_low, 0.1 mA to full load, 1.6 to 1.95 V | within ±3 % | +0.73 %, -0.54 % | ff_hot at 1.95 V | extracted core | met |
| vout_high_mismatch, vout_low_mismatch, 30 samples, mean ±3 sigma, tt, ss_cold, ff_hot | within ±3 % | +2.56 %, -2.46 % | ff_hot | extracted core | met |
| gate_floor, pass gate at 20 mA, ss_cold | at least 0.8 V | 0.833 V | ss_cold | extracted core | met |
| pm_fast, worst of 30 cases (0.1, 1, 5 and 20 mA with the resistor and the mirror, and 0.1, 1, 5, 8, 10, 14 and 20 mA with the DC current source, each with 0 and 100 pF), loop gain at VB by double injection | at least 45 deg | 46.7 deg (DC current source, 8 mA, no external capacitor) | ss_cold | extracted core | met |
| pm_lp, worst of 22 cases (0.1, 0.5 and 2 mA with the resistor and the mirror, and 0.1, 0.5, 1, 1.5 and 2 mA with the DC current source, each with 0 and 100 pF), loop gain at VB by double injection | at least 45 deg | 50.1 deg (DC current source, 0.1 mA, 100 pF) | tt | extracted core | met |
| undershoot, 1 to 20 mA in 1 us, fast range | at most 250 mV | 163 mV | ss_hot | extracted core | met |
| iq_fast, no load, tt | at most 100 uA | 74.5 uA | tt | extracted core | met |
| iq_lp, no load, tt | at most 25 uA | 24.7 uA | tt | extracted core | met |
| startup_time, EN or VIN to within 3 %, 1 mA, both ranges | at most 200 us | 102 us | ss_hot | extracted core | met |
| startup_peak | at most 1.26 V | 1.206 V | ss_cold | extracted core | met |
| model_fast, model's PSR error at 1 MHz, fast range | at most 3 dB | 1.39 dB | ss_cold | model against extracted core | met |
| model_lp, model's PSR error at 1 MHz, low-power range | at most 3 dB | 0.58 dB | ss_cold | model against extracted core | met |

The project's own rows:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| psr_fast_load, worst PSR at 1 MHz, fast range, 5 to 20 mA resistor load | at most -24 dB | -25.4 dB (5 mA) | ff_hot | met |
| psr_fast_mismatch, 30 samples, resistor load, mean plus 3 sigma, ss_cold and ff_hot_1v6 | at most -24 dB | -18.8 dB (ss_cold), -23.0 dB (ff_hot_1v6) | ss_cold | missed, pending |
| psr_lp_mismatch, the same in the low-power range | at most -20 dB | -21.2 dB | ff_hot_1v6 | met |
| enhancer_reference_startup, the enhancer's reference current at the end of the start-up run against its operating point | within 20 % | below 0.001 % | every corner | met |
| psr_fast_0p7mhz, psr_lp_0p7mhz (stretch) | -24 dB, -20 dB | -26.5, -24.4 dB | ff_hot_1v6 | met |
| psr_fast_1p4mhz, psr_lp_1p4mhz (stretch) | -24 dB, -20 dB | -21.5, -17.8 dB | ff_hot_1v6 | missed |

At the five corners every row of the specification is met with the enhancer alone, and the regulator's planted faults are caught. The specification's ranges reach further than those corners, and `doc/crossings.md` runs the benches at eleven crossings of them. There two rows of the specification miss: pm_fast at three crossings at 1.95 V and -40 C with the DC current source, and function at ff and 105 C with the passives high. `doc/crossings.md` gives their figures and the runs that made them. One project row misses at the corners: over 30 mismatch samples psr_fast's mean plus three sigma reads -18.8 dB at ss_cold, where the nominal on the same resistor load is -28.3 dB and the worst sample -24.0 dB, and -23.0 dB at ff_hot_1v6, where the worst sample is -23.0 dB. At ss_cold the samples spread over 13 dB because many of them land near a null, which widens the sigma of a dB figure. The design's goal of -27 dB fast and -23 dB low power is met except at ff_hot_1v6 and ff_hot, and in the fast range at ss_cold (-26.5 dB), and above a few megahertz the fast range passes up to +1.9 dB of ripple at ss_cold. These open items stand with their reasons in `signoff/pending`, which `make test` prints. The note on supply rejection at low VIN with heat in `doc/notes/` gives the twelve attempts, the note on phase margin with a current-source load the attempts on the loop, and `doc/design_review.rst` the two reviews of the enhancer as built. The specification asks for quiescent current on the schematic, and the table gives the figure with the extracted core. The datasheet, `doc/datasheet.md`, gives the same figures with the range settings side by side, the area and the plots.

Other figures that no row bounds, from the same run (the quiescent current and the current beyond the load at the corners other than tt from `signoff sim signoff/boaquell.toml iq` at those corners on commit 5ee2420, whose operating point this circuit keeps, since R1, C1 and Cc carry no DC current):

| Figure | tt | ss_cold | ff_hot | ff_hot_1v6 | ss_hot |
|---|---|---|---|---|---|
| Output with EN low, 1 mA or no load (startup, vout_disabled_v) | 0.07 mV | below 0.01 mV | 38 mV | 36 mV | 0.95 mV |
| Quiescent current at no load, fast and low-power range (iq) | 74.5, 24.7 uA | 56.2, 22.9 uA | 6.81, 0.94 mA | 4.93, 0.74 mA | 248, 47 uA |
| Current from VIN beyond the load at 20 and 2 mA (iq) | 83.8, 27.8 uA | 57.3, 23.1 uA | 6.81, 0.95 mA | 4.93, 0.74 mA | 254, 50 uA |
| Overshoot on release, 20 to 1 mA in 1 us (load_step, overshoot_mv) | 296 mV | 227 mV | 130 mV | 153 mV | 311 mV |
| Peak deviation when RANGE falls and rises at 2 mA (function) | 78, 68 mV | 67, 9 mV | 36, 31 mV | 54, 44 mV | 85, 69 mV |
| Lowest DC loop gain, fast and low-power range (loop) | 54.9, 56.7 dB | 53.3, 57.2 dB | 41.6, 26.6 dB | 40.2, 30.2 dB | 52.1, 55.1 dB |
| Highest PSR from 10 kHz to 100 MHz, fast and low-power range (psr) | +1.3, -3.1 dB | +1.9, -2.2 dB | +0.4, -3.5 dB | +0.6, -2.7 dB | +1.5, -2.3 dB |

Without the canceller the output can no longer sink on release, so the overshoot on a 20 to 1 mA step is back near 300 mV at tt and ss_hot.

CI (`.ci/run` on a clean clone with an empty HOME) runs the whole of the above; its time is given under Commands.

## Behavioural model

`model/boaquell.va` is a continuous-time Verilog-A model with the transistor top's ports, small-signal about the operating point of each range. The bench `model` (`python3 -m boaquell.model`) takes its parameters from block runs at the same corner, compiles it with OpenVAF, and compares its supply rejection at 1 MHz with that of the transistors in both ranges. The datasheet describes its equations and gives its error at each corner.

## Layout

The core (pass device, buffer and enhancer) is drawn as one cell, `boaquell_core`, by `layout/core.py` with klayout.db. The device sizes sit in one table at the top of the script, and the finger layout, rows and buses follow from them. The four pass slices form one array of 70 fingers each (25 um, L = 0.4 um) with a dummy at either end, and each buffer slice sits under its pass slice. The picture `doc/plots/core_layout.png` is generated from the GDS by `layout/plot.py`.

The enhancer takes a column right of the array and the area under Cin beyond it. From the top of the column down, it contains:

- The tail, split into two halves of four fingers around a well tie, so that every point of its 17.3 um fingers lies within 15 um of a tie (LU.3 in Magic's rules). The start-up pull-up lies under it.
- The pair beside the tail, in three islands (dummy and A, then B and B, then A and dummy) in its own well on ETAIL, and the two cascodes side by side, each in its own well tied to its source. The sense devices xk2 and xk1 sit side by side under the pair, next to the two degeneration resistors.
- The VIN devices (the copy, xtd with xref_off under it, and xref_d), then xref_k in its own well and level with xref_d, then xref_kc and the copy cascode.
- Two NMOS rows. The first holds the mirrors xref_n1 and xref_n2, and xnt and xnt_mirror, each pair in one island that shares its source strip. The second holds the single devices, above a ptap row that carries VSS on from the bus.

Cin (50 x 50 um) covers the cascodes, the mirror xed and xem over their two 107 um resistors (drawn alike, side by side), Rin, and a block of 60 legs with xr_tg in the lower half and xrb in the upper. Only met1 and met2 run under Cin, and every met3 wire of the column keeps 1.34 um from it. xrk (2530 um) is folded through the gap beside each buffer follower and runs on under the next follower and the buses. c_tg and c_pg sit on the VIN plate of the array, which is their bottom plate, and c_tg reaches down over the pull-ups of slice 4 and over xrk.

The long resistors are folded with legs 0.48 um apart, as the kit's generator draws them (poly.9). Magic counts each corner square of a bend as half a square, and the script sizes every fold so that the extracted length equals the schematic's.

The PDK publishes no electromigration limits, so the VIN and VOUT straps are sized on estimated figures for its aluminium, 0.65 mA/um on met1 and met2 and 1.5 mA/um on met3 and met4. Each strap is a met2 and a met3 plate in parallel, 13.15 um tall, good for 28 mA on those figures. Under c_tg and c_pg the met2 and met3 VIN plates are not stitched, because capm.8 keeps via2 away from a MIM. The VSS pin is labelled on its met2 bus at the left edge, beside the other buses, and GMREF (the resistor node of the constant-gm reference) is labelled on met2 for the testbench that reads it.

`signoff/core.toml` judges the cell: DRC with the KLayout deck and Magic's full rules, LVS against `design/core.spice`, capacitance extraction, and one row on the extracted netlist at every corner, the bandwidth from VB to the pass gates (`bench/core.sp`, 20 mA into a resistor at 1.2 V). `signoff/boaquell.toml` gives the core its layout key, so every regulator bench simulates the extracted core. Neither DRC deck checks the drawn npc: Magic ignores it and makes its own, and the KLayout deck checks npc round poly contacts only inside areaid:core (licon.6). So `layout/core.py` checks licon.15 itself, npc 0.1 um past every poly contact, and `make layout` fails, naming the sites, when a contact misses it.

| Figure | tt | ss_cold | ff_hot | ff_hot_1v6 | ss_hot | Limit |
|---|---|---|---|---|---|---|
| VB to pass gate bandwidth, extracted | 7.05 MHz | 8.00 MHz | 6.20 MHz | 5.85 MHz | 6.08 MHz | at least 5 MHz |
| Area | 283.6 x 50.4 um, 14,292 um² | | | | | goal below 15,000 um² |

These figures are from `signoff run signoff/core.toml` on commit 5443c68, which ended SIGNOFF PASS. The signoff run of the regulator on commit 5111976, whose figures the results above give, simulated the core as drawn now, extracted, at all five corners. The crossings of the specification's ranges that the five corners miss are recorded in `doc/crossings.md`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V from the buck converter |
| VSS | ground | |
| VOUT | output | 1.2 V, 0.1 mA to 20 mA (fast) or 2 mA (low power), 100 pF on chip |
| VREF | input | 0.6 V reference, gate load only |
| IBIAS | input | 1 uA bias current into the pin |
| EN | input | high enables, CMOS levels referred to VIN. EN must be driven with a logic edge (the startup bench uses 10 ns). A slow EN ramp, such as one from an RC network, makes the output overshoot at 105 C with fast devices. |
| RANGE | input | high selects the fast range, low the low-power range |

The load may exceed 2 mA only 40 us after RANGE rises, because the three extra pass slices are released slowly to avoid a step at the output. The load must be 2 mA or less before RANGE falls. The output regulates from 0.1 mA up. With no load at all it reads 1.206 V in the fast range and 1.207 V in the low-power range at the typical corner (iq bench in the signoff run on commit 5111976), as the note on the output at no load in `doc/notes/` explains.

## Commands

`make` installs the Python packages that the project imports, if they are missing, and runs every testbench once at the typical corner.

`make layout` draws the core into `build/gds/boaquell_core.gds`, and `make layout-plot` redraws its picture.

`make plots` runs the psr, loop, load_step and startup benches again and draws the datasheet's plots into `doc/plots/`, each naming its runs.

`make crossings` runs the regulator's testbenches once at the eleven crossings in `crossings/boaquell.toml` (ss at 1.95 V and -40 C with the passives high, ss at 1.6 V and 105 C with them low, ff at 1.95 V and -40 C with the passives low and high, ff at 1.6 V and 105 C with them high, tt with the passives high and low, tt at 1.95 V and -40 C, tt at 1.95 V and 27 C, ss at 1.95 V and 105 C with the passives high, and ff at 1.95 V and 105 C with the passives high), outside CI, and writes `build/crossings/results.txt`. Its commands for the first ten, run by hand on commit 5ee2420 with `-j 3` beside a signoff run, took a little over two hours, and for the eleventh, with `-j 8` on commit 43d2c90 beside other simulations, 25 minutes. On commit b7525cc the loop bench's 52 cases at the eleven crossings took 12 minutes with `-j 4` (44 CPU-minutes) beside other simulations. On commit 5111976 the loop and psr benches ran at the eleven crossings with `-j 5`, and the function, load_step and startup benches with `-j 6` in 13 minutes (74 CPU-minutes), beside other simulations (*Crossings* says which figures come from which commit).

`make test` builds the layout, runs the pytest suite and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It fails when signoff's verdict is SIGNOFF FAIL. CI (`.ci/run`) runs exactly this. `.ci/run` on clean clones with an empty HOME took 24 minutes on 8 cores and 154 minutes of user CPU time on commit a2c6cf6 (the regulator's spec items 1089 s of it), and 24 minutes and 157 CPU-minutes on commit 562c64b. Both are within the bound of 30 minutes and 200 CPU-minutes that finding 26 of the design review sets, which runs with the earlier loop bench missed; the note on CI run time in `doc/notes/` gives the runs. The signoff run of the regulator on commit 5111976 took 19 minutes with `-j 8` and 142 minutes of user CPU time, and 1077 s of it went to its spec items.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (read `signoff help`). Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, with its reason. The locked corners and rows are copied unchanged into `signoff/corners.toml` and `signoff/boaquell.limits.toml`.

The Python code uses numpy, scipy and pytest, and matplotlib for plots. The layout scripts need the klayout module, which `$PYTHON_EXE` provides on the design machines. The model bench compiles `model/boaquell.va` with OpenVAF (`openvaf`) and loads it into ngspice.
