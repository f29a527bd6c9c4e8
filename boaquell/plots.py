"""Datasheet plots of the regulator, drawn from signoff simulation runs.

Each run is a `signoff sim` of one bench at one corner, kept under build/plots/BENCH_CORNER, and
every plot names the runs it was drawn from in a caption line. The core is simulated from its
extracted layout. A run that fails, or a raw file or vector that is missing, stops the script.
"""

import argparse
import io
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from . import ac, post, raw, tran

CONFIG = "signoff/boaquell.toml"
GDS = Path("build/gds/boaquell_core.gds")
RUNS = Path("build/plots")
PLOTS = Path("doc/plots")

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_1v6", "ss_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red", "ff_hot_1v6": "tab:orange",
          "ss_hot": "tab:green"}
LOOP_CORNER = "ss_cold"
SIMULATIONS = [("psr", corner) for corner in CORNERS] + [("loop", LOOP_CORNER), ("load_step", "tt"), ("startup", "tt")]

# Two runs at a time, since the machine is shared with other work.
PARALLEL_RUNS = 2

FIGURE_SIZE = (9, 5.5)
DPI = 100

PSR_START, PSR_STOP, PSR_MARK = 10e3, 100e6, 1e6
LOOP_STOP = 1e9


class PlotError(Exception):
    pass


# Simulations

def command(bench, corner, runs=RUNS):
    # The plots need the nominal run only, not the mismatch samples that some rows ask of a bench.
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(runs / f"{bench}_{corner}")]


def run_caption(bench, corners):
    listed = corners[0] if len(corners) == 1 else "{" + ",".join(corners) + "}"
    each = "" if len(corners) == 1 else ", a run each"
    return f"signoff sim {CONFIG} {bench} --corner {listed} --samples 0{each}, extracted core"


def _simulate(bench, corner, runs):
    return subprocess.run(command(bench, corner, runs), capture_output=True, text=True)


def _figures_printed(bench, corner, output):
    """signoff sim also exits 1 when a row misses; the run itself is whole if it printed its figures."""
    lines = [line.split(": ", 1) for line in output if line.startswith(f"{bench} {corner}")]
    return bool(lines) and all(len(parts) == 2 and re.match(r"\w+=\S", parts[1]) for parts in lines)


def simulate(runs):
    if not GDS.is_file():
        raise PlotError(f"{GDS} is missing, so the extracted core cannot be simulated (run make layout)")
    runs.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda item: _simulate(*item, runs), SIMULATIONS))

    failures = []
    for (bench, corner), result in zip(SIMULATIONS, results):
        line = " ".join(command(bench, corner, runs))
        output = (result.stdout + result.stderr).strip().splitlines()
        if result.returncode == 0 or (result.returncode == 1 and _figures_printed(bench, corner, output)):
            print(f"{line}: {output[-1] if output else 'done'}")
        else:
            tail = " | ".join(output[-3:]) or "no output"
            failures.append(f"{line} exited with {result.returncode}: {tail}")
    if failures:
        raise PlotError("simulation failed\n" + "\n".join(failures))


# Run files

def raw_path(runs, bench, corner, name):
    folder = runs / f"{bench}_{corner}" / "spec" / bench
    matches = sorted(path for path in folder.glob(f"{corner}*/{name}")
                     if path.parent.name == corner or path.parent.name.startswith(f"{corner}_"))
    if not matches:
        raise PlotError(f"{folder}/{corner}*/{name} is missing, so '{' '.join(command(bench, corner, runs))}' "
                        "has not run or did not write it")
    if len(matches) > 1:
        found = ", ".join(str(path.parent) for path in matches)
        raise PlotError(f"{name} is in {len(matches)} run folders ({found}), expected one")
    return matches[0]


def _ac_plot(runs, bench, corner, name, start, stop):
    path = raw_path(runs, bench, corner, name)
    plot = raw.plot(path, "ac analysis")
    freq = plot.get("frequency")
    if freq.min() > 1.001 * start or freq.max() < 0.999 * stop:
        raise PlotError(f"{path}: the sweep covers {freq.min():g} to {freq.max():g} Hz, not {start:g} to {stop:g} Hz")
    return freq, plot


def _transient_plot(runs, bench, corner, name):
    plot = raw.plot(raw_path(runs, bench, corner, name), "transient")
    return plot.get("time"), plot


def _place_caption(figure, text):
    figure.text(0.01, 0.012, text, fontsize=7.5, color="dimgray", family="monospace")


