import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from boaquell import ac, post, raw

CASES = Path(__file__).parent / "cases"
NOMINAL = 1.2


# Raw file writer

def variable_type(name):
    if name == "time":
        return "time"
    if name == "frequency":
        return "frequency grid=3"
    if name.startswith("i("):
        return "current"
    return "voltage"


def write_raw(path, plotname, columns, title="synthetic run"):
    names = list(columns)
    arrays = [np.asarray(columns[name]) for name in names]
    points = len(arrays[0])
    assert all(array.shape == (points,) for array in arrays)
    complex_data = any(np.iscomplexobj(array) for array in arrays)

    header = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{variable_type(name)}" for index, name in enumerate(names)),
        "Binary:",
    ]

    # Point-major, and a complex plot stores every value as a pair, the scale included
    if complex_data:
        values = np.stack([array.astype(complex) for array in arrays], axis=1)
        data = np.stack([values.real, values.imag], axis=2)
    else:
        data = np.stack(arrays, axis=1)
    path.write_bytes(("\n".join(header) + "\n").encode("latin-1") + data.astype("<f8").tobytes())
    return path


def write_run(folder, run):
    for name, (plotname, columns) in run.items():
        write_raw(folder / name, plotname, columns)


def simulate(deck, folder):
    # ngspice is looked up inside the test, so a machine without it reports failures, not skips
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(
        [program, "-b", str(CASES / deck)],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    output = folder / deck.replace(".cir", ".raw")
    if result.returncode != 0 or not output.exists():
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return output


def header_and_data(path):
    data = path.read_bytes()
    split = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:split].decode("latin-1").splitlines()
    return [line for line in lines if not line.startswith(("Date:", "Command:"))], data[split:]


@pytest.mark.parametrize("deck", ["rc_ac.cir", "rc_tran.cir", "post_divider_dc.cir"])
def test_writer_matches_ngspice(tmp_path, deck):
    made = simulate(deck, tmp_path)
    plots = raw.read(made)
    assert len(plots) == 1
    plot = plots[0]

    copy = write_raw(tmp_path / "copy.raw", plot.name, plot.vectors, title=plot.title)
    assert header_and_data(copy) == header_and_data(made)

    again = raw.read(copy)[0]
    assert (again.name, again.flags, again.scale) == (plot.name, plot.flags, plot.scale)
    for name, vector in plot.vectors.items():
        assert np.array_equal(again.get(name), vector)


# Running the post script

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def parse_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        name, value = match.groups()
        assert name not in found, f"{name} is printed twice"
        found[name] = float(value)
    return found


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main([bench])
    return parse_figures(capsys.readouterr().out)


def run_failing(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as caught:
        post.main([bench])
    # A message string exits with status 1
    assert caught.value.code not in (None, 0)
    return parse_figures(capsys.readouterr().out)


# function

FUNCTION_END = 562e-6
FUNCTION_OFFSET = 6e-3


def triangle(time, center, half_width, height):
    return height * np.clip(1 - np.abs(time - center) / half_width, 0, None)


def plateau(time, start, stop, height, edge=10e-9):
    return np.interp(time, [start - edge, start, stop, stop + edge], [0, height, height, 0])


def function_run(off_window=1, offset=-FUNCTION_OFFSET):
    start, stop = post.FUNCTION_SETTLED[off_window]
    hold = (start - 2e-6, min(stop + 1e-6, FUNCTION_END))

    # Spikes close outside two settled windows, then the range and load events
    bumps = [
        (109e-6, 0.5e-6, 0.100),
        (121e-6, 0.5e-6, 0.100),
        (270e-6, 8e-6, -0.030),
        (345e-6, 3e-6, 0.050),
        (395e-6, 10e-6, -0.025),
        (490e-6, 8e-6, -0.040),
    ]
    marks = [center + shift for center, width, _ in bumps for shift in (-width, 0, width)]
    marks += [hold[0] - 10e-9, hold[0], hold[1], hold[1] + 10e-9]
    time = np.unique(np.concatenate((np.linspace(0, FUNCTION_END, 5621), marks)))
    time = time[time <= FUNCTION_END]

    vout = NOMINAL + plateau(time, *hold, offset)
    for center, width, height in bumps:
        vout += triangle(time, center, width, height)
    edges = [0, 260e-6, 260.01e-6, 340e-6, 340.01e-6, 480e-6, 480.01e-6]
    range_pin = np.interp(time, edges, [1.8, 1.8, 0, 0, 1.8, 1.8, 0])
    return {"function.raw": ("Transient Analysis", {"time": time, "v(vout)": vout, "v(range)": range_pin})}


def test_function_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, function_run())
    found = run_post("function", tmp_path, monkeypatch, capsys)
    assert found == pytest.approx({
        "vout_err_pct": 0.5,
        "range_fall_peak_mv": 30,
        "range_rise_peak_mv": 50,
        "range_fall_again_peak_mv": 40,
        "load_after_wait_drop_mv": 25,
    }, rel=1e-4)


@pytest.mark.parametrize("window", range(len(post.FUNCTION_SETTLED)))
@pytest.mark.parametrize("sign", [1, -1])
def test_function_error_in_each_window(tmp_path, monkeypatch, capsys, window, sign):
    write_run(tmp_path, function_run(window, sign * FUNCTION_OFFSET))
    found = run_post("function", tmp_path, monkeypatch, capsys)
    assert found["vout_err_pct"] == pytest.approx(100 * FUNCTION_OFFSET / NOMINAL, rel=1e-4)


# accuracy

def load_ramp(conductance, vout, gate, plotname="Transient Analysis"):
    # The bench ramps the load over 1 s; time runs with the conductance in either order of the ramp
    return (plotname, {
        "time": np.linspace(0, 1, len(conductance)), "v(vout)": vout, "v(xdut.vg1)": gate,
        "v(gload)": conductance,
    })


