"""Model bench: block runs at signoff's corner give the Verilog-A model its parameters, and the
model's supply rejection at 1 MHz is compared with that of the transistors.

Every figure printed here comes from ngspice runs made by this command in its own run folder.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import ac, raw

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "boaquell.va"
DESIGN = ROOT / "design"
PSR_FREQUENCY = 1e6

# fit band for the EA's one-pole response, well below the R1-C1 zero
EA_FIT_HIGH = 20e3

RANGES = {"fast": {"range": "{vdd}", "current": 20e-3, "sink_reference": 200e-6},
          "lp": {"range": "0", "current": 2e-3, "sink_reference": 20e-6}}


class ModelError(Exception):
    pass


# fits

def one_pole_fit(freq, response, high=None):
    """Gain and pole of a one-pole response, by least squares on 1 / H = (1 + s / wp) / A0."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.ndim != 1:
        raise ModelError("frequency and response must be one-dimensional and of one length")
    if not np.isfinite(freq).all() or not np.isfinite(response).all():
        raise ModelError("the response holds a value that is not finite")
    band = freq <= high if high else np.ones(len(freq), dtype=bool)
    if band.sum() < 3:
        raise ModelError(f"only {band.sum()} points lie in the fit band")
    if (response[band] == 0).any():
        raise ModelError("the response is zero at a point of the fit band")

    inverse = 1 / response[band]
    s = 2j * np.pi * freq[band]
    basis = np.column_stack([np.ones_like(s), s])
    (a, b), *_ = np.linalg.lstsq(basis, inverse, rcond=None)
    if abs(a.imag) > 0.05 * abs(a) or abs(b.imag) > 0.05 * abs(b) or a.real <= 0 or b.real <= 0:
        raise ModelError(f"the response is not a one-pole low-pass (1/H = {a:.4g} + s {b:.4g})")
    gain = 1 / a.real
    pole = a.real / b.real / (2 * np.pi)

    worst = np.max(np.abs(basis @ [a.real, b.real] - inverse) / np.abs(inverse))
    if worst > 0.1:
        raise ModelError(f"a one-pole fit misses the response by {100 * worst:.0f} % in its band")
    return gain, pole


def high_pass_at(admittance, frequency):
    """Gain and corner of g s / (s + wc) that passes through one complex point."""
    admittance = complex(admittance)
    if not np.isfinite(admittance) or admittance == 0:
        raise ModelError(f"the enhancer's admittance {admittance} cannot be fitted")
    sign = 1.0 if admittance.real >= 0 else -1.0
    phase = np.angle(sign * admittance)
    if not 0 < phase < np.pi / 2:
        raise ModelError(f"the enhancer leads by {np.degrees(phase):.1f} deg, not between 0 and 90 deg")
    ratio = np.tan(np.pi / 2 - phase)
    corner = frequency / ratio
    gain = sign * abs(admittance) * np.sqrt(1 + ratio ** 2) / ratio
    return gain, corner


# netlists

def instance_line(path, name):
    """One device line of a design netlist, joined across continuation lines."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        if line.split() and line.split()[0].lower() == name.lower():
            return line
    raise ModelError(f"{path} has no device {name}")


def subcircuit(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    if not match:
        raise ModelError(f"{path} has no subcircuit {name}")
    return match.group(0)


def device_model(line):
    """The model name and the parameters of a kit device line, with its nodes dropped."""
    fields = line.split()
    for index, field in enumerate(fields):
        if field.startswith("sky130_fd_pr__"):
            return " ".join(fields[index:])
    raise ModelError(f"'{line}' is not a kit device")


def va_parameters(path=MODEL_SOURCE):
    return re.findall(r"parameter real (\w+)", Path(path).read_text())


# runs

def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"garbled value in '{line.strip()}'") from None
    return values


def run_ngspice(folder, name, deck, expect=()):
    """Runs one deck, and returns the values that it echoes as 'name = number'."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|out of bounds|failed|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {result.returncode}"
        raise ModelError(f"ngspice failed on {name}.sp: {detail}")
    values = parse_values(result.stdout)
    missing = [key for key in expect if key not in values]
    if missing:
        raise ModelError(f"{name}.sp printed no {', '.join(missing)}")
    return values


def header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def supplies(vin_ac=0):
    return f"""vin vin 0 dc {{vdd}} ac {vin_ac}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 {{vdd}}
ren en_s en 1k
iibias vin ibias 1u
ribias vin ibias 10meg
cibias vin ibias 0.5p
"""


