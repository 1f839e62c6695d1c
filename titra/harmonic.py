"""Single-frequency measurements on transient waveforms.

Simulator time steps are not uniform, so every measurement first resamples
the waveform with a cubic spline onto a uniform grid spanning a whole number
of cycles, where the discrete Fourier sum is exact for all harmonics below
half the grid rate.
"""

import math

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

from titra import InputError

MIN_CYCLES = 4
MIN_POINTS_PER_CYCLE = 32
MAX_POINTS_PER_CYCLE = 4096


class MeasurementError(InputError):
    pass


def clean_samples(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if np.iscomplexobj(x):
        raise MeasurementError("waveform is complex; a transient waveform must be real")
    x = x.astype(float)
    if t.ndim != 1 or x.ndim != 1 or t.size != x.size:
        raise MeasurementError(f"time and waveform arrays differ in shape ({t.shape} and {x.shape})")
    if t.size < 2:
        raise MeasurementError(f"waveform has {t.size} samples; at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("waveform holds non-finite samples")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasurementError("time does not increase monotonically")
    # ngspice repeats a time point at some breakpoints; keep the later sample
    keep = np.append(step > 0, True)
    return t[keep], x[keep]


def require_cover(t, t_start, t_stop, what="window"):
    if not t_stop > t_start:
        raise MeasurementError(f"{what} [{t_start:.6g}, {t_stop:.6g}] s is empty")
    tolerance = 1e-9 * max(abs(t_start), abs(t_stop), t_stop - t_start)
    if t[0] > t_start + tolerance or t[-1] < t_stop - tolerance:
        raise MeasurementError(
            f"samples span [{t[0]:.6g}, {t[-1]:.6g}] s and do not cover the {what} "
            f"[{t_start:.6g}, {t_stop:.6g}] s"
        )


def window_samples(t, x, t_start, t_stop):
    """Samples inside the window, with both ends added by linear interpolation."""
    t, x = clean_samples(t, x)
    require_cover(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    ends = np.interp([t_start, t_stop], t, x)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([ends[0]], x[inside], [ends[1]]))
    return times, values


def window_mean(t, x, t_start, t_stop):
    times, values = window_samples(t, x, t_start, t_stop)
    return float(trapezoid(values, times) / (t_stop - t_start))


def uniform_cycles(t, x, f, t_start, t_stop):
    """Uniform samples over the last whole cycles of f that fit in the window."""
    if not f > 0:
        raise MeasurementError(f"frequency {f} Hz is not positive")
    t, x = clean_samples(t, x)
    require_cover(t, t_start, t_stop)
    period = 1.0 / f
    cycles = math.floor((t_stop - t_start) * f + 1e-9)
    if cycles < MIN_CYCLES:
        raise MeasurementError(
            f"only {cycles} cycles of {f:.6g} Hz fit in [{t_start:.6g}, {t_stop:.6g}] s; "
            f"at least {MIN_CYCLES} are needed"
        )
    begin = t_stop - cycles * period
    native = np.count_nonzero((t >= begin) & (t <= t_stop)) / cycles
    per_cycle = int(min(MAX_POINTS_PER_CYCLE, max(MIN_POINTS_PER_CYCLE, math.ceil(native))))
    grid = begin + np.arange(cycles * per_cycle) * (period / per_cycle)
    grid = np.clip(grid, t[0], t[-1])

    first = max(0, int(np.searchsorted(t, begin, side="right")) - 1)
    last = min(t.size, int(np.searchsorted(t, t_stop, side="left")) + 1)
    if last - first >= 4:
        values = CubicSpline(t[first:last], x[first:last])(grid)
    else:
        values = np.interp(grid, t, x)
    return grid, values


def phasor(t, x, f, t_start, t_stop):
    """Complex peak amplitude of frequency f, phase relative to cos(2 pi f t)."""
    grid, values = uniform_cycles(t, x, f, t_start, t_stop)
    return complex(2.0 * np.mean(values * np.exp(-2j * np.pi * f * grid)))


def average(t, x, f, t_start, t_stop):
    """Mean over the same whole cycles of f that phasor() uses."""
    grid, values = uniform_cycles(t, x, f, t_start, t_stop)
    return float(np.mean(values))
