"""Levels of a transient that steps from state to state: a tone over two windows in a row, and the word on a set of logic pins."""

import math

import numpy as np

from . import MeasError
from .tones import tone

RAIL_MARGIN = 0.1


def two_windows(t, v, f, t0, fbase, periods):
    """Complex peak amplitudes at f over two windows of periods/fbase, the first
    starting at t0 and the second right after it. A level that has settled gives
    the same value twice."""
    span = periods / fbase
    return (tone(t, v, f, t0, fbase, periods),
            tone(t, v, f, t0 + span, fbase, periods))


def logic_word(t, pins, t0, t1, vdd, margin=RAIL_MARGIN):
    """The word on pins (MSB first) over [t0, t1]. Every pin must stay within
    margin*vdd of one rail at every point of the window."""
    t = np.asarray(t, dtype=float)
    if not (vdd > 0 and math.isfinite(vdd)):
        raise MeasError(f"vdd must be a positive voltage, got {vdd!r}")
    if not pins:
        raise MeasError("no logic pins")
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasError("time is not an increasing vector of two or more points")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError(f"truncated: data cover {t[0]:.9g}..{t[-1]:.9g} s, the window "
                        f"needs {t0:.9g}..{t1:.9g} s")
    inside = (t >= t0) & (t <= t1)
    word = 0
    for n, pin in enumerate(pins):
        pin = np.asarray(pin, dtype=float)
        if pin.shape != t.shape:
            raise MeasError(f"pin {n}: {pin.shape} points against {t.shape} of time")
        if not np.all(np.isfinite(pin)):
            raise MeasError(f"pin {n} holds NaN or inf")
        levels = pin[inside]
        low = levels <= margin * vdd
        high = levels >= (1 - margin) * vdd
        if not np.all(low | high):
            worst = float(levels[~(low | high)][0])
            raise MeasError(f"pin {n} is not at a logic level in the window ({worst:.4g} V "
                            f"with vdd {vdd:.4g} V)")
        if np.any(low) and np.any(high):
            raise MeasError(f"pin {n} changes level within the window")
        word = 2 * word + int(high[0])
    return word
