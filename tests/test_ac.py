import itertools
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from boaquell import ac

FC = 1e3


def low_pass(freq, gain=1.0):
    return gain / (1 + 1j * freq / FC)


def high_pass(freq):
    return (1j * freq / FC) / (1 + 1j * freq / FC)


def point(freq, f0):
    index = np.argmin(np.abs(np.log10(freq / f0)))
    assert math.isclose(freq[index], f0, rel_tol=1e-9)
    return index


# First-order responses

def test_low_pass_on_sweep_points():
    freq = np.logspace(1, 6, 51)
    h = low_pass(freq)
    gain = ac.db(h)
    phase = ac.phase_deg(h)
    corner = point(freq, FC)
    decade = point(freq, 10 * FC)
    assert gain[corner] == pytest.approx(-3.0103, abs=1e-3)
    assert phase[corner] == pytest.approx(-45, abs=1e-6)
    assert gain[decade] == pytest.approx(-20.0432, abs=1e-3)
    assert phase[decade] == pytest.approx(-84.2894, abs=1e-3)


def test_high_pass_and_gain():
    freq = np.logspace(1, 6, 51)
    assert ac.phase_deg(high_pass(freq))[point(freq, FC)] == pytest.approx(45, abs=1e-6)
    assert ac.db(high_pass(freq))[point(freq, 10 * FC)] == pytest.approx(-0.0432, abs=1e-3)

    gain = ac.db(low_pass(freq, gain=10))
    assert gain[0] == pytest.approx(20, abs=1e-3)
    assert gain[point(freq, FC)] == pytest.approx(16.9897, abs=1e-3)


def test_phase_is_unwrapped():
    freq = np.linspace(1e3, 1e6, 2001)
    delay = 2e-6
    phase = ac.phase_deg(np.exp(-2j * math.pi * freq * delay))
    assert np.allclose(phase, -360 * freq * delay)


def test_between_sweep_points():
    # Offset by a quarter step so that neither FC nor 10 FC is on the grid
    freq = np.logspace(1.0125, 6.0125, 101)
    for sweep, h in ((freq, low_pass(freq)), (freq[::-1], low_pass(freq[::-1]))):
        at_corner = ac.response_at(sweep, h, FC)
        assert ac.db(at_corner) == pytest.approx(-3.0103, abs=0.02)
        assert math.degrees(np.angle(at_corner)) == pytest.approx(-45, abs=0.2)
        above = ac.response_at(sweep, h, 10 * FC)
        assert ac.db(above) == pytest.approx(-20.0432, abs=0.02)
        assert math.degrees(np.angle(above)) == pytest.approx(-84.2894, abs=0.2)

    high = ac.response_at(freq, high_pass(freq), FC)
    assert math.degrees(np.angle(high)) == pytest.approx(45, abs=0.2)
    assert ac.db(ac.response_at(freq, low_pass(freq, gain=10), 20)) == pytest.approx(20, abs=0.01)

    gain = ac.db(low_pass(freq))
    assert ac.at_frequency(freq, gain, FC) == pytest.approx(-3.0103, abs=0.02)
    assert ac.at_frequency(freq[::-1], gain[::-1], FC) == ac.at_frequency(freq, gain, FC)
    assert ac.at_frequency(freq, gain, 10 * FC) == pytest.approx(-20.0432, abs=0.02)


def test_log_frequency_interpolation():
    # A slope of -20 dB per decade is a straight line in log f, so decade points are enough
    freq = np.array([1e3, 1e4, 1e5])
    assert ac.at_frequency(freq, [0, -20, -40], math.sqrt(10) * 1e3) == pytest.approx(-10)
    assert ac.at_frequency(freq[::-1], [-40, -20, 0], 2e4) == pytest.approx(-20 - 20 * math.log10(2))

    integrator = 1e3 / (1j * freq)
    at_middle = ac.response_at(freq, integrator, 5e3)
    assert at_middle == pytest.approx(1e3 / (1j * 5e3), rel=1e-9)


def test_at_frequency_checks():
    freq = np.logspace(1, 6, 51)
    gain = ac.db(low_pass(freq))
    with pytest.raises(ValueError, match="outside"):
        ac.at_frequency(freq, gain, 5)
    with pytest.raises(ValueError, match="outside"):
        ac.at_frequency(freq, gain, 2e6)
    with pytest.raises(ValueError, match="points"):
        ac.at_frequency(freq, gain[:-1], FC)
    with pytest.raises(ValueError, match="empty"):
        ac.at_frequency([], [], FC)
    with pytest.raises(ValueError, match="NaN"):
        ac.at_frequency(freq, np.where(freq > FC, np.nan, gain), FC)


# Phase margin