def accuracy_run(fast_start=83.33e-6, fast_stop=16.667e-3, lp_stop=1.6667e-3, descending=False, points=208,
                 plotname="Transient Analysis"):
    fast = [np.linspace(fast_start, fast_stop, points), np.linspace(1.21, 1.19, points),
            np.linspace(1.45, 1.10, points)]
    if descending:
        fast = [column[::-1] for column in fast]
    lp = [np.linspace(83.33e-6, lp_stop, points), np.linspace(1.215, 1.200, points),
          np.linspace(1.50, 0.95, points)]
    return {"accuracy_fast.raw": load_ramp(*fast, plotname=plotname),
            "accuracy_lp.raw": load_ramp(*lp, plotname=plotname)}


@pytest.mark.parametrize("descending", [False, True])
def test_accuracy_figures(tmp_path, monkeypatch, capsys, descending):
    # The highest deviation is in the low-power file and the lowest in the fast one
    write_run(tmp_path, accuracy_run(descending=descending))
    found = run_post("accuracy", tmp_path, monkeypatch, capsys)
    assert found == pytest.approx({
        "vout_dev_max_pct": 100 * (1.215 / NOMINAL - 1),
        "vout_dev_min_pct": 100 * (1.19 / NOMINAL - 1),
        "vgate_full_load_v": 1.10,
    }, rel=1e-4)


@pytest.mark.parametrize("sweep", [
    {"fast_stop": 10e-3},
    {"lp_stop": 1.0e-3},
    {"fast_start": 0.5e-3},
    {"points": 20},
    {"plotname": "DC transfer characteristic"},
], ids=["fast_short", "lp_short", "fast_late_start", "few_points", "dc_sweep"])
def test_accuracy_partial_or_other_run_fails(tmp_path, monkeypatch, capsys, sweep):
    write_run(tmp_path, accuracy_run(**sweep))
    assert run_failing("accuracy", tmp_path, monkeypatch, capsys) == {}


# psr

PSR_FREQUENCY = 10e3 * 10 ** (np.arange(81) / 20)
PSR_CORNER = 200e3

# |H| at 1 MHz for (enhancer on, enhancer off)
PSR_LEVELS = {
    ("fast", "res"): (0.10, 0.20),
    ("fast", "sink"): (0.05, 0.40),
    ("lp", "res"): (0.03, 0.30),
    ("lp", "sink"): (0.06, 0.15),
}


def first_order(level_at_1mhz):
    shape = 1 / (1 + 1j * PSR_FREQUENCY / PSR_CORNER)
    return shape * level_at_1mhz / abs(1 / (1 + 1j * 1e6 / PSR_CORNER))


# |H| at 1 MHz over the resistor load, enhancer on
PSR_LOAD_LEVELS = {("fast", "1ma"): 0.30, ("fast", "5ma"): 0.04, ("fast", "10ma"): 0.07,
                   ("lp", "0p2ma"): 0.20, ("lp", "1ma"): 0.02}


def psr_run(levels=PSR_LEVELS, load_levels=PSR_LOAD_LEVELS):
    run = {}
    for (mode, load), (on, off) in levels.items():
        run[f"psr_{mode}_{load}.raw"] = ("AC Analysis", {
            "frequency": PSR_FREQUENCY, "v(vout_on)": first_order(on), "v(vout_off)": first_order(off),
        })
    for (mode, load), on in load_levels.items():
        run[f"psr_load_{mode}_{load}.raw"] = ("AC Analysis", {
            "frequency": np.array([1e6]), "v(vout_on)": np.array([on * np.exp(-0.3j)]),
        })
    return run


def db(level):
    return 20 * math.log10(level)


@pytest.mark.parametrize("swap", [False, True], ids=["worse_on_in_res", "worse_on_in_sink"])
def test_psr_figures(tmp_path, monkeypatch, capsys, swap):
    levels = dict(PSR_LEVELS)
    if swap:
        levels = {(mode, {"res": "sink", "sink": "res"}[load]): level for (mode, load), level in levels.items()}
    write_run(tmp_path, psr_run(levels))
    found = run_post("psr", tmp_path, monkeypatch, capsys)

    expected = {}
    for (mode, load), (on, off) in levels.items():
        expected[f"psr_{mode}_{load}_db"] = db(on)
        expected[f"psr_{mode}_{load}_off_db"] = db(off)
    expected.update({
        "psr_fast_db": db(0.10), "psr_fast_off_db": db(0.40),
        "psr_lp_db": db(0.06), "psr_lp_off_db": db(0.30),
    })
    # the worse load at 1 MHz stays the worse one at any frequency, for one shape
    for mode, worst in (("fast", 0.10), ("lp", 0.06)):
        for name, frequency in (("100khz", 100e3), ("0p7mhz", 0.7e6), ("1p4mhz", 1.4e6), ("2mhz", 2e6),
                                ("5mhz", 5e6), ("peak", PSR_FREQUENCY[0])):
            level = worst * abs(1 + 1j * 1e6 / PSR_CORNER) / abs(1 + 1j * frequency / PSR_CORNER)
            expected[f"psr_{mode}_{name}_db"] = db(level)
    for (mode, load), level in PSR_LOAD_LEVELS.items():
        expected[f"psr_{mode}_{load}_db"] = db(level)
    # 1 mA is the worst fast load but lies outside the row's 5 to 20 mA
    expected["psr_fast_load_worst_db"] = db(max(levels[("fast", "res")][0], PSR_LOAD_LEVELS[("fast", "5ma")],
                                                PSR_LOAD_LEVELS[("fast", "10ma")]))
    assert found == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("worst", ["5ma", "10ma", "full"])
