"""Mismatch between two channels' complex .ac responses over a band, and the image rejection it leaves."""

import math

import numpy as np

from . import MeasError

# The band's edges rarely fall on grid points, so the gain and phase of H_Q / H_I
# are read there by straight lines in log f, and the points between are taken as
# they are. The phase is unwrapped along the whole sweep from its lowest point,
# so a channel that turns through 180 degrees or more is read as such and not
# folded back near zero.


def _check_pair(freq, h_i, h_q):
    freq = np.asarray(freq, dtype=float)
    h_i = np.asarray(h_i, dtype=complex)
    h_q = np.asarray(h_q, dtype=complex)
    if freq.ndim != 1 or freq.shape != h_i.shape or freq.shape != h_q.shape:
        raise MeasError(f"frequency and responses differ in shape: {freq.shape}, {h_i.shape}, {h_q.shape}")
    if freq.size < 2:
        raise MeasError("response has fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h_i)) and np.all(np.isfinite(h_q))):
        raise MeasError("response holds NaN or inf")
    if freq[0] <= 0:
        raise MeasError(f"frequencies must be positive for log interpolation, first is {freq[0]!r}")
    if np.any(np.diff(freq) <= 0):
        raise MeasError("frequencies are not strictly increasing")
    if np.any(h_i == 0) or np.any(h_q == 0):
        raise MeasError("a response is exactly zero, so the ratio has no phase")
    return freq, h_i, h_q


def band_mismatch(freq, h_i, h_q, f_lo=100e3, f_hi=1e6):
    """(largest |G_I - G_Q| in dB, largest |phase_I - phase_Q| in degrees) over [f_lo, f_hi]."""
    freq, h_i, h_q = _check_pair(freq, h_i, h_q)
    if not (0 < f_lo < f_hi):
        raise MeasError(f"band must satisfy 0 < f_lo < f_hi, got {f_lo!r}..{f_hi!r}")
    if np.all(np.isreal(h_i)) and np.all(np.isreal(h_q)):
        raise MeasError("both responses are real: write the complex .ac vectors, not their magnitudes")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise MeasError(f"data cover {freq[0]!r}..{freq[-1]!r} Hz, the band needs {f_lo!r}..{f_hi!r} Hz")

    ratio = h_q / h_i
    phase = np.unwrap(np.angle(ratio))
    gain = 20 * np.log10(np.abs(ratio))

    logf = np.log(freq)
    edges = np.log([f_lo, f_hi])
    inside = (freq > f_lo) & (freq < f_hi)
    gain_band = np.concatenate((np.interp(edges, logf, gain), gain[inside]))
    phase_band = np.concatenate((np.interp(edges, logf, phase), phase[inside]))
    return float(np.max(np.abs(gain_band))), float(np.degrees(np.max(np.abs(phase_band))))


def image_rejection_db(gain_db, phase_deg):
    """Image rejection of a quadrature pair whose amplitudes differ by gain_db and phases by phase_deg."""
    if not (math.isfinite(gain_db) and math.isfinite(phase_deg)):
        raise MeasError(f"mismatch must be finite, got {gain_db!r} dB and {phase_deg!r} deg")
    g = 10 ** (gain_db / 20)
    s = math.sin(math.radians(phase_deg) / 2)
    # 1 -/+ 2g cos(p) + g^2, written so that a near match does not cancel to zero
    wanted = (1 + g) ** 2 - 4 * g * s * s
    image = (1 - g) ** 2 + 4 * g * s * s
    if image <= 0:
        raise MeasError("the channels match exactly, so the image rejection is unbounded")
    return 10 * math.log10(wanted / image)
