"""meas.oob: out-of-band IIP3 from synthetic outputs of known IM3 and gain."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import MeasError  # noqa: E402
from meas.oob import iip3_oob_dbv  # noqa: E402

F1, F2, FIM3 = 10e6, 20.2e6, 200e3     # the model bench's tones and their product
FBASE, T0, PERIODS = 200e3, 20e-6, 2
PIN = -26.0


def peak(level_dbv):
    return math.sqrt(2) * 10 ** (level_dbv / 20)


def output(t, im3_dbv, tone_dbv=-60.0):
    """Both tones at tone_dbv, as the filter leaves them, and the product at im3_dbv."""
    return (peak(tone_dbv) * np.sin(2 * math.pi * F1 * t + 0.4)
            + peak(tone_dbv - 6) * np.sin(2 * math.pi * F2 * t - 1.0)
            + peak(im3_dbv) * np.cos(2 * math.pi * FIM3 * t + 2.0))


def grid(end=31e-6, step=1e-9):
    return np.arange(0.0, end, step)


def test_hand_value():
    # IIP3 of 30 dBV: IM3 in = 3 PIN - 2 IIP3 = -138 dBV, and 6 dB of gain gives -132 dBV out
    t = grid()
    res = iip3_oob_dbv(t, output(t, -132.0), F1, F2, PIN, 6.0, T0, FBASE, PERIODS)
    assert res["f_im3_hz"] == pytest.approx(FIM3)
    assert res["iip3_oob_dbv"] == pytest.approx(30.0, abs=0.01)


def test_swapped_tones_give_the_same_figure():
    t = grid()
    v = output(t, -120.0)
    a = iip3_oob_dbv(t, v, F1, F2, PIN, 6.0, T0, FBASE, PERIODS)
    b = iip3_oob_dbv(t, v, F2, F1, PIN, 6.0, T0, FBASE, PERIODS)
    assert a["iip3_oob_dbv"] == pytest.approx(b["iip3_oob_dbv"])


def test_gain_moves_the_figure_by_half():
    t = grid()
    v = output(t, -120.0)
    a = iip3_oob_dbv(t, v, F1, F2, PIN, 6.0, T0, FBASE, PERIODS)
    b = iip3_oob_dbv(t, v, F1, F2, PIN, 0.0, T0, FBASE, PERIODS)
    assert a["iip3_oob_dbv"] - b["iip3_oob_dbv"] == pytest.approx(3.0, abs=1e-6)


def test_truncated_waveform_fails():
    t = grid(end=25e-6)
    with pytest.raises(MeasError, match="truncated"):
        iip3_oob_dbv(t, output(t, -120.0), F1, F2, PIN, 6.0, T0, FBASE, PERIODS)


def test_product_under_the_floor_fails():
    t = grid()
    v = output(t, -120.0, tone_dbv=-60.0) - peak(-120.0) * np.cos(2 * math.pi * FIM3 * t + 2.0)
    with pytest.raises(MeasError, match="floor"):
        iip3_oob_dbv(t, v, F1, F2, PIN, 6.0, T0, FBASE, PERIODS)


def test_incoherent_tone_fails():
    t = grid()
    with pytest.raises(MeasError, match="coherent"):
        iip3_oob_dbv(t, output(t, -120.0), 10.05e6, F2, PIN, 6.0, T0, FBASE, PERIODS)


def test_product_above_a_tone_fails():
    t = grid()
    with pytest.raises(MeasError, match="below both tones"):
        iip3_oob_dbv(t, output(t, -120.0), 10e6, 40e6, PIN, 6.0, T0, FBASE, PERIODS)


def test_nonfinite_gain_fails():
    t = grid()
    with pytest.raises(MeasError, match="finite"):
        iip3_oob_dbv(t, output(t, -120.0), F1, F2, PIN, float("nan"), T0, FBASE, PERIODS)
