"""Post scripts of the Boaquell testbenches: read a run's raw files and print 'name = number'."""

import os
import sys
from pathlib import Path

import numpy as np

from . import ac, raw, tran

NOMINAL = 1.2


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def _print(name, value):
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")


def _transient(name):
    plot = raw.plot(_folder() / name, "transient")
    return plot.get("time"), plot


# function

# Windows in which VOUT must have settled: each ends where the next change begins.
FUNCTION_SETTLED = [
    (110e-6, 120e-6),  # fast, 1 mA
    (190e-6, 200e-6),  # fast, 20 mA
    (250e-6, 260e-6),  # fast, 2 mA
    (330e-6, 340e-6),  # low power, 2 mA
    (430e-6, 440e-6),  # fast, 20 mA after the wait
    (470e-6, 480e-6),  # fast, 2 mA
    (550e-6, 560e-6),  # low power, 2 mA
]


def function():
    time, plot = _transient("function.raw")
    vout = plot.get("v(vout)")

    errors = []
    for start, stop in FUNCTION_SETTLED:
        high, _ = tran.extreme(time, vout, start, stop, "max")
        low, _ = tran.extreme(time, vout, start, stop, "min")
        errors.append(max(abs(high - NOMINAL), abs(low - NOMINAL)))
    _print("vout_err_pct", 100 * max(errors) / NOMINAL)

    # range changes at 2 mA
    for name, edge, stop in (("range_fall_peak_mv", 260e-6, 330e-6), ("range_rise_peak_mv", 340e-6, 380e-6),
                             ("range_fall_again_peak_mv", 480e-6, 550e-6)):
        before = tran.average(time, vout, edge - 5e-6, edge)
        high, _ = tran.extreme(time, vout, edge, stop, "max")
        low, _ = tran.extreme(time, vout, edge, stop, "min")
        _print(name, 1e3 * max(high - before, before - low))

    # 20 mA applied 40 us after RANGE rises
    low, _ = tran.extreme(time, vout, 380e-6, 430e-6, "min")
    _print("load_after_wait_drop_mv", 1e3 * (NOMINAL - low))


# accuracy

# the ramp's 1 s at a step of at most 5 ms
ACCURACY_MIN_POINTS = 200


def accuracy():
    deviations, gate_full_load = [], None
    for name, full_load in (("accuracy_fast.raw", 20e-3), ("accuracy_lp.raw", 2e-3)):
        # The load is ramped slowly in a transient run, so each time point is a DC operating point.
        plot = raw.plot(_folder() / name, "transient")
        vout, conductance = plot.get("v(vout)"), plot.get("v(gload)")
        if len(vout) < ACCURACY_MIN_POINTS:
            raise ValueError(f"{name}: {len(vout)} points, fewer than the {ACCURACY_MIN_POINTS} that the load ramp should give")
        # The load is a conductance sized for its current at 1.2 V.
        reach = NOMINAL * conductance
        if reach.min() > 1.0001 * 0.1e-3 or reach.max() < 0.9999 * full_load:
            raise SystemExit(f"{name}: the load ramp covers {1e3 * reach.min():.3g} to {1e3 * reach.max():.3g} mA at 1.2 V, not 0.1 mA to full load")
        deviations.append(100 * (vout / NOMINAL - 1))
        if name == "accuracy_fast.raw":
            gate_full_load = plot.get("v(xdut.vg1)")[np.argmax(conductance)]
    deviations = np.concatenate(deviations)
    _print("vout_dev_max_pct", deviations.max())
    _print("vout_dev_min_pct", deviations.min())
    _print("vgate_full_load_v", gate_full_load)


# psr

def _ac(name):
    plot = raw.plot(_folder() / name, "ac analysis")
    return plot.get("frequency"), plot


# figures beside the specification's 1 MHz: the buck's range and the datasheet's points
PSR_OTHER_FREQUENCIES = {"100khz": 100e3, "0p7mhz": 0.7e6, "1p4mhz": 1.4e6, "2mhz": 2e6, "5mhz": 5e6}

# the highest PSR is taken over this band
PSR_BAND = (10e3, 100e6)


# resistor loads at 1 MHz beside the full load, and the loads whose worst the fast range's row takes
PSR_LOADS = {"fast": ("1ma", "5ma", "10ma"), "lp": ("0p2ma", "1ma")}
PSR_LOAD_WORST = ("5ma", "10ma")


