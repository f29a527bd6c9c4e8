import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from boaquell import ac, raw

CASES = Path(__file__).parent / "cases"
R = 10e3
C = 1e-9
CORNER = 1 / (2 * math.pi * R * C)
STEP_TIME = 1e-6


def simulate(deck, folder):
    # We look for ngspice inside the test body, so a machine without it reports failures, not skips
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


def corner_from(freq, h):
    gain = ac.db(h)
    return 10 ** np.interp(-10 * math.log10(2), gain[::-1], np.log10(freq)[::-1])


def crossing_63(t, v):
    rising = t > STEP_TIME
    return np.interp(1 - math.exp(-1), v[rising], t[rising]) - STEP_TIME


# Good files

def test_binary_ac(tmp_path):
    plots = raw.read(simulate("rc_ac.cir", tmp_path))
    assert len(plots) == 1
    plot = plots[0]
    assert plot.name == "AC Analysis"
    assert plot.flags == "complex"
    assert plot.scale == "frequency"
    assert set(plot.vectors) == {"frequency", "v(in)", "v(out)", "i(v1)"}

    freq = plot.get("FREQUENCY")
    out = plot.get("V(out)")
    assert freq.dtype == np.float64
    assert out.dtype == np.complex128
    assert len(freq) == 101
    assert freq[0] == pytest.approx(1e3)
    assert freq[-1] == pytest.approx(100e6)

    expected = 1 / (1 + 1j * freq / CORNER)
    assert np.allclose(out, expected, rtol=1e-6, atol=1e-9)
    assert corner_from(freq, out) == pytest.approx(CORNER, rel=0.01)
    assert np.allclose(plot.get("i(v1)"), -(1 - out) / R, rtol=1e-6, atol=1e-12)


def test_binary_tran(tmp_path):
    plot = raw.plot(simulate("rc_tran.cir", tmp_path), "transient")
    assert plot.flags == "real"
    assert plot.scale == "time"
    t = plot.get("time")
    v = plot.get("v(out)")
    assert t.dtype == np.float64
    assert t[0] == 0
    assert t[-1] == pytest.approx(60e-6)
    assert np.all(np.diff(t) > 0)
    assert v[0] == pytest.approx(0, abs=1e-9)
    assert v[-1] == pytest.approx(1 - math.exp(-5.9), rel=1e-3)
    assert crossing_63(t, v) == pytest.approx(R * C, rel=0.02)


def test_ascii_matches_binary(tmp_path):
    text = simulate("rc_ascii.cir", tmp_path)
    assert text.read_bytes().count(b"Values:") == 2
    ac_text, tran_text = raw.read(text)
    assert (ac_text.flags, tran_text.flags) == ("complex", "real")

    ac_binary = raw.plot(simulate("rc_ac.cir", tmp_path), "ac analysis")
    assert np.allclose(ac_text.get("frequency"), ac_binary.get("frequency"), rtol=1e-14)
    assert np.allclose(ac_text.get("v(out)"), ac_binary.get("v(out)"), rtol=1e-14)
    assert corner_from(ac_text.get("frequency"), ac_text.get("v(out)")) == pytest.approx(CORNER, rel=0.01)
    assert crossing_63(tran_text.get("time"), tran_text.get("v(out)")) == pytest.approx(R * C, rel=0.02)


def test_several_plots(tmp_path):
    path = simulate("rc_plots.cir", tmp_path)
    plots = raw.read(path)
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis", "Operating Point"]
    assert [plot.flags for plot in plots] == ["complex", "real", "real"]
    assert [plot.scale for plot in plots] == ["frequency", "time", "v(in)"]

    assert [plot.name for plot in raw.plots(path, "analysis")] == ["AC Analysis", "Transient Analysis"]
    assert raw.plots(path, "noise") == []
    assert raw.plot(path, "operating").get("v(out)") == pytest.approx([0.5])

    tran = raw.plot(path, "TRANSIENT")
    assert tran.get("v(in)")[0] == pytest.approx(0.5)
    assert tran.get("v(in)")[-1] == pytest.approx(1.0)
    with pytest.raises(raw.RawError, match="2 plots"):
        raw.plot(path, "analysis")
    with pytest.raises(raw.RawError, match="0 plots"):
        raw.plot(path, "noise")


