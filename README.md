# Boaquell

Boaquell is a capacitor-less 1.2 V post-regulator for the core rails of a power-management chip, built in SKY130 with 1.8 V devices. It sits behind an on-chip buck converter switching near 1 MHz and holds its output on 100 pF of on-chip MIM capacitance, with no external capacitor. A feed-forward supply-cancellation enhancer makes the pass gate follow VIN, so the buck ripple is rejected at the source. The RANGE pin selects a fast range to 20 mA or a low-power range to 2 mA.

```
 VIN ─┬──────────────────┬──────────────────┬───────────────┬────────────────┐
      │            R1-C1 ┤                  │               │                │
  Cin ┴ Rin        ┌─────┴──────┐     ┌─────┴──────┐  ┌─────┴──────┐         │
 VHP ─┴──────────▶ │ enhancer   │     │   EA       │VB│ buffer     │ VG1..4  │ bleeder
 VREF_PSR ───────▶ │ lvt pair   ├────▶│ symmetrical├─▶│ 4 PMOS     ├──▶ pass │ (replica
                   └────────────┘ diode OTA,       │  │ followers  │  4 slices──┬──▶ VOUT
                                  loads cascoded   │  └────────────┘            │
                      VREF_EA ──▶ pull-down X ◀─ Cc ◀───────────────────────────┤
                            FB ◀── divider 2 x 600 kohm + Cff ◀─────────────────┤
 VREF, IBIAS, EN, RANGE ─▶ bias and control                          100 pF ────┴─
```

The circuits are hand-written SPICE subcircuits in `design/`, one block a file, simulated with ngspice on the SKY130 models. `design/boaquell.spice` only wires the blocks. The testbenches in `bench/` are plain ngspice decks, and the Python package `boaquell/` reads their raw files and computes the figures. The design review of the plan, with the test that covers each finding, is in `doc/design_review.rst`, and each design failure met so far has a short note in `doc/notes/`.

## Results

Every figure below is from the schematic at the typical corner (tt, 1.8 V, 27 C), from `signoff sim signoff/boaquell.toml BENCH --corner tt` on the committed netlists. Where a row has two loads, the worse of a resistor and a transistor current sink is given.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_tt, worst settled error of VOUT | at most 3 % | 0.59 % | met |
| psr_fast, PSR at 1 MHz, fast range, 20 mA | at most -24 dB | -23.2 dB (-19.0 dB without the enhancer) | missed, pending |
| psr_lp, PSR at 1 MHz, low-power range, 2 mA | at most -20 dB | -22.4 dB (-18.5 dB without the enhancer) | met |
| psr_fast_stretch | at most -32 dB | -23.2 dB | missed (stretch) |
| vout_high, vout_low, 0.1 mA to full load, 1.6 to 1.95 V | within ±3 % | +0.79 %, +0.12 % | met |
| vout_high_mismatch, vout_low_mismatch, 30 samples, mean ±3 sigma | within ±3 % | -1.03 to +2.41 %, -1.36 to +1.57 % | met |
| gate_floor, pass gate at 20 mA | at least 0.8 V | 1.28 V (the row is judged at ss_cold) | met |
| pm_fast, worst of 12 cases, loop broken at VB | at least 45 deg | 50.8 deg (74.4 deg at the FB break) | met |
| pm_lp, worst of 8 cases, loop broken at VB | at least 45 deg | 48.2 deg (78.2 deg at the FB break) | met |
| undershoot, 1 to 20 mA in 1 us, fast range | at most 250 mV | 87 mV | met |
| iq_fast, no load | at most 100 uA | 43.0 uA | met |
| iq_lp, no load | at most 25 uA | 23.9 uA | met |
| startup_time, EN to within 3 %, 1 mA | at most 200 us | 72 us | met |
| startup_peak | at most 1.26 V | 1.204 V | met |
| model_fast, model_lp | at most 3 dB | not built | pending |

The slow-cold (ss, 1.6 V, -40 C) and fast-hot (ff, 1.95 V, 105 C) corners are run by `make test`. With `signoff sim` at those corners, the fast-range PSR reads -15.1 dB at ss_cold and -21.9 dB at ff_hot, and at ff_hot the output rises by up to 7 % at 0.1 mA, because the pass gate cannot get close enough to VIN there. Every other row holds at both corners. The rows that miss are listed, with their figures and reasons, in `signoff/pending`, which `make test` prints.

## Layout

The core (pass device, buffer and enhancer) is drawn as one cell, `boaquell_core`, by `layout/core.py` with klayout.db. The device sizes sit in one table at the top of the script, and the finger layout, rows and buses follow from them. The four pass slices form one array of 50 fingers each with a dummy at either end, and each buffer slice sits under its pass slice. The enhancer pair is split into three islands (dummy, A, A, then four B, then A, A, dummy) in its own well, beside the degeneration resistors, Rin and Cin. The picture `doc/core_layout.png` is generated from the GDS by `layout/plot.py`.

The PDK publishes no electromigration limits, so the VIN and VOUT straps are sized on estimated figures for its aluminium, 0.65 mA/um on met1 and met2 and 1.5 mA/um on met3 and met4. Each strap is a met2 and a met3 plate in parallel, 13.15 um tall, good for 28 mA on those figures.

`signoff/core.toml` judges the cell: DRC with the KLayout deck and Magic's full rules, LVS against `design/core.spice`, capacitance extraction, and one row on the extracted netlist at every corner, the bandwidth from VB to the pass gates (`bench/core.sp`, 20 mA into a resistor at 1.2 V).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VB to pass gate bandwidth, extracted | 8.33 MHz | 9.88 MHz | 7.32 MHz | at least 5 MHz |
| Area | 228.6 x 56.4 um, 12,887 um² | | | goal below 15,000 um² |

The regulator's own rows in `signoff/boaquell.toml` still simulate the core's schematic, because its layout key is not set there yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 to 1.95 V from the buck converter |
| VSS | ground | |
| VOUT | output | 1.2 V, 0.1 mA to 20 mA (fast) or 2 mA (low power), 100 pF on chip |
| VREF | input | 0.6 V reference, gate load only |
| IBIAS | input | 1 uA bias current into the pin |
| EN | input | high enables, CMOS levels referred to VIN |
| RANGE | input | high selects the fast range, low the low-power range |

The load may exceed 2 mA only 40 us after RANGE rises, because the three extra pass slices are released slowly to avoid a step at the output. The load must be 2 mA or less before RANGE falls. The output regulates from 0.1 mA up. With no load at all it drifts up by about 1 % at the typical corner, as the note on the output at no load in `doc/notes/` explains.

## Commands

`make` installs the Python packages that the project imports, if they are missing, and runs every testbench once at the typical corner.

`make layout` draws the core into `build/gds/boaquell_core.gds`, and `make layout-plot` redraws its picture.

`make test` runs the pytest suite and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It fails when signoff's verdict is SIGNOFF FAIL. CI (`.ci/run`) runs exactly this.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (read `signoff help`). Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, with its reason. The locked corners and rows are copied unchanged into `signoff/corners.toml` and `signoff/boaquell.limits.toml`.

The Python code uses numpy, scipy and pytest, and matplotlib for plots.