def _save(figure, out, name):
    out.mkdir(parents=True, exist_ok=True)
    path = out / name

    # Save with a 256-colour palette, since antialiased curves in full colour take over 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    return path


# Supply rejection

PSR_RANGES = (("fast", "Fast range, 20 mA"), ("lp", "Low-power range, 2 mA"))
PSR_ENHANCER = (("v(vout_on)", "-", "with enhancer"), ("v(vout_off)", "--", "without"))


def plot_psr(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    summary = []
    for axis, (mode, title) in zip(axes, PSR_RANGES):
        for corner in CORNERS:
            freq, plot = _ac_plot(runs, "psr", corner, f"psr_{mode}_res.raw", PSR_START, PSR_STOP)
            shown = (freq >= PSR_START) & (freq <= PSR_STOP)
            for vector, style, label in PSR_ENHANCER:
                rejection = ac.db(plot.get(vector))
                at_mark = ac.at_frequency(freq, rejection, PSR_MARK)
                axis.semilogx(freq[shown], rejection[shown], style, color=COLORS[corner],
                              label=f"{corner} {label}: {at_mark:.1f} dB")
                summary.append(f"psr {mode} {corner} {label}: {at_mark:.2f} dB at 1 MHz")

        axis.axvline(PSR_MARK, color="black", linestyle=":", linewidth=1)
        axis.text(PSR_MARK * 1.1, 0.97, "1 MHz", transform=axis.get_xaxis_transform(), fontsize=8, va="top")
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_xlim(PSR_START, PSR_STOP)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, title="at 1 MHz", title_fontsize=7, loc="lower right")
    axes[0].set_ylabel("20 log10 |VOUT / VIN| (dB)")

    figure.suptitle("Supply rejection, resistor load", fontsize=11)
    _place_caption(figure, run_caption("psr", CORNERS) + ", psr_{fast,lp}_res.raw")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, out, "psr.png"), summary


# Loop gain

def lowest_gain(freq, gain):
    return post.lowest_gain_db([("", freq, gain)])


def plot_loop(runs, out):
    corner = LOOP_CORNER
    cases = [case for case in post.LOOP_CASES if case.startswith("fast_")]
    sweeps = []
    for case in cases:
        freq, plot = _ac_plot(runs, "loop", corner, f"loop_{case}.raw", post.LOOP_DC_FREQUENCY, LOOP_STOP)
        sweeps.append((case, freq, post.loop_gain(plot)))
    worst, margin = ac.worst_margin(sweeps)
    _, freq, gain = next(sweep for sweep in sweeps if sweep[0] == worst)

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    magnitude.semilogx(freq, ac.db(gain), color="tab:blue")
    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")

    phase.semilogx(freq, ac.phase_deg(gain), color="tab:orange")
    phase.axhline(-180, color="black", linewidth=0.8)
    phase.plot([margin.crossover_hz], [margin.margin_deg - 180], "o", color="black")
    phase.annotate(f"PM {margin.margin_deg:.1f} deg at {margin.crossover_hz / 1e6:.2f} MHz",
                   (margin.crossover_hz, margin.margin_deg - 180), xytext=(12, 12),
                   textcoords="offset points", fontsize=8)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")

    for axis in (magnitude, phase):
        axis.axvline(margin.crossover_hz, color="gray", linestyle=":", linewidth=1)
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title(f"Loop gain at VB (double injection), lowest margin of the fast range at {corner}: {worst}", fontsize=10)
    _place_caption(figure, run_caption("loop", [corner]) + f", loop_{worst}.raw")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    summary = [f"loop {corner} worst fast case {worst}: PM {margin.margin_deg:.2f} deg "
               f"at {margin.crossover_hz / 1e6:.3f} MHz, {lowest_gain(freq, gain):.1f} dB at 10 Hz"]
    return _save(figure, out, "loop.png"), summary


# Load step

LOAD_STEP_RISE, LOAD_STEP_FALL = 150e-6, 200e-6
LOAD_STEP_SHOWN = (130e-6, 250e-6)
LOADS = (("res", "resistor load", "tab:blue", "-"), ("sink", "current-sink load", "tab:green", "--"))


