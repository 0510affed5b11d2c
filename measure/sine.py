import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

MIN_SAMPLES_PER_CYCLE = 8


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float  # radians, v = amplitude * sin(2 pi f t + phase) + offset
    offset: float
    rms_residual: float


@dataclass(frozen=True)
class QuadratureError:
    gain_error: float  # A_Q / A_I - 1
    phase_error: float  # radians, Q leading I by exactly 90 degrees is zero
    irr_db: float
    i: SineFit
    q: SineFit

    @property
    def phase_error_deg(self):
        return math.degrees(self.phase_error)


# INPUT CHECKS

def _as_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but signal has {v.size}")
    if t.size < 4:
        raise ValueError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _check_frequency(freq):
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency {freq} is not positive")


def _check_sampling(t, freq):
    if np.max(np.diff(t)) > 1.0 / (MIN_SAMPLES_PER_CYCLE * freq):
        raise ValueError(
            f"time step {np.max(np.diff(t)):.3g} s is coarser than "
            f"1/{MIN_SAMPLES_PER_CYCLE} of a {freq:.6g} Hz cycle")


# FITTING

def _trapezoid_weights(t):
    weights = np.empty_like(t)
    steps = np.diff(t)
    weights[0] = steps[0] / 2
    weights[-1] = steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    return weights


def _fit(t, v, freq):
    # Weighting each sample by its share of the time axis makes the fit the continuous least-squares
    # fit, so an uneven simulator time step does not bias it and whole cycles reject harmonics.
    omega = 2 * math.pi * freq
    weights = np.sqrt(_trapezoid_weights(t))
    phase = omega * (t - t[0])
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t)])
    coefficients, *_ = linalg.lstsq(basis * weights[:, None], v * weights)
    sine, cosine, offset = coefficients
    residual = v - basis @ coefficients
    rms = math.sqrt(np.sum(weights ** 2 * residual ** 2) / (t[-1] - t[0]))

    # refer the phase to t = 0
    phase_at_start = math.atan2(cosine, sine)
    phase_at_zero = phase_at_start - omega * t[0]
    return SineFit(
        amplitude=math.hypot(sine, cosine),
        phase=math.remainder(phase_at_zero, 2 * math.pi),
        offset=float(offset),
        rms_residual=rms,
    )


def time_window(t, v, start, stop):
    # Add samples interpolated exactly at the window edges, so the window spans whole cycles.
    first = np.searchsorted(t, start, side="right")
    last = np.searchsorted(t, stop, side="left")
    t_window = np.concatenate(([start], t[first:last], [stop]))
    v_window = np.concatenate(([np.interp(start, t, v)], v[first:last], [np.interp(stop, t, v)]))
    return t_window, v_window


def time_mean(t, v):
    t, v = _as_trace(t, v)
    return float(np.sum(_trapezoid_weights(t) * v) / (t[-1] - t[0]))


def fit_sine(t, v, freq):
    t, v = _as_trace(t, v)
    _check_frequency(freq)
    cycles = (t[-1] - t[0]) * freq
    if cycles < 2 * (1 - 1e-9):
        raise ValueError(f"record spans {cycles:.3g} cycles, at least 2 are needed")
    _check_sampling(t, freq)
    return _fit(t, v, freq)


def wrap_degrees(angle):
    return 180.0 - (180.0 - angle) % 360.0


def irr_db(gain_error, phase_error):
    return 10 * math.log10(4 / (gain_error ** 2 + phase_error ** 2))


def quadrature_error(t, i, q, freq):
    fit_i = fit_sine(t, i, freq)
    fit_q = fit_sine(t, q, freq)
    if fit_i.amplitude == 0:
        raise ValueError("I has zero amplitude")
    gain_error = fit_q.amplitude / fit_i.amplitude - 1
    phase_error = math.radians(wrap_degrees(math.degrees(fit_q.phase - fit_i.phase) - 90.0))
    if gain_error == 0 and phase_error == 0:
        raise ValueError("I and Q are in exact quadrature, IRR is unbounded")
    return QuadratureError(gain_error, phase_error, irr_db(gain_error, phase_error), fit_i, fit_q)


# CYCLE BY CYCLE

def cycle_amplitudes(t, v, freq, start=None, stop=None):
    t, v = _as_trace(t, v)
    _check_frequency(freq)
    start = t[0] if start is None else max(start, t[0])
    stop = t[-1] if stop is None else min(stop, t[-1])
    _check_sampling(time_window(t, v, start, stop)[0], freq)
    period = 1.0 / freq
    count = max(int(math.floor((stop - start) * freq * (1 + 1e-9))), 0)
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.empty(count)
    for k, end in enumerate(ends):
        t_cycle, v_cycle = time_window(t, v, end - period, end)
        amplitudes[k] = _fit(t_cycle, v_cycle, freq).amplitude
    return ends, amplitudes


def _segments(freq_of_t, t_start, t_stop):
    if np.ndim(freq_of_t) == 0:
        return [(t_start, t_stop, float(freq_of_t))]
    steps = sorted((float(time), float(freq)) for time, freq in freq_of_t)
    if steps[0][0] > t_start:
        raise ValueError(f"no frequency given at t_start = {t_start:g} s")
    segments = []
    for k, (time, freq) in enumerate(steps):
        end = steps[k + 1][0] if k + 1 < len(steps) else t_stop
        begin = max(time, t_start)
        end = min(end, t_stop)
        if end > begin:
            segments.append((begin, end, freq))
    return segments


def amplitude_error_db(t, i, q, freq_of_t, t_start, t_stop=None):
    """Cycle centres and |20 log10(A_Q/A_I)| of each whole cycle from t_start.

    freq_of_t is a frequency, or (time, frequency) steps; cycles restart at each step.
    A cycle in which either amplitude is zero has an infinite error.
    """
    t = np.asarray(t, dtype=float)
    t_stop = t[-1] if t_stop is None else min(t_stop, t[-1])
    centres, errors = [], []
    for begin, end, freq in _segments(freq_of_t, t_start, t_stop):
        ends, amplitude_i = cycle_amplitudes(t, i, freq, begin, end)
        _, amplitude_q = cycle_amplitudes(t, q, freq, begin, end)
        with np.errstate(divide="ignore", invalid="ignore"):
            error = np.abs(20 * np.log10(amplitude_q / amplitude_i))
        centres.append(ends - 0.5 / freq)
        errors.append(np.where(np.isfinite(error), error, np.inf))
    if not centres:
        raise ValueError("no whole cycle after t_start")
    return np.concatenate(centres), np.concatenate(errors)


def settle_time(t, i, q, freq_of_t, t_start, limit_db=0.2, t_stop=None):
    """Time from t_start until the cycle amplitude error last falls through limit_db.

    The error of each whole cycle is placed at the cycle's centre, and the crossing is interpolated
    between the last cycle outside the limit and the next one. The result is 0 when no cycle from
    t_start on is outside. A trace that ends outside the limit raises ValueError.
    """
    centres, errors = amplitude_error_db(t, i, q, freq_of_t, t_start, t_stop)
    outside = np.flatnonzero(errors > limit_db)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == errors.size - 1:
        raise ValueError(f"amplitude error {errors[-1]:.3g} dB in the last cycle, never settled")
    before, after = errors[last], errors[last + 1]
    if math.isfinite(before):
        fraction = (before - limit_db) / (before - after)
    else:
        fraction = 0.5
    crossing = centres[last] + fraction * (centres[last + 1] - centres[last])
    return max(crossing - t_start, 0.0)