def test_psr_worst_over_load(tmp_path, monkeypatch, capsys, worst):
    load_levels = dict(PSR_LOAD_LEVELS)
    levels = dict(PSR_LEVELS)
    if worst == "full":
        levels[("fast", "res")] = (0.50, 0.60)
    else:
        load_levels[("fast", worst)] = 0.45
    write_run(tmp_path, psr_run(levels, load_levels))
    found = run_post("psr", tmp_path, monkeypatch, capsys)
    assert found["psr_fast_load_worst_db"] == pytest.approx(db(0.50 if worst == "full" else 0.45), abs=1e-3)


def test_psr_peak_found_above_1mhz(tmp_path, monkeypatch, capsys):
    # a resonance of Q = 4 at 30 MHz on one load only, 12 dB above its flat level
    run = psr_run()
    bump = 1 / (1 - (PSR_FREQUENCY / 30e6) ** 2 + 1j * PSR_FREQUENCY / (4 * 30e6))
    on = run["psr_lp_sink.raw"][1]["v(vout_on)"]
    run["psr_lp_sink.raw"][1]["v(vout_on)"] = on * bump
    write_run(tmp_path, run)
    found = run_post("psr", tmp_path, monkeypatch, capsys)
    expected = db(max(abs(on * bump)))
    assert expected > db(abs(on[0]))
    assert found["psr_lp_peak_db"] == pytest.approx(expected, abs=1e-3)
    assert found["psr_fast_peak_db"] == pytest.approx(db(max(abs(first_order(0.10)))), abs=1e-3)


def test_psr_short_sweep_fails(tmp_path, monkeypatch, capsys):
    run = psr_run()
    label, vectors = run["psr_fast_sink.raw"]
    keep = PSR_FREQUENCY <= 50e6
    run["psr_fast_sink.raw"] = (label, {name: values[keep] for name, values in vectors.items()})
    write_run(tmp_path, run)
    found = run_failing("psr", tmp_path, monkeypatch, capsys)
    assert not any(name.startswith("psr_fast_sink") or name.startswith("psr_lp") for name in found)
    assert "psr_fast_db" not in found and "psr_fast_peak_db" not in found


# loop

LOOP_CURRENTS = {
    ("fast", "res"): ("0p1ma", "1ma", "5ma", "20ma"),
    ("fast", "sink"): ("0p1ma", "1ma", "5ma", "20ma"),
    ("fast", "dc"): ("0p1ma", "1ma", "5ma", "8ma", "10ma", "14ma", "20ma"),
    ("lp", "res"): ("0p1ma", "0p5ma", "2ma"),
    ("lp", "sink"): ("0p1ma", "0p5ma", "2ma"),
    ("lp", "dc"): ("0p1ma", "0p5ma", "1ma", "1p5ma", "2ma"),
}
LOOP_CASES = [
    f"{mode}_{load}_{current}_{capacitor}"
    for (mode, load), currents in LOOP_CURRENTS.items()
    for current in currents
    for capacitor in ("0pf", "100pf")
]
LOOP_FREQUENCY = 10 * 10 ** (np.arange(161) / 20)
DC_GAIN = 1000
FIRST_POLE = 100


def return_ratio(freq, second_pole, dc_gain=DC_GAIN):
    return dc_gain / ((1 + 1j * freq / FIRST_POLE) * (1 + 1j * freq / second_pole))


def analytic_margin(second_pole):
    crossover = 10 ** brentq(lambda exponent: abs(return_ratio(10 ** exponent, second_pole)) - 1,
                             math.log10(FIRST_POLE), 9)
    return 180 - math.degrees(math.atan(crossover / FIRST_POLE)) - math.degrees(math.atan(crossover / second_pole))


def second_poles(base, worst):
    poles = {case: base * 1.1 ** index for index, case in enumerate(LOOP_CASES)}
    poles.update(worst or {})
    return poles


def impedance_ratio(freq):
    # The EA side's impedance at VB against the core side's, which sets how far each single
    # return ratio strays from the loop gain
    return 0.5 + 1j * freq / 2e5


def return_ratios(loop_gain, ratio):
    # The two return ratios of a loop gain T = A / (1 + r): Tv = A + r and Ti = (A + 1) / r
    forward = loop_gain * (1 + ratio)
    return forward + ratio, (forward + 1) / ratio


def loop_run(worst=None, drive=1.0, sign=1, gains=None, current_drive=1e-6):
    poles, gains = second_poles(100e3, worst), gains or {}
    injected = np.full(len(LOOP_FREQUENCY), drive, dtype=complex)
    injected_current = np.full(len(LOOP_FREQUENCY), current_drive, dtype=complex)
    run = {}
    for case in LOOP_CASES:
        loop_gain = return_ratio(LOOP_FREQUENCY, poles[case], gains.get(case, DC_GAIN))
        voltage_ratio, current_ratio = return_ratios(loop_gain, impedance_ratio(LOOP_FREQUENCY))
        run[f"loop_{case}.raw"] = ("AC Analysis", {
            "frequency": LOOP_FREQUENCY,
            "v(vb_ea_v)": -sign * injected * voltage_ratio,
            "v(vb_core_v)": injected,
            "i(vsense_ea)": -sign * injected_current * current_ratio,
            "i(vsense_core)": injected_current,
        })
    return run


def expected_loop(worst=None):
    margins = {case: analytic_margin(pole) for case, pole in second_poles(100e3, worst).items()}
    expected = {f"pm_{case}_deg": margin for case, margin in margins.items()}
    for mode in ("fast", "lp"):
        expected[f"pm_{mode}_deg"] = min(margin for case, margin in margins.items() if case.startswith(mode + "_"))
        expected[f"dc_gain_{mode}_db"] = DC_GAIN_DB
    return expected


# 1000 at 10 Hz, a tenth of the first pole, and far below the second
DC_GAIN_DB = 60 - 10 * math.log10(1.01)


def gain_at_10hz_db(dc_gain, second_pole):
    return 20 * math.log10(abs(return_ratio(10.0, second_pole, dc_gain)))