def top_body(renames):
    """The top's instances and wire loads, with some pins renamed, each given as
    (instance, position, net it had, new net)."""
    text = subcircuit(DESIGN / "boaquell.spice", "boaquell")
    lines = []
    for line in text.splitlines()[1:-1]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        for instance, position, old, new in renames:
            if fields[0].lower() == instance:
                if fields[position] != old:
                    raise ModelError(f"pin {position} of {instance} is {fields[position]}, not {old}")
                fields[position] = new
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


# design constants

CONSTANTS = ("cc", "c1", "r1", "cout", "divider_r_top", "divider_r_bottom", "divider_c_top", "divider_c_bottom")


def constants(folder):
    lines = {name: device_model(instance_line(DESIGN / "ea.spice", name)) for name in ("xcc", "xc1", "xr1")}
    lines.update({name: device_model(instance_line(DESIGN / "divider.spice", name)) for name in ("xcff", "xcfb")})
    deck = f"""* design constants of the Boaquell model at this corner
{header()}
vcc cc_a 0 dc 0 ac 1
xcc cc_a 0 {lines['xcc']}
vc1 c1_a 0 dc 0 ac 1
xc1 c1_a 0 {lines['xc1']}
vcff cff_a 0 dc 0 ac 1
xcff cff_a 0 {lines['xcff']}
vcfb cfb_a 0 dc 0 ac 1
xcfb cfb_a 0 {lines['xcfb']}
vr1 r1_a 0 dc 0.1
xr1 r1_a 0 0 {lines['xr1']}
vout cout_a 0 dc 1.2 ac 1
xcout cout_a 0 boaquell_outcap
vdiv div_a 0 dc 1.2
xdiv div_a div_fb 0 boaquell_divider
.control
op
let r1 = -0.1 / i(vr1)
let divider_r_bottom = v(div_fb) / (-i(vdiv))
let divider_r_top = (1.2 - v(div_fb)) / (-i(vdiv))
echo "r1 = $&r1"
echo "divider_r_top = $&divider_r_top"
echo "divider_r_bottom = $&divider_r_bottom"
ac lin 1 {PSR_FREQUENCY:g} {PSR_FREQUENCY:g}
let w = 2 * pi * {PSR_FREQUENCY:g}
let cc = -imag(i(vcc)) / w
let c1 = -imag(i(vc1)) / w
let cout = -imag(i(vout)) / w
let divider_c_top = -imag(i(vcff)) / w
let divider_c_bottom = -imag(i(vcfb)) / w
echo "divider_c_top = $&divider_c_top"
echo "divider_c_bottom = $&divider_c_bottom"
echo "cc = $&cc"
echo "c1 = $&c1"
echo "cout = $&cout"
.endc
.end
"""
    return run_ngspice(folder, "constants", deck, CONSTANTS)


# EA, buffer, Cc path and enhancer, on the top with its loop opened