def two_pole(margin_deg, dc_gain=1000.0, first_pole=1e3):
    # For a trial crossover the margin fixes the second pole, then |T| = 1 fixes the crossover.
    def second_pole(crossover):
        rest = math.radians(180 - margin_deg) - math.atan(crossover / first_pole)
        return crossover / math.tan(rest)

    def gain_error(crossover):
        return (math.hypot(1, crossover / first_pole)
                * math.hypot(1, crossover / second_pole(crossover)) - dc_gain)

    crossover = brentq(gain_error, 10 * first_pole, 1e4 * first_pole, xtol=1e-6)
    pole = second_pole(crossover)

    def loop_gain(freq):
        return dc_gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / pole))

    assert abs(loop_gain(crossover)) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(np.angle(loop_gain(crossover))) == pytest.approx(margin_deg)
    return loop_gain, crossover


def three_pole():
    # Three equal poles with a gain of 100 cross over with the phase past -180 degrees
    dc_gain, pole = 100.0, 1e3
    crossover = pole * math.sqrt(dc_gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(crossover / pole))

    def loop_gain(freq):
        return dc_gain / (1 + 1j * freq / pole) ** 3

    return loop_gain, crossover, margin


@pytest.mark.parametrize("margin_deg", [45, 60])
def test_two_pole_margin(margin_deg):
    loop_gain, crossover = two_pole(margin_deg)
    freq = np.logspace(0, 8, 8 * 20 + 1)
    result = ac.phase_margin(freq, loop_gain(freq))
    assert result.margin_deg == pytest.approx(margin_deg, abs=0.5)
    assert result.crossover_hz == pytest.approx(crossover, rel=0.01)

    reverse = ac.phase_margin(freq[::-1], loop_gain(freq)[::-1])
    assert reverse.margin_deg == pytest.approx(result.margin_deg, abs=1e-9)
    assert reverse.crossover_hz == pytest.approx(result.crossover_hz, rel=1e-9)


def test_negative_margin():
    loop_gain, crossover, margin = three_pole()
    assert margin == pytest.approx(-52.7, abs=0.1)
    freq = np.logspace(1, 7, 6 * 20 + 1)
    result = ac.phase_margin(freq, loop_gain(freq))
    assert result.margin_deg == pytest.approx(margin, abs=0.5)
    assert result.crossover_hz == pytest.approx(crossover, rel=0.01)


def test_first_crossing_counts():
    # |T| rises above 1 again near the top of the sweep, which must not move the crossover
    freq = np.logspace(0, 8, 161)
    loop_gain, crossover = two_pole(60)
    bump = 1 + 1e4 * (freq > 3e7)
    result = ac.phase_margin(freq, loop_gain(freq) * bump)
    assert result.crossover_hz == pytest.approx(crossover, rel=0.01)


def test_margin_errors():
    loop_gain, _ = two_pole(60)
    short = np.logspace(0, 4, 41)
    with pytest.raises(ValueError, match="never falls"):
        ac.phase_margin(short, loop_gain(short))

    freq = np.logspace(0, 8, 161)
    with pytest.raises(ValueError, match="below 0 dB"):
        ac.phase_margin(freq, 0.5 / (1 + 1j * freq / FC))
    with pytest.raises(ValueError, match="points"):
        ac.phase_margin(freq, loop_gain(freq)[1:])


def test_worst_margin_any_order():
    gain_60, _ = two_pole(60)
    gain_45, _ = two_pole(45)
    gain_52, _ = two_pole(52)
    wide = np.logspace(0, 8, 321)
    narrow = np.logspace(1, 7.5, 131)
    coarse = np.logspace(2, 7, 51)[::-1]
    sweeps = [
        ("pm60", wide, gain_60(wide)),
        ("pm45", narrow, gain_45(narrow)),
        ("pm52", coarse, gain_52(coarse)),
    ]

    answers = set()
    for order in itertools.permutations(sweeps):
        label, margin = ac.worst_margin(list(order))
        answers.add((label, margin.margin_deg, margin.crossover_hz))
        label, margin = ac.worst_margin({name: (freq, gain) for name, freq, gain in order})
        answers.add((label, margin.margin_deg, margin.crossover_hz))
    assert len(answers) == 1
    label, margin_deg, _ = answers.pop()
    assert label == "pm45"
    assert margin_deg == pytest.approx(45, abs=0.5)


def test_worst_margin_tie():
    loop_gain, _ = two_pole(60)
    freq = np.logspace(0, 8, 161)
    first = ac.worst_margin([("b", freq, loop_gain(freq)), ("a", freq, loop_gain(freq))])
    second = ac.worst_margin([("a", freq, loop_gain(freq)), ("b", freq, loop_gain(freq))])
    assert first == second
    assert first[0] == "a"


def test_worst_margin_names_bad_sweep():
    freq = np.logspace(0, 8, 161)
    loop_gain, _ = two_pole(60)
    with pytest.raises(ValueError, match="'light load'"):
        ac.worst_margin([("full load", freq, loop_gain(freq)), ("light load", freq, 0.1 * np.ones(161))])
