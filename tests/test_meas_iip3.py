"""meas.iip3: two-tone IIP3 from synthetic outputs of known IM3."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import MeasError, dbv, iip3_dbv, read_wrdata, tone  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

F1, F2 = 300e3, 500e3                 # the bench's tones; IM3 at 100 and 700 kHz
FBASE, T0, PERIODS = 100e3, 20e-6, 10
PIN = -26.0                           # dBV per tone, differential rms


def peak(level_dbv):
    return math.sqrt(2) * 10 ** (level_dbv / 20)


def time_points(seed=2):
    """Non-uniform points from 0 to about 132 us, steps 3..9 ns."""
    rng = np.random.default_rng(seed)
    return np.cumsum(np.concatenate(([0.0], rng.uniform(3e-9, 9e-9, 22000))))


def output(t, tone_low=-20.0, tone_high=-21.0, im3_low_dbc=-60.0, im3_high_dbc=-64.0):
    """Tones at F1, F2 and IM3 products, levels in dBV (IM3 in dB below its nearer tone)."""
    parts = [(F1, tone_low, 0.3), (F2, tone_high, -1.1),
             (2 * F1 - F2, tone_low + im3_low_dbc, 2.2), (2 * F2 - F1, tone_high + im3_high_dbc, -0.4)]
    return 0.3 + sum(peak(lv) * np.cos(2 * math.pi * f * t + ph) for f, lv, ph in parts)


def test_hand_value_and_the_lower_is_reported():
    t = time_points()
    r = iip3_dbv(t, output(t), F1, F2, PIN, T0, FBASE, PERIODS)
    assert r["tone_low_dbv"] == pytest.approx(-20.0, abs=0.01)
    assert r["tone_high_dbv"] == pytest.approx(-21.0, abs=0.01)
    assert r["im3_low_dbv"] == pytest.approx(-80.0, abs=0.01)
    assert r["im3_high_dbv"] == pytest.approx(-85.0, abs=0.01)
    assert r["iip3_low_dbv"] == pytest.approx(-26.0 + 60.0 / 2, abs=0.05)      # 4.0: referred to f1, not f2 (3.5)
    assert r["iip3_high_dbv"] == pytest.approx(-26.0 + 64.0 / 2, abs=0.05)     # 6.0: referred to f2, not f1 (6.5)
    assert r["iip3_dbv"] == r["iip3_low_dbv"]
    assert (r["f_im3_low_hz"], r["f_im3_high_hz"]) == (100e3, 700e3)


def test_tone_order_does_not_matter():
    t = time_points()
    a = iip3_dbv(t, output(t), F1, F2, PIN, T0, FBASE, PERIODS)
    b = iip3_dbv(t, output(t), F2, F1, PIN, T0, FBASE, PERIODS)
    assert a == b


def test_exchanged_im3_levels_move_the_worst_side():
    t = time_points()
    r = iip3_dbv(t, output(t, im3_low_dbc=-64.0, im3_high_dbc=-60.0), F2, F1, PIN, T0, FBASE, PERIODS)
    assert r["iip3_low_dbv"] == pytest.approx(6.0, abs=0.05)
    assert r["iip3_high_dbv"] == pytest.approx(4.0, abs=0.05)
    assert r["iip3_dbv"] == r["iip3_high_dbv"]


def test_doubling_im3_lowers_iip3_by_3_01_db():
    t = time_points()
    base = iip3_dbv(t, output(t), F1, F2, PIN, T0, FBASE, PERIODS)
    double = iip3_dbv(t, output(t, im3_low_dbc=-60.0 + 20 * math.log10(2)), F1, F2, PIN, T0, FBASE, PERIODS)
    assert double["iip3_dbv"] - base["iip3_dbv"] == pytest.approx(-10 * math.log10(2), abs=0.01)


def test_input_level_adds_one_for_one():
    t = time_points()
    a = iip3_dbv(t, output(t), F1, F2, PIN, T0, FBASE, PERIODS)
    b = iip3_dbv(t, output(t), F1, F2, PIN + 1.0, T0, FBASE, PERIODS)
    assert b["iip3_dbv"] - a["iip3_dbv"] == pytest.approx(1.0, abs=1e-9)


def test_cubic_amplifier_matches_theory():
    """y = a1*x + a3*x^3 with two equal tones: IIP3 peak amplitude = sqrt(4/3*|a1/a3|)."""
    a1, a3 = 2.0, -0.5
    t = time_points()
    amp = peak(PIN)
    x = amp * (np.cos(2 * math.pi * F1 * t + 0.2) + np.cos(2 * math.pi * F2 * t - 0.9))
    r = iip3_dbv(t, a1 * x + a3 * x ** 3, F1, F2, PIN, T0, FBASE, PERIODS)
    theory = 20 * math.log10(math.sqrt(4 / 3 * abs(a1 / a3)) / math.sqrt(2))     # 4.26 dBV
    assert r["iip3_low_dbv"] == pytest.approx(theory, abs=0.05)
    assert r["iip3_high_dbv"] == pytest.approx(theory, abs=0.05)


@pytest.mark.parametrize("f1, f2", [(300e3, 300e3), (300e3, 700e3), (0.0, 500e3)])
def test_bad_tone_pairs_fail(f1, f2):
    t = time_points()
    with pytest.raises(MeasError):
        iip3_dbv(t, output(t), f1, f2, PIN, T0, FBASE, PERIODS)


def test_truncated_and_non_coherent_fail():
    t = time_points()
    with pytest.raises(MeasError, match="truncated"):
        iip3_dbv(t, output(t), F1, F2, PIN, T0, FBASE, 12)           # window to 140 us, data to 132 us
    with pytest.raises(MeasError, match="not coherent"):
        iip3_dbv(t, output(t), 310e3, F2, PIN, T0, FBASE, PERIODS)


def test_missing_im3_fails():
    t = time_points()
    with pytest.raises(MeasError, match="nothing"):
        iip3_dbv(t, 0.3 * np.ones_like(t), F1, F2, PIN, T0, FBASE, PERIODS)     # no signal at all
    linear = 0.3 + peak(-20) * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))
    with pytest.raises(MeasError, match="both IM3 products.*nothing"):
        iip3_dbv(t, linear, F1, F2, PIN, T0, FBASE, PERIODS)                   # IM3 only numerical noise


def tone_only_on_one_side(t, side, im3_dbc):
    """Both tones at -20 dBV; one IM3 product at im3_dbc below its tone, the other absent."""
    v = 0.3 + peak(-20) * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))
    f = 2 * F1 - F2 if side == "low" else 2 * F2 - F1
    return v + peak(-20 + im3_dbc) * np.cos(2 * math.pi * f * t)


@pytest.mark.parametrize("side,other", [("low", "high"), ("high", "low")])
def test_product_under_the_floor_is_a_bound_that_the_other_clears(side, other):
    # one product at -60 dBc (IIP3 +4 dBV), the other's bound about +38 dBV
    t = time_points()
    r = iip3_dbv(t, tone_only_on_one_side(t, side, -60.0), F1, F2, PIN, T0, FBASE, PERIODS)
    assert r["iip3_dbv"] == pytest.approx(4.0, abs=0.05)
    assert r[f"iip3_{side}_dbv"] == r["iip3_dbv"]
    assert r[f"im3_{side}_measured"] == 1.0 and r[f"im3_{other}_measured"] == 0.0
    assert r[f"iip3_{other}_dbv"] > 30.0


@pytest.mark.parametrize("side", ["low", "high"])
def test_product_under_the_floor_whose_bound_does_not_clear_fails(side):
    # One side measures +24 dBV. The other, a -40 dBV tone with no IM3 over a
    # floor near -131 dBV, is bounded only at +19.5 dBV, so the lower is unknown.
    t = time_points()
    other = "high" if side == "low" else "low"
    lv = {side: -20.0, other: -40.0}
    f_im3 = 2 * F1 - F2 if side == "low" else 2 * F2 - F1
    v = (0.3 + peak(lv["low"]) * np.cos(2 * math.pi * F1 * t)
         + peak(lv["high"]) * np.cos(2 * math.pi * F2 * t)
         + peak(-120.0) * np.cos(2 * math.pi * f_im3 * t))
    with pytest.raises(MeasError, match="does not clear"):
        iip3_dbv(t, v, F1, F2, PIN, T0, FBASE, PERIODS)