def test_loop_cases_are_fifty_two():
    assert len(LOOP_CASES) == len(set(LOOP_CASES)) == 52


LOOP_WORST = [
    {"fast_res_0p1ma_0pf": 30e3, "lp_sink_2ma_100pf": 60e3},
    {"fast_dc_5ma_100pf": 60e3, "lp_res_0p1ma_0pf": 30e3},
    {"fast_sink_20ma_0pf": 30e3, "lp_dc_0p5ma_100pf": 40e3},
]


@pytest.mark.parametrize("worst", LOOP_WORST, ids=["first_last", "last_first", "middle"])
@pytest.mark.parametrize("drive", [1.0, 0.5 * np.exp(0.3j)], ids=["unit", "complex"])
def test_loop_figures(tmp_path, monkeypatch, capsys, worst, drive):
    write_run(tmp_path, loop_run(worst, drive))
    found = run_post("loop", tmp_path, monkeypatch, capsys)
    expected = expected_loop(worst)
    assert found == pytest.approx(expected, abs=0.1)

    # The chosen cases really are the worst, by a clear step
    for mode in ("fast", "lp"):
        case = next(case for case in worst if case.startswith(mode + "_"))
        assert expected[f"pm_{mode}_deg"] == analytic_margin(worst[case])
        others = [expected[f"pm_{other}_deg"] for other in LOOP_CASES if other.startswith(mode + "_") and other != case]
        assert min(others) > expected[f"pm_{mode}_deg"] + 5


@pytest.mark.parametrize("case", LOOP_CASES)
def test_loop_worst_in_any_file(tmp_path, monkeypatch, capsys, case):
    mode = case.split("_")[0]
    write_run(tmp_path, loop_run({case: 30e3}))
    found = run_post("loop", tmp_path, monkeypatch, capsys)
    assert found[f"pm_{mode}_deg"] == pytest.approx(analytic_margin(30e3), abs=0.1)
    assert found[f"pm_{mode}_deg"] == pytest.approx(30.66, abs=0.1)


def test_loop_needs_both_injections():
    # Either return ratio alone misses the loop gain's margin here by more than 5 degrees
    freq = LOOP_FREQUENCY
    loop_gain = return_ratio(freq, 100e3)
    voltage_ratio, current_ratio = return_ratios(loop_gain, impedance_ratio(freq))
    true_margin = ac.phase_margin(freq, loop_gain).margin_deg
    assert true_margin == pytest.approx(analytic_margin(100e3), abs=0.1)
    for single in (voltage_ratio, current_ratio):
        assert abs(ac.phase_margin(freq, single).margin_deg - true_margin) > 5
    combined = ac.double_injection(voltage_ratio, current_ratio)
    assert np.allclose(combined, loop_gain, rtol=1e-9)


def test_loop_sign(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, loop_run(sign=-1))
    found = run_post("loop", tmp_path, monkeypatch, capsys)
    expected = expected_loop()
    for name in ("pm_fast_deg", "pm_lp_deg", "pm_fast_res_5ma_0pf_deg"):
        assert abs(found[name] - expected[name]) > 90, name


LOOP_LOW_GAIN = [
    {"fast_res_0p1ma_0pf": 300, "lp_sink_2ma_100pf": 150},
    {"fast_dc_20ma_100pf": 300, "lp_res_0p1ma_0pf": 150},
]


@pytest.mark.parametrize("gains", LOOP_LOW_GAIN, ids=["first_last", "last_first"])
def test_loop_dc_gain(tmp_path, monkeypatch, capsys, gains):
    # A second, higher case in each range must not be picked
    gains = {**gains, "fast_res_5ma_0pf": 600, "lp_sink_0p1ma_100pf": 600}
    write_run(tmp_path, loop_run(gains=gains))
    found = run_post("loop", tmp_path, monkeypatch, capsys)

    poles = second_poles(100e3, None)
    for mode in ("fast", "lp"):
        case = min((case for case in gains if case.startswith(mode + "_")), key=gains.get)
        assert found[f"dc_gain_{mode}_db"] == pytest.approx(gain_at_10hz_db(gains[case], poles[case]), abs=0.01)

    assert found["dc_gain_fast_db"] == pytest.approx(20 * math.log10(300), abs=0.05)
    assert found["dc_gain_lp_db"] == pytest.approx(20 * math.log10(150), abs=0.05)


def test_loop_dc_gain_ignores_drive(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, loop_run(drive=0.5 * np.exp(0.3j), gains={"lp_res_2ma_0pf": 250},
                                 current_drive=2e-6 * np.exp(-1.1j)))
    found = run_post("loop", tmp_path, monkeypatch, capsys)
    assert found["dc_gain_fast_db"] == pytest.approx(DC_GAIN_DB, abs=0.01)
    assert found["dc_gain_lp_db"] == pytest.approx(20 * math.log10(250), abs=0.05)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_loop_sweep_above_10hz_fails(tmp_path, monkeypatch, capsys, mode):
    run = loop_run()
    case = next(case for case in LOOP_CASES if case.startswith(mode + "_") and "sink" in case)
    _, columns = run[f"loop_{case}.raw"]
    columns["frequency"] = 2 * LOOP_FREQUENCY
    write_run(tmp_path, run)
    printed = run_failing("loop", tmp_path, monkeypatch, capsys)
    assert f"dc_gain_{mode}_db" not in printed


def test_loop_without_crossover_fails(tmp_path, monkeypatch, capsys):
    run = loop_run()
    _, columns = run["loop_lp_res_2ma_0pf.raw"]
    columns["v(vb_ea_v)"] = columns["v(vb_ea_v)"] / 1e4
    columns["i(vsense_ea)"] = columns["i(vsense_ea)"] / 1e4
    write_run(tmp_path, run)
    assert "pm_lp_deg" not in run_failing("loop", tmp_path, monkeypatch, capsys)


