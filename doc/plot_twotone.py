#!/usr/bin/env python3
"""Draws doc/twotone_tt.png from the iip3 bench's run at tt (extracted leaf cells, make plots)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/agolf.sim.iip3/spec/iip3/tt"
T0, SPAN, POINTS = 20e-6, 20e-6, 8192


def main():
    d = read_wrdata(RUN / "iip3.txt")
    t = d["time"].real
    v = (d["v(outp)"] - d["v(outn)"]).real
    if t[-1] < T0 + SPAN * (1 - 1e-6):
        raise MeasError(f"run ends at {t[-1]:.3g} s, before the window's end")

    # Whole periods of 50 kHz on a uniform grid, so each tone and product is one bin.
    tn = T0 + SPAN * np.arange(POINTS) / POINTS
    vn = np.interp(tn, t, v)
    spectrum = np.fft.rfft(vn) * 2 / POINTS
    f = np.fft.rfftfreq(POINTS, SPAN / POINTS)
    level = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-12) / np.sqrt(2))

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    keep = f <= 2e6
    ax.plot(f[keep] / 1e6, level[keep], lw=0.8)
    for f_mark in (100e3, 700e3):
        k = int(round(f_mark * SPAN))
        ax.annotate(f"{level[k]:.1f} dBV", (f[k] / 1e6, level[k]), textcoords="offset points",
                    xytext=(4, 6), fontsize=8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("differential output (dBV rms)")
    ax.set_ylim(-140, 0)
    ax.grid(True, lw=0.3)
    ax.set_title("AGOLF two tones of -26 dBV at 300 and 500 kHz, extracted leaf cells, tt (bench iip3)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/twotone_tt.png")


if __name__ == "__main__":
    main()