def psr():
    full_load = {}
    for mode in ("fast", "lp"):
        worst = {}
        others = {}
        peak = -np.inf
        for load in ("res", "sink"):
            freq, plot = _ac(f"psr_{mode}_{load}.raw")
            if freq.min() > PSR_BAND[0] * 1.0001 or freq.max() < PSR_BAND[1] * 0.9999:
                raise ValueError(f"psr_{mode}_{load}.raw sweeps {freq.min():.3g} to {freq.max():.3g} Hz, "
                                 f"not {PSR_BAND[0]:.3g} to {PSR_BAND[1]:.3g} Hz")
            for enhancer, vector in (("on", "v(vout_on)"), ("off", "v(vout_off)")):
                value = ac.at_frequency(freq, ac.db(plot.get(vector)), 1e6)
                suffix = "" if enhancer == "on" else "_off"
                _print(f"psr_{mode}_{load}{suffix}_db", value)
                worst[enhancer] = max(worst.get(enhancer, -np.inf), value)
                if load == "res" and enhancer == "on":
                    full_load[mode] = value
            response = ac.db(plot.get("v(vout_on)"))
            for name, frequency in PSR_OTHER_FREQUENCIES.items():
                others[name] = max(others.get(name, -np.inf), ac.at_frequency(freq, response, frequency))
            band = (freq >= PSR_BAND[0] * 0.9999) & (freq <= PSR_BAND[1] * 1.0001)
            peak = max(peak, float(response[band].max()))
        _print(f"psr_{mode}_db", worst["on"])
        _print(f"psr_{mode}_off_db", worst["off"])
        for name, value in others.items():
            _print(f"psr_{mode}_{name}_db", value)
        _print(f"psr_{mode}_peak_db", peak)

    # over the load
    for mode, loads in PSR_LOADS.items():
        levels = {}
        for load in loads:
            freq, plot = _ac(f"psr_load_{mode}_{load}.raw")
            levels[load] = ac.at_frequency(freq, ac.db(plot.get("v(vout_on)")), 1e6)
            _print(f"psr_{mode}_{load}_db", levels[load])
        if mode == "fast":
            _print("psr_fast_load_worst_db", max([full_load["fast"]] + [levels[load] for load in PSR_LOAD_WORST]))


# loop

# loads: resistor, NMOS mirror sink and DC current source, the last also at the currents between
LOOP_CURRENTS = {"fast": ("0p1", "1", "5", "20"), "lp": ("0p1", "0p5", "2")}
LOOP_DC_CURRENTS = {"fast": ("0p1", "1", "5", "8", "10", "14", "20"), "lp": ("0p1", "0p5", "1", "1p5", "2")}
LOOP_CASES = [f"{mode}_{load}_{current}ma_{capacitor}pf"
              for mode in ("fast", "lp") for load in ("res", "sink", "dc")
              for current in (LOOP_DC_CURRENTS if load == "dc" else LOOP_CURRENTS)[mode]
              for capacitor in (0, 100)]


# The sweep starts at 10 Hz, which stands in for DC.
LOOP_DC_FREQUENCY = 10.0


def lowest_gain_db(sweeps, frequency=LOOP_DC_FREQUENCY):
    if not sweeps:
        raise ValueError("no sweeps given")
    gains = []
    for label, freq, gain in sweeps:
        try:
            gains.append(ac.at_frequency(freq, ac.db(gain), frequency))
        except ValueError as error:
            raise ValueError(f"sweep {label!r}: {error}") from None
    return min(gains)


def loop_gain(plot):
    """Loop gain at VB from one case of the loop bench. The return ratios are signed so that
    both are positive at low frequency: the voltage copy's EA side against its core side, and
    the current copy's current from the EA against the current into the core."""
    voltage_ratio = -plot.get("v(vb_ea_v)") / plot.get("v(vb_core_v)")
    current_ratio = -plot.get("i(vsense_ea)") / plot.get("i(vsense_core)")
    return ac.double_injection(voltage_ratio, current_ratio)


