#!/usr/bin/env python3
"""Draws doc/noise_tt.png from the response bench's noise sweep at tt (extracted leaf cells, make plots)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/agolf.sim.response/spec/response/tt"


def main():
    d = read_wrdata(RUN / "noise_code14.txt")
    f, vn = d["frequency"].real, d["vn_nv"].real
    if f.size < 10 or not np.all(np.isfinite(vn)):
        raise MeasError("noise sweep is short or holds NaN")
    at_200k = float(np.interp(200e3, f, vn))

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.loglog(f, vn, label=f"code 14: {at_200k:.1f} nV/rtHz at 200 kHz")
    ax.axhline(40, color="grey", lw=0.6, ls=":")
    ax.axvline(200e3, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="upper right")
    ax.set_title("AGOLF input noise, extracted leaf cells, tt 1.2 V 27 C (bench response)", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/noise_tt.png")


if __name__ == "__main__":
    main()
