"""Out-of-band IIP3: the IM3 product at |2 f1 - f2| referred to the input through the gain there."""

import math

import numpy as np

from . import MeasError
from .tones import tone, dbv

# As in iip3.py, a product under 1e-6 of the swing is numerical, not a level.
FLOOR = 1e-6


def iip3_oob_dbv(t, vout, f1, f2, pin_dbv, gain_db, t0, fbase, periods):
    """Dict with iip3_oob_dbv for tones f1 and f2 of pin_dbv each, given the filter's gain at the product."""
    if not (math.isfinite(pin_dbv) and math.isfinite(gain_db)):
        raise MeasError(f"input level and gain must be finite, got {pin_dbv!r} and {gain_db!r}")
    f1, f2 = sorted((float(f1), float(f2)))
    if not (0 < f1 < f2):
        raise MeasError(f"two distinct positive tones needed, got {f1!r} and {f2!r} Hz")
    f_im3 = abs(2 * f1 - f2)
    if not 0 < f_im3 < f1:
        raise MeasError(f"|2 f1 - f2| = {f_im3!r} Hz does not lie below both tones")
    tone(t, vout, f1, t0, fbase, periods)     # window and coherence checks for the tones
    tone(t, vout, f2, t0, fbase, periods)
    vout = np.asarray(vout, dtype=float)
    swing = float(np.max(np.abs(vout - np.mean(vout))))
    product = tone(t, vout, f_im3, t0, fbase, periods)
    if not abs(product) > FLOOR * swing:
        raise MeasError(f"IM3 at {f_im3:.6g} Hz is {abs(product):.3g} V peak, under the numerical "
                        f"floor ({FLOOR:g} of the {swing:.3g} V swing)")
    im3_out = dbv(product)
    im3_in = im3_out - gain_db
    return {
        "iip3_oob_dbv": pin_dbv + (pin_dbv - im3_in) / 2,
        "im3_out_dbv": im3_out,
        "im3_in_dbv": im3_in,
        "f_im3_hz": f_im3,
    }