def loop():
    found = sorted(path.stem[len("loop_"):] for path in _folder().glob("loop_*.raw"))
    if found != sorted(LOOP_CASES):
        missing, extra = sorted(set(LOOP_CASES) - set(found)), sorted(set(found) - set(LOOP_CASES))
        raise SystemExit(f"loop: the run folder does not hold the {len(LOOP_CASES)} cases "
                         f"(missing {missing}, unexpected {extra})")
    sweeps = {"fast": [], "lp": []}
    for case in LOOP_CASES:
        mode = case.split("_")[0]
        plot = raw.plot(_folder() / f"loop_{case}.raw", "ac analysis")
        sweeps[mode].append((case, plot.get("frequency"), loop_gain(plot)))

    for case, freq, gain in sweeps["fast"] + sweeps["lp"]:
        _print(f"pm_{case}_deg", ac.phase_margin(freq, gain).margin_deg)
    for mode in ("fast", "lp"):
        _, margin = ac.worst_margin(sweeps[mode])
        _print(f"pm_{mode}_deg", margin.margin_deg)
        _print(f"dc_gain_{mode}_db", lowest_gain_db(sweeps[mode]))


# load_step

def load_step():
    time, plot = _transient("load_step.raw")
    worst = {}
    for load in ("res", "sink"):
        vout = plot.get(f"v(vout_{load})")
        before = tran.average(time, vout, 140e-6, 150e-6)
        low, _ = tran.extreme(time, vout, 150e-6, 200e-6, "min")
        settled = tran.average(time, vout, 190e-6, 200e-6)
        high, _ = tran.extreme(time, vout, 200e-6, 250e-6, "max")
        worst.setdefault("undershoot", []).append(1e3 * (before - low))
        worst.setdefault("overshoot", []).append(1e3 * (high - settled))
        _print(f"undershoot_{load}_mv", 1e3 * (before - low))
        _print(f"overshoot_{load}_mv", 1e3 * (high - settled))
    _print("undershoot_mv", max(worst["undershoot"]))
    _print("overshoot_mv", max(worst["overshoot"]))


# startup

# EN rises at this time, and the VIN ramp of the third case starts at it, so every case counts from here.
EN_RISE = 20e-6


def _disabled_level(time, vout):
    return tran.average(time, vout, EN_RISE - 5e-6, EN_RISE)


def _settle_us(time, vout):
    return 1e6 * (tran.settle_time(time, vout, NOMINAL, 0.03 * NOMINAL, EN_RISE) - EN_RISE)


def _peak(time, vout):
    return tran.extreme(time, vout, EN_RISE, time[-1], "max")[0]


# resistor load, current-sink load and the low-power range (all from EN with VIN up), and VIN
# ramped with EN tied to it
STARTUP_CASES = ("res", "sink", "lp", "ramp")

# name stem, unit, measurement and the cases it applies to, each worst as its highest value
STARTUP_FIGURES = [
    ("vout_disabled", "v", _disabled_level, ("res", "sink", "lp")),
    ("t_settle", "us", _settle_us, STARTUP_CASES),
    ("vout_peak", "v", _peak, STARTUP_CASES),
]


def startup():
    time, plot = _transient("startup.raw")

    # A figure that cannot be measured is reported at the end, so that every other one is still printed.
    failures = []
    values = {stem: [] for stem, _, _, _ in STARTUP_FIGURES}
    for case in STARTUP_CASES:
        for stem, unit, measure, cases in STARTUP_FIGURES:
            if case not in cases:
                continue
            name = f"{stem}_{case}_{unit}"
            try:
                value = float(measure(time, plot.get(f"v(vout_{case})")))
            except (raw.RawError, ValueError) as error:
                failures.append(f"{name}: {error}")
                continue
            if not np.isfinite(value):
                failures.append(f"{name} is not a finite number ({value})")
                continue
            _print(name, value)
            values[stem].append(value)

    for stem, unit, _, cases in STARTUP_FIGURES:
        if len(values[stem]) == len(cases):
            _print(f"{stem}_{unit}", max(values[stem]))
        else:
            failures.append(f"{stem}_{unit} is not printed, since it needs every one of {', '.join(cases)}")

    failures.extend(_reference_startup(time, plot))
    if failures:
        raise SystemExit("startup: " + "; ".join(failures))


# the enhancer's reference, averaged over the end of the run, against the operating point
REFERENCE_END = 10e-6


