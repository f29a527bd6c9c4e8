"""Windows, averages, extremes and settling on transient waveforms."""

import numpy as np


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} points but values have {len(v)}")
    if len(t) == 0:
        raise ValueError("waveform is empty")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("waveform contains NaN")
    if (np.diff(t) < 0).any():
        raise ValueError("time goes backwards")
    return t, v


def _check_range(t, t_start, t_stop):
    if not t_start < t_stop:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:g} to {t_stop:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)"
        )


def _span(t, v, t_start, t_stop):
    # Window samples plus the interpolated end points
    _check_range(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return times, values


def window(t, v, t_start, t_stop):
    t, v = _check(t, v)
    _check_range(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    if not inside.any():
        raise ValueError(f"no samples between {t_start:g} and {t_stop:g} s")
    return t[inside], v[inside]


def average(t, v, t_start, t_stop):
    times, values = _span(*_check(t, v), t_start, t_stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (t_stop - t_start))


def extreme(t, v, t_start, t_stop, kind):
    times, values = _span(*_check(t, v), t_start, t_stop)
    if kind == "max":
        index = np.argmax(values)
    elif kind == "min":
        index = np.argmin(values)
    else:
        raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
    return float(values[index]), float(times[index])


def value_at(t, v, t0):
    t, v = _check(t, v)
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"{t0:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(t0, t, v))


def settle_time(t, v, target, tolerance, t_start):
    t, v = _check(t, v)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"{t_start:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    times, values = _span(t, v, t_start, t[-1])

    error = values - target
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if len(outside) == 0:
        return float(t_start)
    last = outside[-1]
    if last == len(values) - 1:
        raise ValueError(
            f"value {values[-1]:g} at the end of the run is outside {target:g} +/- {tolerance:g}"
        )

    # Entry into the band between the last outside sample and the next one
    edge = tolerance if error[last] > 0 else -tolerance
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))