def open_loop(folder, mode):
    settings = RANGES[mode]
    current = settings["current"]
    body = top_body([("xea", 4, "FB", "FB_EA"), ("xcore", 5, "VIN", "VFF")])
    deck = f"""* Boaquell with its loop opened at the EA input, {mode} range, {1e3 * current:g} mA
{header()}
.subckt boaquell_open VIN VSS VOUT VREF IBIAS EN RANGE VFF FB_EA VB
{body}.ends boaquell_open

{supplies()}
vff vff 0 dc {{vdd}} ac 0
vrange range_s 0 {settings['range']}
rrange range_s range 1k

* VOUT held at 1.2 V, so the EA sees no feedback through the loop
vout vout 0 dc 1.2 ac 0
vinn fb_ea 0 dc 0.6 ac 0

* VB free while rvb is open, held by vvb once it is closed
vvb vb_hold 0 dc 0.6 ac 0
rvb vb_hold vb 1e12
iinj 0 vb dc 0 ac 0

xopen vin 0 vout vref ibias en range vff fb_ea vb boaquell_open

.control
set filetype=binary

* EA input for the load current, in four steps of the sweep
* About 80 points a step: with the drawn core at ss_cold most points need gmin stepping, and
* an earlier sweep of some 2,600 points ran for over 20 minutes there.
let target = {current:g}
let low = 0.5
let high = 0.7
let step = 2m
repeat 4
  dc vinn $&low $&high $&step
  meas dc found when i(vout) = $&target cross=1
  let low = found - 2 * step
  let high = found + 2 * step
  let step = step / 20
end
alter vinn dc = $&found
op
let inn = v(fb_ea)
let vb_op = v(vb)
let vg_op = v(xopen.vg1)
let pass_current = i(vout)
let ibias_v = v(ibias)
echo "inn = $&inn"
echo "vb_op = $&vb_op"
echo "vg_op = $&vg_op"
echo "pass_current = $&pass_current"
echo "ibias_v = $&ibias_v"
set vb_hold = $&vb_op

* EA and buffer
alter vinn acmag = 1
ac dec 10 10 10meg
write ea_{mode}.raw v(vb) v(xopen.vg1) v(fb_ea) i(vout) i(vinn)
alter vinn acmag = 0
alter iinj acmag = 1
ac lin 3 0.9meg 1.1meg
write vb_self_{mode}.raw v(vb)
alter iinj acmag = 0

* currents into VB held at its operating point
alter vvb dc = $vb_hold
alter rvb = 1m
alter vout acmag = 1
ac lin 3 0.9meg 1.1meg
write cc_{mode}.raw i(vvb) v(vout) v(xopen.vg1) i(vout)
alter vout acmag = 0
alter vff acmag = 1
ac lin 3 0.9meg 1.1meg
write enhancer_{mode}.raw i(vvb) v(vff) i(vout)
alter vff acmag = 0
alter vin acmag = 1
ac lin 3 0.9meg 1.1meg
write supply_{mode}.raw i(vvb) v(vin) v(xopen.vg1) i(vout)
.endc
.end
"""
    values = run_ngspice(folder, f"open_{mode}", deck,
                         ("inn", "vb_op", "vg_op", "pass_current", "ibias_v"))
    if abs(values["pass_current"] - current) > 0.02 * current:
        raise ModelError(f"the {mode} open loop carries {1e3 * values['pass_current']:.4g} mA, "
                         f"not {1e3 * current:g} mA")
    return values


def _ac(folder, name):
    plot = raw.plot(folder / name, "ac analysis")
    return plot.get("frequency").real, plot


def _at(freq, response):
    return ac.response_at(freq, response, PSR_FREQUENCY)


def open_loop_responses(folder, mode):
    """The EA's and the buffer's one-pole fits, and the responses at 1 MHz of the opened loop."""
    freq, plot = _ac(folder, f"ea_{mode}.raw")
    vb = plot.get("v(vb)")
    # FB drives the EA's inverting side, whose output VB rises with it
    ea_gain, ea_pole = one_pole_fit(freq, vb / plot.get("v(fb_ea)"), EA_FIT_HIGH)
    found = {"ea_gain": ea_gain, "ea_pole": ea_pole,
             "ea_at_psr": _at(freq, vb / plot.get("v(fb_ea)")),
             "vb_to_vg": _at(freq, plot.get("v(xopen.vg1)") / vb),
             "vb_to_vout": _at(freq, plot.get("i(vout)") / vb),
             "ea_input": -_at(freq, plot.get("i(vinn)") / plot.get("v(fb_ea)"))}

    # A current into the held VB leaves through vvb, so i(vvb) counts it as positive,
    # and so does i(vout) for a current into the held VOUT.
    freq, plot = _ac(folder, f"vb_self_{mode}.raw")
    found["vb_self"] = 1 / _at(freq, plot.get("v(vb)"))
    freq, plot = _ac(folder, f"cc_{mode}.raw")
    found["cc_to_vb"] = _at(freq, plot.get("i(vvb)") / plot.get("v(vout)"))
    found["vout_to_vg"] = _at(freq, plot.get("v(xopen.vg1)") / plot.get("v(vout)"))
    found["vout_self"] = -_at(freq, plot.get("i(vout)") / plot.get("v(vout)"))
    freq, plot = _ac(folder, f"enhancer_{mode}.raw")
    found["enhancer_to_vb"] = _at(freq, plot.get("i(vvb)") / plot.get("v(vff)"))
    feed_to_vout = _at(freq, plot.get("i(vout)") / plot.get("v(vff)"))
    freq, plot = _ac(folder, f"supply_{mode}.raw")
    found["vin_to_vb"] = _at(freq, plot.get("i(vvb)") / plot.get("v(vin)"))
    found["vin_to_vg"] = _at(freq, plot.get("v(xopen.vg1)") / plot.get("v(vin)"))
    # The top ties the core's feed pin to VIN, so what the feed pin drives into VOUT counts as VIN's.
    found["vin_to_vout"] = _at(freq, plot.get("i(vout)") / plot.get("v(vin)")) + feed_to_vout
    return found


