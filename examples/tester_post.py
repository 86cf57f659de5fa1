#!/usr/bin/env python3
"""Figures of the tester's read from examples/agolf_top_tester_tt.sp, run in the current folder."""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.tones import tone  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

ATONE_V = 0.05                 # the deck's atone
TFRAME_S = 8e-6                # the deck's tframe
SETTLED = 1e-3                 # a window within 0.1% of the settled amplitude
STEP_S = 50e-9


def bus(path):
    data = read_wrdata(Path(path))
    return data["time"], data["v(atbp)"] - data["v(atbn)"]


def settled_from(t, v, f, start, end, reference):
    """First window start after start from which every one-period window up to end is settled."""
    first = None
    t0 = start
    while t0 + 1 / f <= end + 1e-12:
        amplitude = abs(tone(t, v, f, t0, f, 1))
        if abs(amplitude / reference - 1) > SETTLED:
            first = None
        elif first is None:
            first = t0
        t0 += STEP_S
    if first is None:
        raise MeasError(f"the {f:.6g} Hz read never settled between {start:.3g} and {end:.3g} s")
    return first - start


def main():
    t, v = bus("tester_1meg.txt")
    before = abs(tone(t, v, 1e6, 4e-6, 1e6, 4))          # code 14, 4 to 8 us
    after = abs(tone(t, v, 1e6, 12e-6, 1e6, 4))          # code 15, 12 to 16 us
    settle_tone = settled_from(t, v, 1e6, 0.0, TFRAME_S, before)
    settle_frame = settled_from(t, v, 1e6, TFRAME_S, 16e-6, after)

    t, v = bus("tester_100k.txt")
    low = abs(tone(t, v, 1e5, 5e-6, 1e5, 2))             # 5 to 25 us

    print(f"atb_100k_mv = {low * 1e3:.4f}")
    print(f"atb_1meg_mv = {before * 1e3:.4f}")
    print(f"ratio_tran_db = {20 * math.log10(before / low):.4f}")
    print(f"tone_atb_tran_db = {20 * math.log10(low / ATONE_V):.4f}")
    print(f"settle_tone_us = {settle_tone * 1e6:.2f}")
    print(f"settle_frame_us = {settle_frame * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError, OSError) as err:
        print(f"tester_post failed: {err}", file=sys.stderr)
        sys.exit(1)