# startup

STARTUP_END = 320e-6
BAND = 0.03 * NOMINAL

# level before EN, peak, time of the peak and time back at 1.2 V, both times from EN rising
# (the ramp case starts from 0 V, since VIN itself starts at EN_RISE)
STARTUP_SHAPES = {
    "res": (0.02, 1.25, 40e-6, 80e-6),
    "sink": (0.05, 1.22, 70e-6, 100e-6),
    "lp": (0.01, 1.21, 50e-6, 90e-6),
    "ramp": (0.0, 1.23, 30e-6, 60e-6),
}

# the enhancer reference's drop across its resistor: operating point and end of the run
REFERENCE_DROPS = {"fast": (0.100, 0.096), "lp": (0.100, 0.103)}

STARTUP_CASES = tuple(STARTUP_SHAPES)

# ramp shapes worse and better than both EN cases in peak and in settling time
RAMP_WORST = (0.0, 1.27, 90e-6, 150e-6)
RAMP_BEST = (0.0, 1.21, 20e-6, 40e-6)


def startup_vout(time, disabled, peak, peak_time, back_time, final=NOMINAL):
    rise = post.EN_RISE
    return np.interp(time, [0, rise, rise + peak_time, rise + back_time, STARTUP_END],
                     [disabled, disabled, peak, final, final])


def startup_settle_us(disabled, peak, peak_time, back_time):
    # Last entry into the band: on the way down from an overshoot, or else on the way up
    if peak > NOMINAL + BAND:
        return 1e6 * (peak_time + (back_time - peak_time) * (peak - NOMINAL - BAND) / (peak - NOMINAL))
    return 1e6 * peak_time * (NOMINAL - BAND - disabled) / (peak - disabled)


def startup_run(shapes=STARTUP_SHAPES, finals=None, drops=REFERENCE_DROPS):
    finals = finals or {}
    marks = [post.EN_RISE + shift for shape in shapes.values() for shift in (0, shape[2], shape[3])]
    time = np.unique(np.concatenate((np.linspace(0, STARTUP_END, 3201), marks)))
    columns = {"time": time}
    for case, shape in shapes.items():
        columns[f"v(vout_{case})"] = startup_vout(time, *shape, final=finals.get(case, NOMINAL))
    columns["v(en)"] = np.interp(time, [0, post.EN_RISE, post.EN_RISE + 10e-9, STARTUP_END], [0, 0, 1.8, 1.8])
    point = {}
    for mode, (expected, settled) in drops.items():
        columns[f"ref_drop_{mode}"] = np.interp(time, [0, post.EN_RISE, post.EN_RISE + 30e-6, STARTUP_END],
                                                [0, 0, settled, settled])
        point[f"ref_drop_{mode}"] = np.array([expected])
    return {"startup.raw": ("Transient Analysis", columns), "startup_op.raw": ("Operating Point", point)}


def expected_reference(drops=REFERENCE_DROPS):
    found = {f"enh_ref_{mode}_pct": 100 * (settled / expected - 1) for mode, (expected, settled) in drops.items()}
    found["enh_ref_dev_pct"] = max(abs(value) for value in found.values())
    return found


def expected_startup(shapes):
    expected = {}
    for case, shape in shapes.items():
        if case != "ramp":
            expected[f"vout_disabled_{case}_v"] = shape[0]
        expected[f"t_settle_{case}_us"] = startup_settle_us(*shape)
        expected[f"vout_peak_{case}_v"] = shape[1]
    expected["vout_disabled_v"] = max(shapes["res"][0], shapes["sink"][0], shapes["lp"][0])
    expected["t_settle_us"] = max(startup_settle_us(*shape) for shape in shapes.values())
    expected["vout_peak_v"] = max(shape[1] for shape in shapes.values())
    expected.update(expected_reference())
    return expected


def test_startup_settle_reference():
    assert startup_settle_us(*STARTUP_SHAPES["res"]) == pytest.approx(51.2)
    assert startup_settle_us(*STARTUP_SHAPES["sink"]) == pytest.approx(70 * 1.114 / 1.17)
    assert startup_settle_us(*STARTUP_SHAPES["ramp"]) == pytest.approx(30 * 1.164 / 1.23)
    assert startup_settle_us(*RAMP_WORST) == pytest.approx(90 + 60 * 0.034 / 0.07)


@pytest.mark.parametrize("swap", [False, True], ids=["as_given", "loads_swapped"])
def test_startup_figures(tmp_path, monkeypatch, capsys, swap):
    shapes = dict(STARTUP_SHAPES)
    if swap:
        shapes.update(res=STARTUP_SHAPES["sink"], sink=STARTUP_SHAPES["res"])
    write_run(tmp_path, startup_run(shapes))
    found = run_post("startup", tmp_path, monkeypatch, capsys)
    assert found == pytest.approx(expected_startup(shapes), rel=1e-4)
    assert (found["vout_disabled_v"], found["t_settle_us"], found["vout_peak_v"]) == pytest.approx(
        (0.05, 70 * 1.114 / 1.17, 1.25), rel=1e-4)


@pytest.mark.parametrize("drops, worst", [({"fast": (0.100, 0.096), "lp": (0.100, 0.103)}, -4.0),
                                          ({"fast": (0.100, 0.103), "lp": (0.080, 0.072)}, -10.0),
                                          ({"fast": (0.100, 0.050), "lp": (0.100, 0.100)}, -50.0)],
                         ids=["fast_worst", "lp_worst", "half_current"])
def test_startup_reference_against_operating_point(tmp_path, monkeypatch, capsys, drops, worst):
    write_run(tmp_path, startup_run(drops=drops))
    found = run_post("startup", tmp_path, monkeypatch, capsys)
    assert {name: found[name] for name in expected_reference(drops)} == pytest.approx(expected_reference(drops))
    assert found["enh_ref_dev_pct"] == pytest.approx(abs(worst))


