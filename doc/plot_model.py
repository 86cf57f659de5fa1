# Generator of doc/model_vs_transistors.png from the model bench's run at tt (make model-plot).
"""Output spectra of the in-band two-tone: the real-number model against the filter with its leaf cells extracted."""
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import dbv, read_wrdata, tone  # noqa: E402

RUN = ROOT / "build/signoff/agolf.sim.model/spec/model/tt"
T0, FBASE, PERIODS = 20e-6, 100e3, 2
BINS = range(1, 12)


def spectrum(t, v):
    return [dbv(tone(t, v, k * FBASE, T0, FBASE, PERIODS)) for k in BINS]


def main():
    model = np.loadtxt(RUN / "model_inband.txt", skiprows=1)
    spice = read_wrdata(RUN / "iip3.txt")
    freq = np.array([k * FBASE / 1e3 for k in BINS])
    model_db = spectrum(model[:, 0], model[:, 1])
    spice_db = spectrum(spice["time"], spice["v(outp)"] - spice["v(outn)"])
    floor = min(min(model_db), min(spice_db)) - 10

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.vlines(freq - 8, floor, spice_db, color="tab:blue", lw=4, label="transistors (extracted leaf cells)")
    ax.vlines(freq + 8, floor, model_db, color="tab:orange", lw=4, label="model")
    ax.set_ylim(floor, 0)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("differential output (dBV)")
    ax.set_title("Two tones of -26 dBV at 300 and 500 kHz, code 14, tt (model bench)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(ROOT / "doc/model_vs_transistors.png")
    for f, a, b in zip(freq, spice_db, model_db):
        if not (math.isinf(a) or math.isinf(b)):
            print(f"{f:6.0f} kHz  transistors {a:8.2f} dBV  model {b:8.2f} dBV")


if __name__ == "__main__":
    main()