def divider(constants, frequency=PSR_FREQUENCY):
    """Admittance of the divider from VOUT, with FB left open as in the opened loop."""
    s = 2j * np.pi * frequency
    top = 1 / constants["divider_r_top"] + s * constants["divider_c_top"]
    bottom = 1 / constants["divider_r_bottom"] + s * constants["divider_c_bottom"]
    return top * bottom / (top + bottom)


def block_parameters(found, passes, constants):
    """The model's parameters of one range, from the responses of its block runs at 1 MHz."""
    omega = 2 * np.pi * PSR_FREQUENCY
    s = 1j * omega
    c1, r1, cc = constants["c1"], constants["r1"], constants["cc"]

    # EA output resistance from its pole on C1, and the rest of VB to VIN and to VSS
    ea_r = 1 / (2 * np.pi * found["ea_pole"] * c1)
    c1_branch = 1 / (r1 + 1 / (s * c1))
    vb_vin = found["vin_to_vb"] - 1 / ea_r - c1_branch
    vb_vss = found["vb_self"] - found["vin_to_vb"]

    # Cc into the cascode source, whose resistance and capacitance are what Cc leaves
    source = 1 / (1 / found["cc_to_vb"] - 1 / (s * cc))
    if not source.real > 0:
        raise ModelError(f"the Cc path reads {found['cc_to_vb']:.4g} S, which leaves no cascode resistance")

    enh_gain, enh_corner = high_pass_at(found["enhancer_to_vb"], PSR_FREQUENCY)

    # EA's inner pole from the phase of its transconductance at 1 MHz
    ea_gm = found["ea_gain"] / ea_r
    transconductance = found["ea_at_psr"] * found["vb_self"]
    lag = -np.angle(transconductance)
    if not 0 < lag < np.pi / 2:
        raise ModelError(f"the EA's transconductance lags by {np.degrees(lag):.1f} deg at 1 MHz")
    ea_inner_pole = PSR_FREQUENCY / np.tan(lag)

    # Gate node: its admittance is scaled by the schematic gate capacitance, and the follower's
    # gm is the real part that the VB to VG response needs.
    follow = found["vb_to_vg"]
    if not follow.imag < 0:
        raise ModelError(f"the buffer response {follow:.4g} does not lag")
    gate_c = passes["pass_cgg"]
    gate_self = -omega * gate_c * follow.real / follow.imag + s * gate_c
    buf_gm = (follow * gate_self).real
    vg_vin = found["vin_to_vg"] * gate_self
    vg_vout = found["vout_to_vg"] * gate_self
    cgd = vg_vout.imag / omega
    vg_vss = gate_self - buf_gm - vg_vin - s * cgd

    # output node, what VIN and VOUT drive beyond the pass device, Cout, the divider and Cc
    # The gm that reaches VOUT from the gate is taken from the opened loop's VB to VOUT response,
    # because the schematic slices differ from the drawn core by a few tenths of a percent, and
    # with the gate following VIN that difference moved the predicted PSR by up to about 2 dB.
    gm = -(found["vb_to_vout"] / follow).real
    gds = passes["pass_gds"]
    gate = found["vin_to_vg"]
    vout_vin = found["vin_to_vout"] - gm * (1 - gate) - gds - s * cgd * gate
    cdv = vout_vin.imag / omega
    gate = found["vout_to_vg"]
    known = (gds + gm * gate + s * cgd * (1 - gate) + s * cdv + vout_vin.real
             + s * constants["cout"] + divider(constants) + 1 / (1 / (s * cc) + 1 / source))
    vout_vss = found["vout_self"] - known

    parameters = {"ea_gain": found["ea_gain"], "ea_pole": found["ea_pole"], "ea_inner_pole": ea_inner_pole,
                  "ea_cin": found["ea_input"].imag / omega,
                  "casc_r": 1 / source.real, "casc_c": source.imag / omega,
                  "vb_g_vin": vb_vin.real, "vb_c_vin": vb_vin.imag / omega,
                  "vb_g_vss": vb_vss.real, "vb_c_vss": vb_vss.imag / omega,
                  "enh_gain": enh_gain, "enh_corner": enh_corner,
                  "buf_gm": buf_gm, "vg_g_vin": vg_vin.real, "vg_c_vin": vg_vin.imag / omega,
                  "vg_g_vss": vg_vss.real, "vg_c_vss": vg_vss.imag / omega,
                  "pass_cgd": cgd, "pass_cdv": cdv, "vout_g_vin": vout_vin.real,
                  "vout_g_vss": vout_vss.real, "vout_c_vss": vout_vss.imag / omega}
    for name in ("pass_current", "pass_vsg", "pass_vsd", "pass_gds"):
        parameters[name] = passes[name]
    parameters["pass_gm"] = gm

    # the EA at 1 MHz as the model has it, against the run
    modelled = ea_gm / (1 + s / (2 * np.pi * ea_inner_pole)) / found["vb_self"]
    follow = found["vb_to_vg"]
    forward = -gm * follow + s * cgd * follow
    checks = {"ea_at_psr_error_db": float(20 * np.log10(abs(modelled / found["ea_at_psr"]))),
              "vb_to_vout_error_db": float(20 * np.log10(abs(forward / found["vb_to_vout"]))),
              "vg_vout_g": vg_vout.real, "ea_input_g": found["ea_input"].real}
    return parameters, checks


