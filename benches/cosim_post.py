#!/usr/bin/env python3
"""AGOLF cosim: shift_db from the code-0 and code-31 states of benches/cosim.sp, with the pins' word, settling and both common modes checked in each state."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, read_wrdata  # noqa: E402
from meas.steps import logic_word, two_windows  # noqa: E402

TONE_HZ, TONE_PEAK = 1e6, 70.86e-3     # -26 dBV differential rms
PERIODS = 1
PINS = ["atb_en2", "atb_en1", "atb_en0", "test_en", "d4", "d3", "d2", "d1", "d0"]
CM_WINDOW_V = 0.02
SETTLED_DB = 0.05
SETTLED_V = 0.002

# Each state is judged on two 1 us windows from its start, at least 3 us after
# its frame committed. Word: atb_en[2:0], test_en, code[4:0].
STATES = [
    ("code0", 4e-6, 0b000_0_00000, True),
    ("code31", 10e-6, 0b000_0_11111, True),
    ("test", 15e-6, 0b001_1_11111, False),
    ("normal", 21e-6, 0b000_0_11111, True),
]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.30"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(work / "cosim.txt")
    t = data["time"]
    vout = data["v(outp)"] - data["v(outn)"]
    commons = {
        "cm1": (data["v(xdut.xbq.v1p)"] + data["v(xdut.xbq.v1n)"]) / 2,
        "cm2": (data["v(outp)"] + data["v(outn)"]) / 2,
    }
    atb_cm = (data["v(atbp)"] + data["v(atbn)"]) / 2
    span = PERIODS / TONE_HZ
    problems, gains = [], {}

    for name, start, expected, with_tone in STATES:
        word = logic_word(t, [data[f"v({pin})"] for pin in PINS], start, start + 2 * span, vdd)
        print(f"state {name}: pins {word:09b}, expected {expected:09b}")
        if word != expected:
            problems.append(f"state {name}: the pins carry {word:09b}, not {expected:09b}")

        # COMMON MODES
        for label, wave in commons.items():
            first, second = (value.real for value in two_windows(t, wave, 0.0, start, TONE_HZ, PERIODS))
            print(f"{label}_v = {second:.5f}")
            if abs(second - first) > SETTLED_V:
                problems.append(f"state {name}: {label} moved {1e3 * (second - first):.2f} mV between windows")
            if abs(second - vcm) > CM_WINDOW_V:
                problems.append(f"state {name}: {label} is {second:.4f} V, more than 20 mV from VCM")
        if name == "test":
            _, atb = (value.real for value in two_windows(t, atb_cm, 0.0, start, TONE_HZ, PERIODS))
            print(f"state test: test bus common mode {atb:.5f} V")
            if abs(atb - vcm) > CM_WINDOW_V:
                problems.append(f"state test: the test bus sits at {atb:.4f} V, not on the outputs")

        # TONE
        if with_tone:
            first, second = two_windows(t, vout, TONE_HZ, start, TONE_HZ, PERIODS)
            gain, change = (20 * math.log10(abs(second) / TONE_PEAK),
                            20 * math.log10(abs(second) / abs(first)))
            gains[name] = gain
            print(f"state {name}: 1 MHz gain {gain:.4f} dB, {change:+.4f} dB from the window before")
            if abs(change) > SETTLED_DB:
                problems.append(f"state {name}: the 1 MHz gain moved {change:+.3f} dB between windows")

    back = gains["normal"] - gains["code31"]
    print(f"code 31 after the test mode: {back:+.4f} dB from before it")
    if abs(back) > SETTLED_DB:
        problems.append(f"normal mode after the test mode differs by {back:+.3f} dB at code 31")

    if problems:
        for problem in problems:
            print(f"cosim: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"gain0_db = {gains['code0']:.4f}")
    print(f"gain31_db = {gains['code31']:.4f}")
    print(f"shift_db = {gains['code0'] - gains['code31']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"cosim post failed: {err}", file=sys.stderr)
        sys.exit(1)
