"""Gain, phase and loop margins from AC sweeps."""

from typing import NamedTuple

import numpy as np


class Margin(NamedTuple):
    margin_deg: float
    crossover_hz: float


def db(h):
    return 20 * np.log10(np.abs(h))


def phase_deg(h):
    return np.degrees(np.unwrap(np.angle(h)))


def _ascending(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.ndim != 1:
        raise ValueError("frequency and values must be one-dimensional")
    if len(freq) != len(values):
        raise ValueError(f"frequency has {len(freq)} points but values have {len(values)}")
    if len(freq) == 0:
        raise ValueError("sweep is empty")
    if np.isnan(freq).any() or np.isnan(values).any():
        raise ValueError("sweep contains NaN")
    if (freq <= 0).any():
        raise ValueError("frequencies must be positive for a log scale")
    if len(freq) > 1 and freq[-1] < freq[0]:
        freq, values = freq[::-1], values[::-1]
    if (np.diff(freq) <= 0).any():
        raise ValueError("frequency must rise or fall steadily")
    return freq, values


def _log_interp(freq, values, f0):
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return np.interp(np.log10(f0), np.log10(freq), values)


def at_frequency(freq, values, f0):
    freq, values = _ascending(freq, values)
    if np.iscomplexobj(values):
        raise ValueError("at_frequency takes real values, use response_at for a complex response")
    return float(_log_interp(freq, values, f0))


def _phase_from_start(h):
    # Start the unwrapping in (-180, 180] so that a phase of exactly -180 at the
    # lowest frequency reads as +180, as the margin definition expects.
    phase = np.angle(h)
    if phase[0] <= -np.pi:
        phase[0] += 2 * np.pi
    return np.degrees(np.unwrap(phase))


def response_at(freq, h, f0):
    freq, h = _ascending(freq, np.asarray(h, dtype=complex))
    gain = _log_interp(freq, db(h), f0)
    phase = _log_interp(freq, _phase_from_start(h), f0)
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def phase_margin(freq, loop_gain):
    freq, loop_gain = _ascending(freq, np.asarray(loop_gain, dtype=complex))
    gain = db(loop_gain)
    phase = _phase_from_start(loop_gain)

    if gain[0] < 0:
        raise ValueError(
            f"loop gain is {gain[0]:.2f} dB at {freq[0]:g} Hz, below 0 dB from the start"
        )
    below = np.nonzero(gain < 0)[0]
    if len(below) == 0:
        raise ValueError(f"loop gain never falls below 0 dB up to {freq[-1]:g} Hz")

    # Crossover in log f
    after = below[0]
    before = after - 1
    log_freq = np.log10(freq[[before, after]])
    fraction = gain[before] / (gain[before] - gain[after])
    log_crossover = log_freq[0] + fraction * (log_freq[1] - log_freq[0])
    crossover_phase = phase[before] + fraction * (phase[after] - phase[before])
    return Margin(float(180 + crossover_phase), float(10 ** log_crossover))


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from the voltage and the current return ratios taken at one point
    (Middlebrook's double injection): T = (Tv Ti - 1) / (Tv + Ti + 2). It needs no model of
    the impedances on either side of the point, and it is exact where nothing is carried
    back across the point against the loop's direction."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError(f"voltage ratio has {tv.shape} points but current ratio has {ti.shape}")
    return (tv * ti - 1) / (tv + ti + 2)


def worst_margin(sweeps):
    if isinstance(sweeps, dict):
        sweeps = [(label, freq, loop_gain) for label, (freq, loop_gain) in sweeps.items()]
    if len(sweeps) == 0:
        raise ValueError("no sweeps given")

    results = []
    for label, freq, loop_gain in sweeps:
        try:
            results.append((label, phase_margin(freq, loop_gain)))
        except ValueError as error:
            raise ValueError(f"sweep {label!r}: {error}") from None

    # Ties go to the lowest label text so that the answer is the same in any order.
    return min(results, key=lambda item: (item[1].margin_deg, str(item[0])))
