#!/usr/bin/env python3
"""AGOLF main: gain of the 200 kHz tone and rejection of the 10 MHz blocker over 10..15 us, with the controller's reset word on the pins."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, read_wrdata, tone  # noqa: E402
from meas.steps import logic_word  # noqa: E402

TONE_HZ, TONE_PEAK = 200e3, 70.86e-3        # -26 dBV differential rms
BLOCKER_HZ, BLOCKER_PEAK = 10e6, 141.42e-3  # -20 dBV differential rms
START, BASE_HZ, PERIODS = 10e-6, 200e3, 1
PINS = ["atb_en2", "atb_en1", "atb_en0", "test_en", "d4", "d3", "d2", "d1", "d0"]
RESET_WORD = 0b000_0_01110       # bus open, normal mode, code 14


def main():
    data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "main.txt")
    t = data["time"]
    word = logic_word(t, [data[f"v({pin})"] for pin in PINS], START, START + PERIODS / BASE_HZ,
                      float(os.environ["SIGNOFF_VDD"]))
    if word != RESET_WORD:
        raise MeasError(f"the controller's pins carry {word:09b}, not the reset word {RESET_WORD:09b}")
    vout = data["v(outp)"] - data["v(outn)"]
    signal = abs(tone(t, vout, TONE_HZ, START, BASE_HZ, PERIODS))
    blocker = abs(tone(t, vout, BLOCKER_HZ, START, BASE_HZ, PERIODS))
    gain = 20 * math.log10(signal / TONE_PEAK)
    rejection = gain - 20 * math.log10(blocker / BLOCKER_PEAK)
    print(f"gain_db = {gain:.4f}")
    print(f"rej_db = {rejection:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"main post failed: {err}", file=sys.stderr)
        sys.exit(1)
