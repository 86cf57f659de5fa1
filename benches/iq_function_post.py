#!/usr/bin/env python3
"""AGOLF iq_function: gain of each channel of the pair at 200 kHz over 10..15 us, with the written word on the controller's pins."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, read_wrdata, tone  # noqa: E402
from meas.steps import logic_word  # noqa: E402

TONE_HZ, TONE_PEAK = 200e3, 70.86e-3        # -26 dBV differential rms
START, BASE_HZ, PERIODS = 10e-6, 200e3, 1
PINS = ["atb_en5", "atb_en4", "atb_en3", "atb_en2", "atb_en1", "atb_en0",
        "test_en", "d4", "d3", "d2", "d1", "d0"]
WRITTEN_WORD = 0b000000_0_01101     # frame 0 1 00 01101: normal mode, bus open, code 13
CHANNELS = [("I", "outip", "outin"), ("Q", "outqp", "outqn")]


def main():
    data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "iq_function.txt")
    t = data["time"]
    word = logic_word(t, [data[f"v({pin})"] for pin in PINS], START, START + PERIODS / BASE_HZ,
                      float(os.environ["SIGNOFF_VDD"]))
    print(f"pins atb_en[5:0], test_en, code[4:0]: {word:012b}, written {WRITTEN_WORD:012b}")
    if word != WRITTEN_WORD:
        raise MeasError(f"the controller's pins carry {word:012b}, not the written word {WRITTEN_WORD:012b}")

    # GAIN OF EACH CHANNEL
    for name, plus, minus in CHANNELS:
        vout = data[f"v({plus})"] - data[f"v({minus})"]
        gain = 20 * math.log10(abs(tone(t, vout, TONE_HZ, START, BASE_HZ, PERIODS)) / TONE_PEAK)
        print(f"channel {name}: 200 kHz gain {gain:.4f} dB")
        print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"iq_function post failed: {err}", file=sys.stderr)
        sys.exit(1)