def test_startup_reference_off_at_operating_point_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, startup_run(drops={"fast": (0.0, 0.1), "lp": (0.1, 0.1)}))
    printed = run_failing("startup", tmp_path, monkeypatch, capsys)
    assert "enh_ref_fast_pct" not in printed and "enh_ref_dev_pct" not in printed
    assert printed["enh_ref_lp_pct"] == pytest.approx(0.0)
    assert printed["vout_peak_v"] == pytest.approx(1.25)


def test_startup_without_operating_point_fails(tmp_path, monkeypatch, capsys):
    run = startup_run()
    del run["startup_op.raw"]
    write_run(tmp_path, run)
    printed = run_failing("startup", tmp_path, monkeypatch, capsys)
    assert not {"enh_ref_fast_pct", "enh_ref_lp_pct", "enh_ref_dev_pct"} & set(printed)
    assert printed["t_settle_us"] == pytest.approx(expected_startup(STARTUP_SHAPES)["t_settle_us"])


@pytest.mark.parametrize("ramp, worst", [(RAMP_WORST, (90 + 60 * 0.034 / 0.07, 1.27)),
                                         (RAMP_BEST, (70 * 1.114 / 1.17, 1.25))],
                         ids=["ramp_worst", "ramp_best"])
def test_startup_worst_over_the_ramp_case(tmp_path, monkeypatch, capsys, ramp, worst):
    shapes = dict(STARTUP_SHAPES, ramp=ramp)
    write_run(tmp_path, startup_run(shapes))
    found = run_post("startup", tmp_path, monkeypatch, capsys)
    assert found == pytest.approx(expected_startup(shapes), rel=1e-4)
    assert (found["t_settle_us"], found["vout_peak_v"]) == pytest.approx(worst, rel=1e-4)
    assert found["vout_disabled_v"] == pytest.approx(0.05)
    assert "vout_disabled_ramp_v" not in found


def test_startup_undershoot_then_settle(tmp_path, monkeypatch, capsys):
    # Settled after a dip below the band, not at the first entry
    run = startup_run()
    _, columns = run["startup.raw"]
    time = columns["time"]
    dip = 0.1 * np.clip(1 - np.abs(time - 150e-6) / 5e-6, 0, None)
    columns["v(vout_res)"] = columns["v(vout_res)"] - dip
    write_run(tmp_path, run)
    found = run_post("startup", tmp_path, monkeypatch, capsys)
    last_entry = 150e-6 + 5e-6 * (1 - BAND / 0.1)
    assert found["t_settle_res_us"] == pytest.approx(1e6 * (last_entry - post.EN_RISE), rel=1e-4)
    assert found["t_settle_us"] == pytest.approx(found["t_settle_res_us"])


@pytest.mark.parametrize("case", ["res", "sink", "ramp"])
def test_startup_unsettled_case_fails_but_prints_the_rest(tmp_path, monkeypatch, capsys, case):
    # The output ends 3.1 % high in one case, as at ff_hot
    write_run(tmp_path, startup_run(finals={case: 1.2372}))
    printed = run_failing("startup", tmp_path, monkeypatch, capsys)
    assert f"t_settle_{case}_us" not in printed
    assert "t_settle_us" not in printed
    assert printed[f"vout_peak_{case}_v"] == pytest.approx(max(STARTUP_SHAPES[case][1], 1.2372))
    others = [other for other in STARTUP_CASES if other != case]
    assert {f"t_settle_{other}_us" for other in others} | {"vout_peak_v", "vout_disabled_v"} <= set(printed)


def test_startup_without_the_ramp_case_fails(tmp_path, monkeypatch, capsys):
    shapes = {case: shape for case, shape in STARTUP_SHAPES.items() if case != "ramp"}
    write_run(tmp_path, startup_run(shapes))
    printed = run_failing("startup", tmp_path, monkeypatch, capsys)
    assert not {"t_settle_ramp_us", "vout_peak_ramp_v", "t_settle_us", "vout_peak_v"} & set(printed)
    assert printed["vout_disabled_v"] == pytest.approx(0.05)
    assert printed["t_settle_res_us"] == pytest.approx(51.2, rel=1e-4)


def test_startup_ramp_with_nan_fails(tmp_path, monkeypatch, capsys):
    run = startup_run()
    _, columns = run["startup.raw"]
    columns["v(vout_ramp)"][len(columns["time"]) // 2] = np.nan
    write_run(tmp_path, run)
    printed = run_failing("startup", tmp_path, monkeypatch, capsys)
    assert not {"t_settle_ramp_us", "vout_peak_ramp_v", "t_settle_us", "vout_peak_v"} & set(printed)


def test_startup_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, startup_run())
    path = tmp_path / "startup.raw"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 1000])
    assert run_failing("startup", tmp_path, monkeypatch, capsys) == {}


def test_startup_run_ending_before_en_fails(tmp_path, monkeypatch, capsys):
    run = startup_run()
    _, columns = run["startup.raw"]
    keep = columns["time"] < post.EN_RISE - 1e-6
    for name in columns:
        columns[name] = columns[name][keep]
    write_run(tmp_path, run)
    assert run_failing("startup", tmp_path, monkeypatch, capsys) == {}


# pass_op

PASS_FREQUENCY = 100e3 * 10 ** (np.arange(21) / 10)

# gm, gds, Cgd, drain-to-bulk capacitance, gate voltage and current
PASS_DEVICES = {
    "fast": (0.160, 0.0145, 0.115e-12, 2.0e-12, 1.277, 20e-3),
    "lp": (0.0217, 0.0018, 0.028e-12, 1.9e-12, 1.375, 2e-3),
}