def test_missing_vector(tmp_path):
    plot = raw.plot(simulate("rc_ac.cir", tmp_path), "ac")
    with pytest.raises(raw.RawError, match=r"v\(vout\).*v\(out\)"):
        plot.get("v(vout)")


# Garbled files

def rewrite(source, name, pattern, new):
    data, count = re.subn(pattern, new, source.read_bytes(), count=1)
    assert count == 1
    target = source.with_name(name)
    target.write_bytes(data)
    return target


def assert_rejected(path, message):
    with pytest.raises(raw.RawError, match=message) as caught:
        raw.read(path)
    assert path.name in str(caught.value)


def test_missing_file(tmp_path):
    assert_rejected(tmp_path / "absent.raw", "cannot read")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    assert_rejected(path, "empty")


def test_truncated_binary(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    path = binary_file.with_name("short.raw")
    path.write_bytes(binary_file.read_bytes()[:-12])
    assert_rejected(path, "truncated")


def test_truncated_ascii(tmp_path):
    ascii_file = simulate("rc_ascii.cir", tmp_path)
    path = ascii_file.with_name("short.raw")
    path.write_bytes(ascii_file.read_bytes()[:-200])
    assert_rejected(path, "truncated")


def test_missing_point_count(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    path = rewrite(binary_file, "no_points.raw", rb"No\. Points: \d+\n", b"")
    assert_rejected(path, "No. Points")


def test_missing_variable_count(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    path = rewrite(binary_file, "no_variables.raw", rb"No\. Variables: 4\n", b"")
    assert_rejected(path, "No. Variables")


def test_missing_variables_section(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    data = binary_file.read_bytes()
    start = data.index(b"Variables:\n")
    end = data.index(b"Binary:")
    path = binary_file.with_name("no_list.raw")
    path.write_bytes(data[:start] + data[end:])
    assert_rejected(path, "Variables:")


def test_missing_data_section(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    data = binary_file.read_bytes()
    path = binary_file.with_name("no_data.raw")
    path.write_bytes(data[:data.index(b"Binary:")])
    assert_rejected(path, "Binary:")


def test_bad_header_line(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    path = rewrite(binary_file, "bad_line.raw", b"Flags: real\n", b"Flags: real\nnot a header line\n")
    assert_rejected(path, "cannot parse header line")


@pytest.mark.parametrize("count", [b"3", b"5"])
def test_wrong_variable_count(tmp_path, count):
    binary_file = simulate("rc_tran.cir", tmp_path)
    path = rewrite(binary_file, "count.raw", rb"No\. Variables: 4", b"No. Variables: " + count)
    assert_rejected(path, "variables but 4 are listed")


def test_corrupt_ascii_number(tmp_path):
    ascii_file = simulate("rc_ascii.cir", tmp_path)
    data = ascii_file.read_bytes()
    start = data.index(b"Values:")
    line = data.index(b"\n\t", start + 500) + 2
    path = ascii_file.with_name("corrupt.raw")
    path.write_bytes(data[:line] + b"1.2.3" + data[line + 5:])
    assert_rejected(path, "cannot parse value '1.2.3")


def test_nan_in_ascii(tmp_path):
    ascii_file = simulate("rc_ascii.cir", tmp_path)
    data = ascii_file.read_bytes()
    start = data.index(b"Transient Analysis")
    line = data.index(b"\n\t", data.index(b"Values:", start)) + 2
    end = data.index(b"\n", line)
    path = ascii_file.with_name("nan.raw")
    path.write_bytes(data[:line] + b"nan" + data[end:])
    assert_rejected(path, "NaN in 'v\\(in\\)' at point 0")


def test_nan_in_binary(tmp_path):
    binary_file = simulate("rc_tran.cir", tmp_path)
    data = bytearray(binary_file.read_bytes())
    offset = data.index(b"Binary:\n") + len(b"Binary:\n")
    position = offset + (10 * 4 + 2) * 8
    data[position:position + 8] = np.array([np.nan]).tobytes()
    path = binary_file.with_name("nan.raw")
    path.write_bytes(bytes(data))
    assert_rejected(path, "NaN in 'v\\(out\\)' at point 10")
