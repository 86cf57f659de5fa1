#!/usr/bin/env python3
"""Draws doc/response_tt.png from the response bench's run at tt (extracted leaf cells, make plots)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import read_wrdata  # noqa: E402
from meas.cutoff import cutoff_hz  # noqa: E402

RUN = ROOT / "build/signoff/agolf.sim.response/spec/response/tt"


def main():
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code in (0, 14, 31):
        d = read_wrdata(RUN / f"response_code{code}.txt")
        f, m = d["frequency"].real, d["m"].real
        fc = cutoff_hz(f, m)
        ax.semilogx(f, m, label=f"code {code}: fc {fc / 1e6:.3f} MHz")
    ax.axhline(6.02 - 3.01, color="grey", lw=0.6, ls=":")
    ax.axvline(1e6, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_ylim(-40, 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left")
    ax.set_title("AGOLF main path, extracted leaf cells, tt 1.2 V 27 C (bench response)", fontsize=10)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/response_tt.png")


if __name__ == "__main__":
    main()