def pass_run(devices=PASS_DEVICES, gate_drive=0.9 * np.exp(-0.05j), frequency=PASS_FREQUENCY):
    omega = 2 * np.pi * frequency
    point = {"v(vin)": np.array([1.8])}
    gate, drain = {"frequency": frequency}, {"frequency": frequency}
    for mode, (gm, gds, cgd, cdb, vg, current) in devices.items():
        point[f"v(gate_{mode})"] = np.array([vg])
        point[f"i(vdrain_{mode})"] = np.array([current])

        # The drain source takes the pass current, so a rising gate or drain lowers it.
        vgate = np.full(len(frequency), gate_drive, dtype=complex)
        gate[f"v(gate_{mode})"] = vgate
        gate[f"i(vdrain_{mode})"] = -(gm - 1j * omega * cgd) * vgate
        drain[f"v(drain_{mode})"] = np.ones(len(frequency), dtype=complex)
        drain[f"i(vdrain_{mode})"] = -(gds + 1j * omega * (cgd + cdb))
        drain[f"i(vgate_{mode})"] = 1j * omega * cgd
    return {
        "pass_op.raw": ("Operating Point", point),
        "pass_gate_drive.raw": ("AC Analysis", gate),
        "pass_drain_drive.raw": ("AC Analysis", drain),
    }


def test_pass_op_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, pass_run())
    found = run_post("pass_op", tmp_path, monkeypatch, capsys)
    assert found == pytest.approx({
        "pass_gm_fast_ms": 160, "pass_gds_fast_ms": 14.5, "pass_gm_over_gds_fast": 160 / 14.5,
        "pass_cgd_fast_pf": 0.115, "pass_vg_fast_v": 1.277,
        "pass_gm_lp_ms": 21.7, "pass_gds_lp_ms": 1.8, "pass_gm_over_gds_lp": 21.7 / 1.8,
        "pass_cgd_lp_pf": 0.028, "pass_vg_lp_v": 1.375,
    }, rel=1e-4)


@pytest.mark.parametrize("mode", ["fast", "lp"])
@pytest.mark.parametrize("vector, file", [
    ("i(vdrain_{})", "pass_gate_drive.raw"),
    ("i(vdrain_{})", "pass_drain_drive.raw"),
    ("i(vgate_{})", "pass_drain_drive.raw"),
], ids=["gm", "gds", "cgd"])
def test_pass_op_wrong_sign_fails(tmp_path, monkeypatch, capsys, mode, vector, file):
    run = pass_run()
    columns = run[file][1]
    columns[vector.format(mode)] = -columns[vector.format(mode)]
    write_run(tmp_path, run)
    printed = run_failing("pass_op", tmp_path, monkeypatch, capsys)
    assert not {name for name in printed if name.endswith(mode) or f"_{mode}_" in name}


@pytest.mark.parametrize("mode", ["fast", "lp"])
@pytest.mark.parametrize("scale", [0.95, 1.05, 0.0])
def test_pass_op_wrong_current_fails(tmp_path, monkeypatch, capsys, mode, scale):
    # A failed measure in the deck leaves the gate where it was, so the current is off.
    run = pass_run()
    run["pass_op.raw"][1][f"i(vdrain_{mode})"] *= scale
    write_run(tmp_path, run)
    printed = run_failing("pass_op", tmp_path, monkeypatch, capsys)
    assert f"pass_gm_{mode}_ms" not in printed


def test_pass_op_sweep_below_1mhz_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, pass_run(frequency=PASS_FREQUENCY / 20))
    assert run_failing("pass_op", tmp_path, monkeypatch, capsys) == {}


def test_pass_op_without_gate_drive_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, pass_run(gate_drive=0))
    assert run_failing("pass_op", tmp_path, monkeypatch, capsys) == {}


# iq

IQ_END = 410e-6

# settled current from VIN, and for the full-load cases the load's own current, in amperes
IQ_LEVELS = {"fast": 74e-6, "lp": 24e-6, "full_fast": 20.08e-3, "full_lp": 2.03e-3}
IQ_LOADS = {"full_fast": 20.0e-3, "full_lp": 2.0e-3}


def iq_run(levels=IQ_LEVELS, drift=None):
    time = np.linspace(0, IQ_END, 4101)
    columns = {"time": time}
    for case, level in levels.items():
        # ngspice reads a supply's current as negative; each settles by 100 us
        trace = level * (1 + 0.5 * np.exp(-time / 20e-6))
        if drift == case:
            trace = trace * (1 + 0.2 * time / IQ_END)
        columns[f"i(vin_{case})"] = -trace
    for case, load in IQ_LOADS.items():
        columns[f"i(vload_{case})"] = np.full_like(time, load)
    columns["v(vout_fast)"] = np.full_like(time, 1.207)
    columns["v(vout_lp)"] = np.full_like(time, 1.197)
    return {"iq.raw": ("Transient Analysis", columns)}


def test_iq_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, iq_run())
    found = run_post("iq", tmp_path, monkeypatch, capsys)
    assert found == pytest.approx({"iq_fast_ua": 74.0, "iq_lp_ua": 24.0, "vout_fast_no_load_v": 1.207,
                                   "vout_lp_no_load_v": 1.197, "iq_full_fast_ua": 80.0, "iq_full_lp_ua": 30.0},
                                  abs=1e-3)


@pytest.mark.parametrize("case", ["lp", "full_fast"])
def test_iq_unsettled_fails(tmp_path, monkeypatch, capsys, case):
    write_run(tmp_path, iq_run(drift=case))
    printed = run_failing("iq", tmp_path, monkeypatch, capsys)
    assert f"iq_{case}_ua" not in printed


# Every bench: good run and broken runs

GOOD_RUNS = {
    "function": function_run,
    "accuracy": accuracy_run,
    "psr": psr_run,
    "loop": loop_run,
    "startup": startup_run,
    "pass_op": pass_run,
    "iq": iq_run,
}

