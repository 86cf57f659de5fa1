"""Gain and cut-off of an .ac magnitude response, straight lines in log f between points."""

import math

import numpy as np

from . import MeasError


def _check_response(freq, mag_db):
    freq = np.asarray(freq, dtype=float)
    mag_db = np.asarray(mag_db, dtype=float)
    if freq.ndim != 1 or freq.shape != mag_db.shape:
        raise MeasError(f"frequency and magnitude differ in shape: {freq.shape} and {mag_db.shape}")
    if freq.size < 2:
        raise MeasError("response has fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag_db))):
        raise MeasError("response holds NaN or inf")
    if freq[0] <= 0:
        raise MeasError(f"frequencies must be positive for log interpolation, first is {freq[0]!r}")
    if np.any(np.diff(freq) <= 0):
        raise MeasError("frequencies are not strictly increasing")
    return freq, mag_db


def gain_db_at(freq, mag_db, f):
    """mag_db at f, interpolated in log f; f must lie inside the data."""
    freq, mag_db = _check_response(freq, mag_db)
    if not (freq[0] <= f <= freq[-1]):
        raise MeasError(f"{f!r} Hz is outside the data, {freq[0]!r}..{freq[-1]!r} Hz")
    return float(np.interp(math.log(f), np.log(freq), mag_db))


def cutoff_hz(freq, mag_db, ref_freq=100e3, drop_db=3.0103):
    """First frequency above ref_freq where mag_db has fallen drop_db below its value there."""
    freq, mag_db = _check_response(freq, mag_db)
    if not drop_db > 0:
        raise MeasError(f"drop_db must be positive, got {drop_db!r}")
    if freq[0] > ref_freq:
        raise MeasError(f"data start at {freq[0]!r} Hz, above the reference {ref_freq!r} Hz")
    ref = gain_db_at(freq, mag_db, ref_freq)
    target = ref - drop_db
    above = freq > ref_freq
    f = np.concatenate(([ref_freq], freq[above]))
    g = np.concatenate(([ref], mag_db[above]))
    fallen = np.nonzero(g <= target)[0]
    if fallen.size == 0:
        raise MeasError(f"response never falls {drop_db} dB below its {ref:.4g} dB at {ref_freq!r} Hz "
                        f"(up to {freq[-1]!r} Hz)")
    b = int(fallen[0])
    a = b - 1
    x = (target - g[a]) / (g[b] - g[a])
    return float(math.exp(math.log(f[a]) + x * (math.log(f[b]) - math.log(f[a]))))
