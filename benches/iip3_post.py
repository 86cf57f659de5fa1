#!/usr/bin/env python3
"""AGOLF iip3: in-band IIP3 and the lowest op-amp output voltage over 20..40 us."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, iip3_dbv, read_wrdata  # noqa: E402

F1, F2, PIN_DBV = 300e3, 500e3, -26.0
T0, FBASE, PERIODS = 20e-6, 100e3, 2
OUTPUTS = ["v(outp)", "v(outn)", "v(xdut.xbq.v1p)", "v(xdut.xbq.v1n)"]


def main():
    data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "iip3.txt")
    t = data["time"]
    res = iip3_dbv(t, data["v(outp)"] - data["v(outn)"], F1, F2, PIN_DBV,
                   T0, FBASE, PERIODS)
    inside = (t >= T0) & (t <= T0 + PERIODS / FBASE)
    if not inside.any():
        raise MeasError("no samples inside the window")
    vmin = min(float(np.min(data[name][inside])) for name in OUTPUTS)
    for key in sorted(res):
        if key != "iip3_dbv":
            print(f"detail {key}: {res[key]:.3f}")
    print(f"iip3_dbv = {res['iip3_dbv']:.3f}")
    print(f"vout_min_v = {vmin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"iip3 post failed: {err}", file=sys.stderr)
        sys.exit(1)
