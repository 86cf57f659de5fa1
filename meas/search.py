"""The production tester's search for the tuning code."""

import math

from . import MeasError


def tester_search(ratio_db, bits=5, target_db=-3.0103):
    """(code, ratio) whose ratio_db(code), |H(1 MHz)/H(100 kHz)| in dB, is nearest target_db."""
    if not (bits >= 1 and int(bits) == bits):
        raise MeasError(f"bits must be a whole number >= 1, got {bits!r}")
    bits = int(bits)
    cache = {}

    def measure(code):
        if code not in cache:
            try:
                value = float(ratio_db(code))
            except (TypeError, ValueError) as exc:
                raise MeasError(f"ratio at code {code} is not a number: {exc}") from None
            if not math.isfinite(value):
                raise MeasError(f"ratio at code {code} is {value} (failed measurement)")
            cache[code] = value
        return cache[code]

    # SUCCESSIVE APPROXIMATION
    # A larger code is more capacitance and a lower ratio. A bit is kept while the
    # ratio stays above the target, so the search ends one code short of the best
    # or on it, and the neighbours decide.
    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if measure(trial) > target_db:
            code = trial

    # NEIGHBOURS
    candidates = [c for c in (code, code - 1, code + 1) if 0 <= c < (1 << bits)]
    best = min(candidates, key=lambda c: abs(measure(c) - target_db))
    return best, cache[best]
