"""In-band IIP3 from a two-tone transient, each IM3 product referred to its nearer tone."""

import math

import numpy as np

from . import MeasError
from .tones import tone, dbv

# Under 1e-6 of the swing (-120 dB) the straight lines between the simulator's
# points and its tolerances make the level, so a product there is only a bound.
FLOOR = 1e-6


def iip3_dbv(t, vout, f1, f2, pin_dbv, t0, fbase, periods):
    """Dict of IIP3 figures in dBV for tones f1 and f2 of pin_dbv each; iip3_dbv is the lower."""
    if not math.isfinite(pin_dbv):
        raise MeasError(f"input level must be finite, got {pin_dbv!r}")
    fl, fh = sorted((float(f1), float(f2)))
    if not fl > 0 or fl == fh:
        raise MeasError(f"two distinct positive tones needed, got {f1!r} and {f2!r} Hz")
    f_im3_low, f_im3_high = 2 * fl - fh, 2 * fh - fl
    if not f_im3_low > 0:
        raise MeasError(f"2*f_low - f_high = {f_im3_low!r} Hz is not a positive frequency")

    vout = np.asarray(vout)
    if not np.all(np.isfinite(vout)):
        raise MeasError("waveform holds NaN or inf")
    swing = float(np.max(np.abs(vout - np.mean(vout)))) if vout.size else 0.0
    if not swing > 1e-12 * float(np.max(np.abs(vout), initial=0.0)):
        raise MeasError("the waveform is flat: nothing there to measure (wrong node?)")
    floor = FLOOR * swing

    def level(f, name):
        a = tone(t, vout, f, t0, fbase, periods)
        if not abs(a) > floor:
            raise MeasError(f"{name} at {f:.6g} Hz is {abs(a):.3g} V peak, at the numerical floor "
                            f"({FLOOR:g} of the {swing:.3g} V swing): nothing there to measure")
        return dbv(a)

    tone_low, tone_high = level(fl, "tone"), level(fh, "tone")
    floor_dbv = dbv(floor)

    def product(f, tone_dbv):
        """(IM3 level, IIP3, measured); under the floor, the floor and a lower bound."""
        a = tone(t, vout, f, t0, fbase, periods)
        if abs(a) > floor:
            return dbv(a), pin_dbv + (tone_dbv - dbv(a)) / 2, True
        return floor_dbv, pin_dbv + (tone_dbv - floor_dbv) / 2, False

    im3_low, iip3_low, seen_low = product(f_im3_low, tone_low)
    im3_high, iip3_high, seen_high = product(f_im3_high, tone_high)
    if not (seen_low or seen_high):
        raise MeasError(f"both IM3 products lie under the numerical floor ({FLOOR:g} of the "
                        f"{swing:.3g} V swing): nothing there to measure")
    if not seen_low and iip3_low < iip3_high:
        raise MeasError(f"IM3 at {f_im3_low:.6g} Hz lies under the numerical floor and its IIP3 "
                        f"bound {iip3_low:.2f} dBV does not clear the other's {iip3_high:.2f} dBV")
    if not seen_high and iip3_high < iip3_low:
        raise MeasError(f"IM3 at {f_im3_high:.6g} Hz lies under the numerical floor and its IIP3 "
                        f"bound {iip3_high:.2f} dBV does not clear the other's {iip3_low:.2f} dBV")
    return {
        "iip3_dbv": min(iip3_low, iip3_high),
        "im3_low_measured": float(seen_low),
        "im3_high_measured": float(seen_high),
        "iip3_low_dbv": iip3_low,
        "iip3_high_dbv": iip3_high,
        "tone_low_dbv": tone_low,
        "tone_high_dbv": tone_high,
        "im3_low_dbv": im3_low,
        "im3_high_dbv": im3_high,
        "f_low_hz": fl,
        "f_high_hz": fh,
        "f_im3_low_hz": f_im3_low,
        "f_im3_high_hz": f_im3_high,
    }