def _reference_startup(time, plot):
    failures = []
    deviations = []
    if time[-1] < EN_RISE + 2 * REFERENCE_END:
        return [f"the run ends at {1e6 * time[-1]:.3g} us, before the reference can settle after EN"]
    try:
        point = raw.plot(_folder() / "startup_op.raw", "operating point")
    except raw.RawError as error:
        return [f"the reference's operating point: {error}"]
    for mode in ("fast", "lp"):
        name = f"enh_ref_{mode}_pct"
        try:
            expected = float(point.get(f"ref_drop_{mode}")[0])
            settled = tran.average(time, plot.get(f"ref_drop_{mode}"), time[-1] - REFERENCE_END, time[-1])
        except (raw.RawError, ValueError) as error:
            failures.append(f"{name}: {error}")
            continue
        if not expected > 0:
            failures.append(f"{name}: the reference carries no current at the operating point ({expected:.3g} V)")
            continue
        deviation = 100 * (settled / expected - 1)
        _print(name, deviation)
        deviations.append(abs(deviation))
    if len(deviations) == 2:
        _print("enh_ref_dev_pct", max(deviations))
    else:
        failures.append("enh_ref_dev_pct is not printed, since it needs both ranges")
    return failures


# iq

def _settled_average(time, values, what):
    early = tran.average(time, values, 300e-6, 350e-6)
    late = tran.average(time, values, 350e-6, 400e-6)
    if abs(late - early) > 0.02 * abs(late):
        raise SystemExit(f"iq: {what} has not settled ({1e6 * early:.3g} uA, then {1e6 * late:.3g} uA)")
    return late


def iq():
    time, plot = _transient("iq.raw")
    for mode in ("fast", "lp"):
        # ngspice counts a source's current into its positive node
        current = -plot.get(f"i(vin_{mode})")
        _print(f"iq_{mode}_ua", 1e6 * _settled_average(time, current, f"the {mode} range at no load"))
        _print(f"vout_{mode}_no_load_v", tran.average(time, plot.get(f"v(vout_{mode})"), 350e-6, 400e-6))

    # current from VIN beyond the load at full load
    for mode in ("fast", "lp"):
        beyond = -plot.get(f"i(vin_full_{mode})") - plot.get(f"i(vload_full_{mode})")
        _print(f"iq_full_{mode}_ua", 1e6 * _settled_average(time, beyond, f"the {mode} range at full load"))


# pass_op

PASS_CURRENTS = {"fast": 20e-3, "lp": 2e-3}
PASS_FREQUENCY = 1e6


def _admittance(freq, plot, current, voltage):
    drive = plot.get(voltage)
    if not (np.abs(drive) > 0).all():
        raise ValueError(f"{voltage} is not driven at every frequency")
    return ac.response_at(freq, plot.get(current) / drive, PASS_FREQUENCY)


def pass_op():
    point = raw.plot(_folder() / "pass_op.raw", "operating point")
    gate_freq, gate_drive = _ac("pass_gate_drive.raw")
    drain_freq, drain_drive = _ac("pass_drain_drive.raw")
    for mode, current in PASS_CURRENTS.items():
        # The deck sets the gate from a measure, which keeps an old value when it fails.
        drawn = float(point.get(f"i(vdrain_{mode})")[0])
        if abs(drawn - current) > 0.01 * current:
            raise ValueError(f"the {mode} operating point carries {1e3 * drawn:.4g} mA, not {1e3 * current:.3g} mA")

        # The drain source takes the pass current, so a rising gate or drain lowers it.
        gm = -_admittance(gate_freq, gate_drive, f"i(vdrain_{mode})", f"v(gate_{mode})").real
        gds = -_admittance(drain_freq, drain_drive, f"i(vdrain_{mode})", f"v(drain_{mode})").real
        feedback = _admittance(drain_freq, drain_drive, f"i(vgate_{mode})", f"v(drain_{mode})")
        cgd = feedback.imag / (2 * np.pi * PASS_FREQUENCY)
        for name, value in (("gm", gm), ("gds", gds), ("cgd", cgd)):
            if not value > 0:
                raise ValueError(f"the {mode} {name} is {value:.4g}, not positive")

        _print(f"pass_gm_{mode}_ms", 1e3 * gm)
        _print(f"pass_gds_{mode}_ms", 1e3 * gds)
        _print(f"pass_gm_over_gds_{mode}", gm / gds)
        _print(f"pass_cgd_{mode}_pf", 1e12 * cgd)
        _print(f"pass_vg_{mode}_v", float(point.get(f"v(gate_{mode})")[0]))


def main(argv):
    benches = {"function": function, "accuracy": accuracy, "psr": psr, "loop": loop,
               "load_step": load_step, "startup": startup, "iq": iq, "pass_op": pass_op}
    if len(argv) != 1 or argv[0] not in benches:
        raise SystemExit(f"usage: python3 -m boaquell.post {{{','.join(benches)}}}")
    try:
        benches[argv[0]]()
    except (raw.RawError, ValueError) as error:
        raise SystemExit(f"{argv[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
