"""Settling of the start-up bench's currents and common modes after a supply event."""

import numpy as np

from . import MeasError

FLOOR_A = 5e-6
ITOL = 0.05
VTOL = 0.02


def live_currents(finals, floor=FLOOR_A):
    """The reference currents from a case that must have started, and the names of
    those under the floor (a bias that never started, so no case can settle)."""
    if not finals:
        raise MeasError("no reference currents")
    live = {}
    for name, value in finals.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasError(f"reference current {name} is not a number: {value!r}")
        live[name] = value
    dead = sorted(name for name, value in live.items() if value < floor)
    return live, dead


def settle_time(t, currents, commons, t_event, live, vcm, floor=FLOOR_A,
                itol=ITOL, vtol=VTOL):
    """Seconds from t_event until every current is within itol of its live value
    and every common mode within vtol of vcm, to the end of the record; inf if never."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasError("start-up record: time is not a vector of two or more samples")
    if not currents or not commons:
        raise MeasError("start-up record: no current or no common mode to judge")
    if set(currents) != set(live):
        raise MeasError(f"start-up record: currents {sorted(currents)} and live values "
                        f"{sorted(live)} differ")
    signals = {name: np.asarray(a, dtype=float) for name, a in {**currents, **commons}.items()}
    if any(a.shape != t.shape for a in signals.values()):
        raise MeasError("start-up record: time and signals differ in shape")
    if not all(np.all(np.isfinite(a)) for a in [t, *signals.values()]):
        raise MeasError("start-up record holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasError("start-up record: time does not increase")
    if not t[0] <= t_event < t[-1]:
        raise MeasError(f"event end {t_event!r} s lies outside the record "
                        f"{t[0]!r}..{t[-1]!r} s")
    for name, value in live.items():
        if not (value > 0 and np.isfinite(value)):
            raise MeasError(f"live current {name} must be positive, got {value!r}")

    bad = np.zeros(t.shape, dtype=bool)
    for name, value in live.items():
        bad |= np.abs(signals[name] / value - 1) > itol
    for name in commons:
        bad |= np.abs(signals[name] - vcm) > vtol
    if bad[-1] or any(signals[name][-1] < floor for name in currents):
        return float("inf")
    out = np.nonzero(bad & (t >= t_event))[0]
    if out.size == 0:
        return 0.0
    return float(t[out[-1] + 1] - t_event)