FIGURES = {
    "function": {"vout_err_pct", "range_fall_peak_mv", "range_rise_peak_mv", "range_fall_again_peak_mv",
                 "load_after_wait_drop_mv"},
    "accuracy": {"vout_dev_max_pct", "vout_dev_min_pct", "vgate_full_load_v"},
    "psr": {f"psr_{mode}{part}_db" for mode in ("fast", "lp")
            for part in ("", "_off", "_res", "_res_off", "_sink", "_sink_off", "_100khz", "_0p7mhz", "_1p4mhz",
                         "_2mhz", "_5mhz", "_peak")}
           | {"psr_fast_1ma_db", "psr_fast_5ma_db", "psr_fast_10ma_db", "psr_lp_0p2ma_db", "psr_lp_1ma_db",
              "psr_fast_load_worst_db"},
    "loop": ({f"pm_{case}_deg" for case in LOOP_CASES}
             | {"pm_fast_deg", "pm_lp_deg", "dc_gain_fast_db", "dc_gain_lp_db"}),
    "startup": ({f"{stem}{case}_{unit}" for stem, unit in (("vout_disabled", "v"), ("t_settle", "us"), ("vout_peak", "v"))
                 for case in ("", "_res", "_sink", "_lp")} | {"t_settle_ramp_us", "vout_peak_ramp_v"}
                | {"enh_ref_fast_pct", "enh_ref_lp_pct", "enh_ref_dev_pct"}),
    "pass_op": {name.format(mode) for mode in ("fast", "lp") for name in
                ("pass_gm_{}_ms", "pass_gds_{}_ms", "pass_gm_over_gds_{}", "pass_cgd_{}_pf", "pass_vg_{}_v")},
    "iq": {"iq_fast_ua", "iq_lp_ua", "vout_fast_no_load_v", "vout_lp_no_load_v", "iq_full_fast_ua", "iq_full_lp_ua"},
}

NEEDED_VECTOR = {
    "function": "v(vout)",
    "accuracy": "v(gload)",
    "psr": "v(vout_on)",
    "loop": "i(vsense_core)",
    "startup": "v(vout_sink)",
    "pass_op": "i(vdrain_fast)",
    "iq": "i(vin_fast)",
}

# Damaged file and the figures that depend on it
DAMAGED = [
    ("function", "function.raw", FIGURES["function"]),
    ("accuracy", "accuracy_fast.raw", FIGURES["accuracy"]),
    ("accuracy", "accuracy_lp.raw", {"vout_dev_max_pct", "vout_dev_min_pct"}),
    ("psr", "psr_fast_res.raw", {"psr_fast_res_db", "psr_fast_res_off_db", "psr_fast_db", "psr_fast_off_db",
                                 "psr_fast_100khz_db", "psr_fast_0p7mhz_db", "psr_fast_1p4mhz_db",
                                 "psr_fast_2mhz_db", "psr_fast_5mhz_db", "psr_fast_peak_db"}),
    ("psr", "psr_lp_sink.raw", {"psr_lp_sink_db", "psr_lp_sink_off_db", "psr_lp_db", "psr_lp_off_db",
                                "psr_lp_100khz_db", "psr_lp_0p7mhz_db", "psr_lp_1p4mhz_db",
                                "psr_lp_2mhz_db", "psr_lp_5mhz_db", "psr_lp_peak_db"}),
    ("psr", "psr_load_fast_10ma.raw", {"psr_fast_10ma_db", "psr_fast_load_worst_db"}),
    ("loop", "loop_fast_res_0p1ma_0pf.raw", {"pm_fast_res_0p1ma_0pf_deg", "pm_fast_deg", "dc_gain_fast_db"}),
    ("loop", "loop_lp_sink_2ma_100pf.raw", {"pm_lp_sink_2ma_100pf_deg", "pm_lp_deg", "dc_gain_lp_db"}),
    ("startup", "startup.raw", {"vout_disabled_sink_v", "t_settle_sink_us", "vout_peak_sink_v",
                                "vout_disabled_v", "t_settle_us", "vout_peak_v"}),
    ("iq", "iq.raw", FIGURES["iq"]),
    ("pass_op", "pass_op.raw", FIGURES["pass_op"]),
    ("pass_op", "pass_gate_drive.raw", FIGURES["pass_op"]),
    ("pass_op", "pass_drain_drive.raw", FIGURES["pass_op"]),
]


@pytest.mark.parametrize("bench", GOOD_RUNS)
def test_good_run_prints_every_figure(tmp_path, monkeypatch, capsys, bench):
    write_run(tmp_path, GOOD_RUNS[bench]())
    assert set(run_post(bench, tmp_path, monkeypatch, capsys)) == FIGURES[bench]


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_vector"])
@pytest.mark.parametrize("bench, name, dependent", DAMAGED, ids=[f"{bench}-{name}" for bench, name, _ in DAMAGED])
def test_damaged_run_fails(tmp_path, monkeypatch, capsys, bench, name, dependent, damage):
    run = GOOD_RUNS[bench]()
    assert name in run
    if damage == "missing":
        del run[name]
    elif damage == "no_vector":
        del run[name][1][NEEDED_VECTOR[bench]]
    write_run(tmp_path, run)

    if damage == "truncated":
        path = tmp_path / name
        data = path.read_bytes()
        path.write_bytes(data[:len(data) * 2 // 3])

    printed = run_failing(bench, tmp_path, monkeypatch, capsys)
    assert not set(printed) & dependent


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as caught:
        post.main(["psr"])
    assert caught.value.code not in (None, 0)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [[], ["no_such_bench"], ["psr", "loop"]])
def test_bad_arguments_fail(argv, capsys):
    with pytest.raises(SystemExit) as caught:
        post.main(argv)
    assert caught.value.code not in (None, 0)
    assert capsys.readouterr().out == ""
