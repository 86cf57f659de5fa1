"""Settling of the start-up benches' currents, op-amp ports and common modes after a supply event."""

import numpy as np

from . import MeasError

FLOOR_A = 5e-6      # a core or output current under it is a dead bias
FLOOR_V = 0.2       # an op-amp's LCS or CMC under it is a dead op-amp
ITOL = 0.05
VTOL = 0.02


def live_state(currents, ports=None, floor_a=FLOOR_A, floor_v=FLOOR_V):
    """The reference values from a case that must have started (currents in A, op-amp
    port voltages in V), and the names of those under their floor, which mark a bias
    or an op-amp that never started, so that no case can settle."""
    ports = ports or {}
    if not currents:
        raise MeasError("no reference currents")
    live, dead = {}, []
    for group, floor in ((currents, floor_a), (ports, floor_v)):
        for name, value in group.items():
            value = float(value)
            if not np.isfinite(value):
                raise MeasError(f"reference value {name} is not a number: {value!r}")
            if name in live:
                raise MeasError(f"reference value {name} given twice")
            live[name] = value
            if value < floor:
                dead.append(name)
    return live, sorted(dead)


def settle_time(t, currents, ports, commons, t_event, live, vcm, floor_a=FLOOR_A,
                floor_v=FLOOR_V, itol=ITOL, vtol=VTOL):
    """Seconds from t_event until every current is within itol of its live value, every
    port voltage within vtol of its live value and every common mode within vtol of
    vcm, to the end of the record; inf if never."""
    t = np.asarray(t, dtype=float)
    ports = ports or {}
    commons = commons or {}
    if t.ndim != 1 or t.size < 2:
        raise MeasError("start-up record: time is not a vector of two or more samples")
    if not currents:
        raise MeasError("start-up record: no current to judge")
    if set(currents) | set(ports) != set(live) or set(currents) & set(ports):
        raise MeasError(f"start-up record: signals {sorted([*currents, *ports])} and live "
                        f"values {sorted(live)} differ")
    signals = {name: np.asarray(a, dtype=float)
               for name, a in {**currents, **ports, **commons}.items()}
    if any(a.shape != t.shape for a in signals.values()):
        raise MeasError("start-up record: time and signals differ in shape")
    if not all(np.all(np.isfinite(a)) for a in [t, *signals.values()]):
        raise MeasError("start-up record holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasError("start-up record: time does not increase")
    if not t[0] <= t_event < t[-1]:
        raise MeasError(f"event end {t_event!r} s lies outside the record "
                        f"{t[0]!r}..{t[-1]!r} s")
    for name in currents:
        if not (live[name] > 0 and np.isfinite(live[name])):
            raise MeasError(f"live current {name} must be positive, got {live[name]!r}")

    bad = np.zeros(t.shape, dtype=bool)
    for name in currents:
        bad |= np.abs(signals[name] / live[name] - 1) > itol
    for name in ports:
        bad |= np.abs(signals[name] - live[name]) > vtol
    for name in commons:
        bad |= np.abs(signals[name] - vcm) > vtol
    if (bad[-1] or any(signals[name][-1] < floor_a for name in currents)
            or any(signals[name][-1] < floor_v for name in ports)):
        return float("inf")
    out = np.nonzero(bad & (t >= t_event))[0]
    if out.size == 0:
        return 0.0
    return float(t[out[-1] + 1] - t_event)
