import math

import numpy as np
import pytest

from boaquell import tran


def uneven_grid(start, stop, count, seed=1):
    # Crowd the samples near the start so that a plain mean is visibly wrong
    fractions = np.sort(np.random.default_rng(seed).uniform(0, 1, count)) ** 2
    return start + (stop - start) * np.concatenate(([0], fractions, [1]))


def trapezoid_wave(t):
    # 0 V at 0 s, 1 V from 1 s to 3 s, back to 0 V at 4 s
    return np.interp(t, [0, 1, 3, 4], [0, 1, 1, 0])


def test_average_ramp():
    t = uneven_grid(0, 1, 400)
    assert tran.average(t, 2 * t, 0.2, 0.7) == pytest.approx(0.9, rel=1e-12)
    assert tran.average(t, 2 * t, 0, 1) == pytest.approx(1.0, rel=1e-12)
    assert abs(np.mean(2 * t) - 1.0) > 0.2


def test_average_trapezoid():
    t = np.sort(np.concatenate((uneven_grid(0, 4, 300), [1, 3])))
    v = trapezoid_wave(t)
    assert tran.average(t, v, 0.5, 3.5) == pytest.approx(2.75 / 3, rel=1e-9)
    assert tran.average(t, v, 1.5, 2.5) == pytest.approx(1.0, rel=1e-12)


def test_average_between_two_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert tran.average(t, v, 0.25, 0.75) == pytest.approx(1.0)


def test_window():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    times, values = tran.window(t, 10 * t, 0.5, 3.0)
    assert times.tolist() == [1.0, 2.0, 3.0]
    assert values.tolist() == [10.0, 20.0, 30.0]
    with pytest.raises(ValueError, match="no samples"):
        tran.window(t, t, 1.2, 1.8)
    with pytest.raises(ValueError, match="outside the run"):
        tran.window(t, t, 3.0, 5.0)
    with pytest.raises(ValueError, match="empty"):
        tran.window(t, t, 2.0, 1.0)


def test_extreme():
    t = uneven_grid(0, 4, 500, seed=2)
    v = np.sin(2 * math.pi * t / 4)
    value, time = tran.extreme(t, v, 0, 4, "max")
    assert value == pytest.approx(1, abs=1e-3)
    assert time == pytest.approx(1, abs=0.02)
    value, time = tran.extreme(t, v, 0, 4, "min")
    assert value == pytest.approx(-1, abs=1e-3)
    assert time == pytest.approx(3, abs=0.02)

    # A window that ends on a slope takes its extreme at the interpolated end
    value, time = tran.extreme(t, v, 1.5, 2.5, "min")
    assert time == 2.5
    assert value == pytest.approx(np.interp(2.5, t, v), rel=1e-12)
    with pytest.raises(ValueError, match="kind"):
        tran.extreme(t, v, 0, 4, "peak")


def test_value_at():
    t = np.array([0.0, 1e-6, 3e-6])
    v = np.array([0.0, 1.0, 3.0])
    assert tran.value_at(t, v, 2e-6) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="outside"):
        tran.value_at(t, v, 4e-6)


@pytest.mark.parametrize("amplitude", [0.2, -0.2])
def test_settle_time_exponential(amplitude):
    tau = 5e-6
    start = 2e-6
    tolerance = 1e-3
    t = np.concatenate((uneven_grid(0, start, 50), uneven_grid(start, 60e-6, 5000, seed=3)[1:]))
    v = 1.2 + np.where(t < start, amplitude, amplitude * np.exp(-(t - start) / tau))
    expected = start + tau * math.log(abs(amplitude) / tolerance)
    assert tran.settle_time(t, v, 1.2, tolerance, start) == pytest.approx(expected, rel=0.01)
    assert tran.settle_time(t, v, 1.2, tolerance, 0) == pytest.approx(expected, rel=0.01)


def test_settle_time_already_settled():
    t = np.linspace(0, 1e-3, 101)
    v = 1.2 + 1e-4 * np.sin(2 * math.pi * t / 1e-4)
    assert tran.settle_time(t, v, 1.2, 1e-3, 2e-4) == 2e-4


def test_settle_time_not_settled():
    t = np.linspace(0, 10e-6, 101)
    v = 1.2 * (1 - np.exp(-t / 5e-6))
    with pytest.raises(ValueError, match="end of the run"):
        tran.settle_time(t, v, 1.2, 0.01, 0)


def test_input_checks():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="points"):
        tran.average(t, t[:-1], 0, 1)
    with pytest.raises(ValueError, match="backwards"):
        tran.average(t[::-1], t, 0, 1)
    with pytest.raises(ValueError, match="NaN"):
        tran.extreme(t, np.where(t > 0.5, np.nan, t), 0, 1, "max")
    with pytest.raises(ValueError, match="NaN"):
        tran.settle_time(t, np.where(t > 0.5, np.nan, t), 1, 0.1, 0)
    with pytest.raises(ValueError, match="outside the run"):
        tran.average(t, t, 0.5, 1.5)