def plot_load_step(runs, out):
    time, plot = _transient_plot(runs, "load_step", "tt", "load_step.raw")
    start, stop = LOAD_STEP_SHOWN
    shown = (time >= start) & (time <= stop)

    figure, (voltage, current) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, height_ratios=(3, 1))
    summary = []
    for load, label, color, style in LOADS:
        vout = plot.get(f"v(vout_{load})")
        before = tran.average(time, vout, LOAD_STEP_RISE - 10e-6, LOAD_STEP_RISE)
        low, _ = tran.extreme(time, vout, LOAD_STEP_RISE, LOAD_STEP_FALL, "min")
        settled = tran.average(time, vout, LOAD_STEP_FALL - 10e-6, LOAD_STEP_FALL)
        high, _ = tran.extreme(time, vout, LOAD_STEP_FALL, stop, "max")
        undershoot, overshoot = 1e3 * (before - low), 1e3 * (high - settled)
        voltage.plot(1e6 * time[shown], vout[shown], style, color=color,
                     label=f"{label}: undershoot {undershoot:.1f} mV, overshoot {overshoot:.1f} mV")
        summary.append(f"load_step tt {label}: undershoot {undershoot:.2f} mV, overshoot {overshoot:.2f} mV, "
                       f"VOUT {before:.4f} V at 1 mA, {settled:.4f} V at 20 mA")
    voltage.set_ylabel("VOUT (V)")
    voltage.legend(fontsize=8, loc="lower right")

    # The resistor's current follows from its conductance and VOUT.
    load_current = plot.get("v(vout_res)") * plot.get("v(gload)")
    current.plot(1e6 * time[shown], 1e3 * load_current[shown], color="tab:blue")
    current.set_ylabel("Load (mA)")
    current.set_xlabel("Time (us)")
    current.set_xlim(1e6 * start, 1e6 * stop)

    for axis in (voltage, current):
        axis.grid(True, alpha=0.3)
    voltage.set_title("Load step 1 to 20 mA and back, 1 us edges, fast range, tt", fontsize=10)
    _place_caption(figure, run_caption("load_step", ["tt"]) + ", load_step.raw")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, out, "load_step.png"), summary


# Start-up

STARTUP_SHOWN = (0, 150e-6)
STARTUP_BAND = 0.03


def plot_startup(runs, out):
    time, plot = _transient_plot(runs, "startup", "tt", "startup.raw")
    start, stop = STARTUP_SHOWN
    shown = (time >= start) & (time <= stop)

    figure, (enable, voltage) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, height_ratios=(1, 3))
    enable.plot(1e6 * time[shown], plot.get("v(en)")[shown], color="black")
    enable.set_ylabel("EN (V)")

    summary = []
    band = STARTUP_BAND * post.NOMINAL
    for load, label, color, style in LOADS:
        vout = plot.get(f"v(vout_{load})")
        settle = tran.settle_time(time, vout, post.NOMINAL, band, post.EN_RISE) - post.EN_RISE
        peak, _ = tran.extreme(time, vout, post.EN_RISE, time[-1], "max")
        voltage.plot(1e6 * time[shown], vout[shown], style, color=color,
                     label=f"{label}: within 3% {1e6 * settle:.1f} us after EN, peak {peak:.3f} V")
        summary.append(f"startup tt {label}: within 3% of 1.2 V {1e6 * settle:.2f} us after EN, peak {peak:.4f} V")
    voltage.axhspan(post.NOMINAL - band, post.NOMINAL + band, color="gray", alpha=0.15, label="1.2 V +/- 3%")
    voltage.set_ylabel("VOUT (V)")
    voltage.set_xlabel("Time (us)")
    voltage.set_xlim(1e6 * start, 1e6 * stop)
    voltage.legend(fontsize=8, loc="lower right")

    for axis in (enable, voltage):
        axis.axvline(1e6 * post.EN_RISE, color="gray", linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.3)
    enable.set_title("Start-up from EN, fast range, 1 mA load, tt", fontsize=10)
    _place_caption(figure, run_caption("startup", ["tt"]) + ", startup.raw")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, out, "startup.png"), summary


PLOTTERS = (plot_psr, plot_loop, plot_load_step, plot_startup)


def draw(runs, out):
    for plotter in PLOTTERS:
        path, summary = plotter(runs, out)
        print(f"{path} {path.stat().st_size // 1024} kB")
        for line in summary:
            print(f"  {line}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boaquell.plots",
                                     description="Simulate the datasheet runs and draw their plots.")
    parser.add_argument("--replot", action="store_true",
                        help="draw from the runs already in the runs folder, simulating nothing")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"runs folder (default {RUNS})")
    parser.add_argument("--out", type=Path, default=PLOTS, help=f"folder for the PNG files (default {PLOTS})")
    args = parser.parse_args(argv)

    try:
        if not args.replot:
            simulate(args.runs)
        draw(args.runs, args.out)
    except (PlotError, raw.RawError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
