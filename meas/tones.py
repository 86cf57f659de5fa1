"""Coherent tone amplitudes from a transient on ngspice's non-uniform time points."""

import math

import numpy as np

from . import MeasError

# The waveform is read as straight lines between its points, resampled on a
# uniform grid over whole periods of fbase, and each tone is one DFT bin, so no
# other multiple of fbase leaks into it. Straight lines through points h apart
# pass a tone as sinc(f h)^2, -0.07 dB at 20 points a period, so a coarser
# waveform is refused.
POINTS_PER_PERIOD = 64
MIN_POINTS = 4096
MAX_STEP_PER_PERIOD = 1 / 20


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError(f"time and waveform differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time does not strictly increase")
    return t, v


def _whole_periods(f, fbase, periods):
    """(f/fbase, periods) as whole numbers; MeasError when they are not."""
    if not (fbase > 0 and math.isfinite(fbase)):
        raise MeasError(f"fbase must be a positive frequency, got {fbase!r}")
    if not (f >= 0 and math.isfinite(f)):
        raise MeasError(f"tone frequency must be >= 0, got {f!r}")
    k = f / fbase
    if abs(k - round(k)) > 1e-9 * max(1.0, k):
        raise MeasError(f"not coherent: {f!r} Hz is not a whole multiple of fbase {fbase!r} Hz")
    if not (periods >= 1 and float(periods) == int(periods)):
        raise MeasError(f"periods must be a whole number >= 1, got {periods!r} (not whole periods)")
    return int(round(k)), int(periods)


def tone(t, v, f, t0, fbase, periods):
    """Complex peak amplitude at f over [t0, t0 + periods/fbase], phase referred to t = 0."""
    t, v = _check_wave(t, v)
    k, periods = _whole_periods(f, fbase, periods)
    span = periods / fbase
    t1 = t0 + span
    tol = 1e-7 * (abs(t0) + span)          # ngspice prints its time points rounded
    if t[0] > t0 + tol or t[-1] < t1 - tol:
        raise MeasError(f"truncated: data cover {t[0]:.9g}..{t[-1]:.9g} s, the window of "
                        f"{periods} whole periods needs {t0:.9g}..{t1:.9g} s")
    first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, t1, side="left")), t.size - 1)
    longest = float(np.max(np.diff(t[first:last + 1])))
    if f > 0 and longest * f > MAX_STEP_PER_PERIOD:
        raise MeasError(f"waveform too coarse for {f:.6g} Hz: a step of {longest:.3g} s is "
                        f"{longest * f:.3f} period (at most {MAX_STEP_PER_PERIOD} allowed)")

    cycles = k * periods
    n = max(MIN_POINTS, POINTS_PER_PERIOD * cycles, 2 * (last - first))
    tn = t0 + span * np.arange(n) / n
    vn = np.interp(tn, t, v.real) + (1j * np.interp(tn, t, v.imag) if np.iscomplexobj(v) else 0)
    phasor = np.exp(-2j * math.pi * f * tn)
    if k == 0:
        return complex(np.mean(vn))
    return complex(2.0 / n * np.sum(vn * phasor))


def dbv(a):
    """Peak amplitude to dBV rms; -inf for 0."""
    mag = abs(a)
    if mag == 0:
        return float("-inf")
    return 20.0 * math.log10(mag / math.sqrt(2.0))