# pass device, four schematic slices at each range's operating point

def pass_device(folder, gates):
    """gm, gds and gate capacitance of the schematic slices with their gates where the core has them."""
    deck = f"""* Boaquell pass device at the operating points of both ranges
{header()}
.include {DESIGN / 'pass.spice'}
vin vin 0 {{vdd}}

* fast range, 20 mA: four slices on one gate
vgate_fast gate_source_fast 0 dc {gates['fast']:.9g} ac 0
rgate_fast gate_source_fast gate_fast 10
vdrain_fast drain_fast 0 dc 1.2 ac 0
xfast1 vin gate_fast drain_fast boaquell_pass
xfast2 vin gate_fast drain_fast boaquell_pass
xfast3 vin gate_fast drain_fast boaquell_pass
xfast4 vin gate_fast drain_fast boaquell_pass

* low-power range, 2 mA: slice 1 conducts, three parked with their gates at VIN
vgate_lp gate_source_lp 0 dc {gates['lp']:.9g} ac 0
rgate_lp gate_source_lp gate_lp 10
vdrain_lp drain_lp 0 dc 1.2 ac 0
xlp1 vin gate_lp drain_lp boaquell_pass
xlp2 vin vin drain_lp boaquell_pass
xlp3 vin vin drain_lp boaquell_pass
xlp4 vin vin drain_lp boaquell_pass

.control
set filetype=binary
op
let current_fast = i(vdrain_fast)
let current_lp = i(vdrain_lp)
let gate_fast_v = v(gate_fast)
let gate_lp_v = v(gate_lp)
echo "current_fast = $&current_fast"
echo "current_lp = $&current_lp"
echo "gate_fast_v = $&gate_fast_v"
echo "gate_lp_v = $&gate_lp_v"

alter vgate_fast acmag = 1
alter vgate_lp acmag = 1
ac lin 3 0.9meg 1.1meg
write pass_gate.raw v(gate_fast) v(gate_lp) i(vdrain_fast) i(vdrain_lp) i(vgate_fast) i(vgate_lp)
alter vgate_fast acmag = 0
alter vgate_lp acmag = 0
alter vdrain_fast acmag = 1
alter vdrain_lp acmag = 1
ac lin 3 0.9meg 1.1meg
write pass_drain.raw v(drain_fast) v(drain_lp) i(vdrain_fast) i(vdrain_lp) i(vgate_fast) i(vgate_lp)
.endc
.end
"""
    values = run_ngspice(folder, "pass", deck, ("current_fast", "current_lp", "gate_fast_v", "gate_lp_v"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    omega = 2 * np.pi * PSR_FREQUENCY
    gate_freq, gate = _ac(folder, "pass_gate.raw")
    drain_freq, drain = _ac(folder, "pass_drain.raw")
    parameters = {}
    for mode, settings in RANGES.items():
        # The bleeder adds its sink to the load, so the slices carry a little more. The gate comes
        # from the opened loop on the drawn core, whose slices can carry a few hundredths of a
        # percent more than the schematic slices here, so these may fall that much short.
        current = values[f"current_{mode}"]
        if not 0.999 * settings["current"] <= current < 1.5 * settings["current"]:
            raise ModelError(f"the {mode} pass operating point carries {1e3 * current:.4g} mA")
        gate_drive = gate.get(f"v(gate_{mode})")
        drain_drive = drain.get(f"v(drain_{mode})")
        forward = _at(gate_freq, gate.get(f"i(vdrain_{mode})") / gate_drive)
        gate_input = _at(gate_freq, gate.get(f"i(vgate_{mode})") / gate_drive)
        output = _at(drain_freq, drain.get(f"i(vdrain_{mode})") / drain_drive)
        feedback = _at(drain_freq, drain.get(f"i(vgate_{mode})") / drain_drive)

        # the drain source takes the pass current, so a rising gate or drain lowers it
        cgd = feedback.imag / omega
        cgg = -gate_input.imag / omega
        parameters[mode] = {"pass_current": current,
                            "pass_vsg": vdd - values[f"gate_{mode}_v"],
                            "pass_vsd": vdd - 1.2,
                            "pass_gm": -forward.real,
                            "pass_gds": -output.real,
                            "pass_cgg": cgg,
                            "pass_cgd_schematic": cgd}
        for name, value in parameters[mode].items():
            if not value > 0:
                raise ModelError(f"the {mode} {name} is {value:.4g}, not positive")
    return parameters


# quiescent current, from a settled transient at no load

def quiescent(folder):
    top = subcircuit(DESIGN / "boaquell.spice", "boaquell")
    deck = f"""* Boaquell quiescent current at no load, both ranges
{header()}
{top}

vin_fast vin_fast 0 {{vdd}}
vin_lp vin_lp 0 {{vdd}}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 pwl(0 0 5u 0 5.01u {{vdd}})
ren en_s en 1k
vrange_fast range_fast_s 0 {{vdd}}
rrange_fast range_fast_s range_fast 1k
vrange_lp range_lp_s 0 0
rrange_lp range_lp_s range_lp 1k
iibias_fast vin_fast ibias_fast 1u
ribias_fast vin_fast ibias_fast 10meg
iibias_lp vin_lp ibias_lp 1u
ribias_lp vin_lp ibias_lp 10meg

xfast vin_fast 0 vout_fast vref ibias_fast en range_fast boaquell
xlp vin_lp 0 vout_lp vref ibias_lp en range_lp boaquell

.tran 50n 300u
.control
run
meas tran supply_fast avg i(vin_fast) from=280u to=300u
meas tran supply_lp avg i(vin_lp) from=280u to=300u
meas tran vout_fast_end find v(vout_fast) at=300u
meas tran vout_lp_end find v(vout_lp) at=300u
let iq_fast = -supply_fast
let iq_lp = -supply_lp
echo "iq_fast = $&iq_fast"
echo "iq_lp = $&iq_lp"
echo "vout_fast_end = $&vout_fast_end"
echo "vout_lp_end = $&vout_lp_end"
.endc
.end
"""
    values = run_ngspice(folder, "quiescent", deck, ("iq_fast", "iq_lp", "vout_fast_end", "vout_lp_end"))
    for mode in RANGES:
        if abs(values[f"vout_{mode}_end"] - 1.2) > 0.06:
            raise ModelError(f"the {mode} quiescent run ends at {values[f'vout_{mode}_end']:.4g} V, not settled")
        if not values[f"iq_{mode}"] > 0:
            raise ModelError(f"the {mode} quiescent current is {values[f'iq_{mode}']:.4g} A")
    return values


# supply rejection at 1 MHz, with a resistor and a current-sink load in each range

def psr_deck(title, definitions, instance):
    return f"""* {title}
{definitions}
{supplies(vin_ac=1)}
vrange range_s 0 {{vdd}}
rrange range_s range 1k

* resistor load, then an NMOS current sink of 1 to 100
rload vout 0 60
isink_ref 0 sink_gate 0
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink vout sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002

{instance}

.control
{{osdi}}
ac lin 1 {PSR_FREQUENCY:g} {PSR_FREQUENCY:g}
let psr = db(v(vout))
echo "fast_res = $&psr"
alter rload = 1e12
alter isink_ref dc = {RANGES['fast']['sink_reference']:g}
ac lin 1 {PSR_FREQUENCY:g} {PSR_FREQUENCY:g}
let psr = db(v(vout))
echo "fast_sink = $&psr"
alter vrange dc = 0
alter isink_ref dc = {RANGES['lp']['sink_reference']:g}
ac lin 1 {PSR_FREQUENCY:g} {PSR_FREQUENCY:g}
let psr = db(v(vout))
echo "lp_sink = $&psr"
alter isink_ref dc = 0
alter rload = 600
ac lin 1 {PSR_FREQUENCY:g} {PSR_FREQUENCY:g}
let psr = db(v(vout))
echo "lp_res = $&psr"
.endc
.end
"""


PSR_CASES = ("fast_res", "fast_sink", "lp_sink", "lp_res")


def transistor_psr(folder):
    top = subcircuit(DESIGN / "boaquell.spice", "boaquell")
    deck = psr_deck("Boaquell supply rejection at 1 MHz, transistors", header() + top,
                    "xreg vin 0 vout vref ibias en range boaquell").replace("{osdi}", "")
    return run_ngspice(folder, "psr_transistors", deck, PSR_CASES)


def model_psr(folder, parameters):
    names = va_parameters()
    missing = sorted(set(names) - set(parameters))
    extra = sorted(set(parameters) - set(names))
    if missing or extra:
        raise ModelError(f"model parameters missing: {missing or 'none'}, unknown: {extra or 'none'}")

    osdi = folder / "boaquell.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.exists():
        raise ModelError(f"OpenVAF failed on {MODEL_SOURCE.name}: {(result.stdout + result.stderr).strip()[-300:]}")

    settings = " ".join(f"{name}={parameters[name]:.8g}" for name in names)
    header_lines = f".include {os.environ['SIGNOFF_HEADER']}\n.model boaquell_va boaquell\n"
    deck = psr_deck("Boaquell supply rejection at 1 MHz, Verilog-A model", header_lines,
                    f"nreg vin 0 vout vref ibias en range boaquell_va {settings}")
    deck = deck.replace("{osdi}", f"pre_osdi {osdi}")
    return run_ngspice(folder, "psr_model", deck, PSR_CASES)


def worst(values, mode):
    return max(values[f"{mode}_res"], values[f"{mode}_sink"])


# the bench

def _print(name, value):
    if not np.isfinite(value):
        raise ModelError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")


def characterise(folder):
    found = constants(folder)
    parameters = {name: found[name] for name in CONSTANTS}

    points = {mode: open_loop(folder, mode) for mode in RANGES}
    parameters["ibias_r"] = points["fast"]["ibias_v"] / 1e-6
    passes = pass_device(folder, {mode: points[mode]["vg_op"] for mode in RANGES})
    for mode, point in points.items():
        blocks, checks = block_parameters(open_loop_responses(folder, mode), passes[mode], found)
        blocks["buf_vsg"] = point["vg_op"] - point["vb_op"]
        for name, value in blocks.items():
            parameters[f"{name}_{mode}"] = value

        # read-outs that the model does not take
        for name, value in checks.items():
            _print(f"{name}_{mode}", value)
        _print(f"pass_cgd_schematic_{mode}", passes[mode]["pass_cgd_schematic"])

    supply = quiescent(folder)
    for mode in RANGES:
        # the bench's 1 uA into IBIAS comes from VIN, and the model's IBIAS takes it apart
        parameters[f"iq_{mode}"] = supply[f"iq_{mode}"] - 1e-6
    return parameters


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SystemExit(f"model: {name} is not set, so this is not a signoff run")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = characterise(folder)
        model = model_psr(folder, parameters)
        transistors = transistor_psr(folder)
        for name in sorted(parameters):
            _print(name, parameters[name])
        for case in PSR_CASES:
            _print(f"psr_model_{case}_db", model[case])
            _print(f"psr_transistor_{case}_db", transistors[case])
        for mode in RANGES:
            _print(f"psr_model_{mode}_db", worst(model, mode))
            _print(f"psr_transistor_{mode}_db", worst(transistors, mode))
            _print(f"psr_error_{mode}_db", abs(worst(model, mode) - worst(transistors, mode)))
    except (ModelError, raw.RawError, ValueError, OSError) as error:
        raise SystemExit(f"model: {error}") from None


if __name__ == "__main__":
    main()
