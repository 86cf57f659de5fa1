"""meas.tones: coherent tone amplitudes on ngspice-like non-uniform time points."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import MeasError, dbv, tone  # noqa: E402

FBASE = 100e3
T0, PERIODS = 20e-6, 10                      # window 20..120 us
# (frequency, peak amplitude, phase at t = 0) of a known waveform
TONES = [(100e3, 0.0100, 0.30), (300e3, 0.0354, -1.00), (500e3, 0.0200, 2.00), (700e3, 1.0e-4, 0.70)]
VDC = 0.30


def nonuniform_time(t_end=125e-6, seed=1):
    """Time points whose step swings 2..10 ns with jitter, as a .tran gives."""
    rng = np.random.default_rng(seed)
    t, out = 0.0, [0.0]
    while t < t_end:
        h = 6e-9 + 4e-9 * math.sin(2 * math.pi * t / 7.3e-6) * rng.uniform(0.5, 1.0)
        t += h
        out.append(t)
    return np.array(out)


def wave(t, tones=TONES, dc=VDC):
    return dc + sum(a * np.cos(2 * math.pi * f * t + ph) for f, a, ph in tones)


def test_grid_is_nonuniform():
    step = np.diff(nonuniform_time())
    assert step.min() < 3e-9 and step.max() > 9e-9


@pytest.mark.parametrize("f, a, ph", TONES)
def test_known_amplitudes_and_phases(f, a, ph):
    t = nonuniform_time()
    got = tone(t, wave(t), f, T0, FBASE, PERIODS)
    assert dbv(got) == pytest.approx(dbv(a), abs=0.01)
    assert abs(got) == pytest.approx(a, rel=1e-3)
    assert np.angle(got * np.exp(-1j * ph)) == pytest.approx(0.0, abs=1e-3)


def test_dc_and_empty_bin():
    t = nonuniform_time()
    assert tone(t, wave(t), 0.0, T0, FBASE, PERIODS).real == pytest.approx(VDC, rel=1e-6)
    assert abs(tone(t, wave(t), 200e3, T0, FBASE, PERIODS)) < 1e-6 * 0.0354   # no leakage into an empty bin


def test_window_start_does_not_move_the_phase():
    t = nonuniform_time()
    a = tone(t, wave(t), 300e3, 20e-6, FBASE, 10)
    b = tone(t, wave(t), 300e3, 33.3e-6, FBASE, 9)
    assert abs(a - b) < 1e-4 * abs(a)


def test_dbv_scale():
    assert dbv(math.sqrt(2)) == pytest.approx(0.0, abs=1e-12)          # 1 V rms
    assert dbv(1.0) == pytest.approx(-3.0103, abs=1e-4)                # 1 V peak
    assert dbv(-1.0) == dbv(1j) == dbv(1.0)
    assert dbv(0) == float("-inf")


def test_differential_level():
    """-26 dBV differential = 35.4 mV peak per side in antiphase about VCM."""
    t = nonuniform_time()
    side = 0.0354 * np.cos(2 * math.pi * 300e3 * t)
    vd = (0.30 + side) - (0.30 - side)
    diff_dbv = dbv(tone(t, vd, 300e3, T0, FBASE, PERIODS))
    side_dbv = dbv(tone(t, 0.30 + side, 300e3, T0, FBASE, PERIODS))
    assert diff_dbv == pytest.approx(-26.0, abs=0.02)
    assert diff_dbv - side_dbv == pytest.approx(20 * math.log10(2), abs=1e-3)   # one side is 6 dB lower


@pytest.mark.parametrize("gain, db", [(2.0, 6.0206), (0.5, -6.0206)])
def test_known_gain_has_the_right_sign(gain, db):
    t = nonuniform_time()
    vin = 0.0354 * np.cos(2 * math.pi * 200e3 * t + 0.4)
    vout = 0.30 + gain * vin
    g = dbv(tone(t, vout, 200e3, T0, FBASE, PERIODS)) - dbv(tone(t, vin, 200e3, T0, FBASE, PERIODS))
    assert g == pytest.approx(db, abs=0.01)


def test_inverting_gain_shows_in_the_phase():
    t = nonuniform_time()
    vin = 0.0354 * np.cos(2 * math.pi * 200e3 * t)
    h = tone(t, -2 * vin, 200e3, T0, FBASE, PERIODS) / tone(t, vin, 200e3, T0, FBASE, PERIODS)
    assert h == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("f", [150e3, 123.4e3, 300.001e3])
def test_non_coherent_fails(f):
    t = nonuniform_time()
    with pytest.raises(MeasError, match="not coherent"):
        tone(t, wave(t), f, T0, FBASE, PERIODS)


@pytest.mark.parametrize("t0, periods", [
    (20e-6, 11),        # window to 130 us, data end at 125 us
    (30e-6, 10),        # window to 130 us
    (-1e-6, 10),        # window starts before the data
    (20e-6, 10.5),      # not whole periods
    (20e-6, 0),
])
def test_truncated_or_not_whole_periods_fails(t0, periods):
    t = nonuniform_time()
    with pytest.raises(MeasError, match="truncated|not whole periods"):
        tone(t, wave(t), 300e3, t0, FBASE, periods)


def test_window_ending_on_the_last_point_passes_and_one_step_short_fails():
    t = nonuniform_time()
    t = t[t <= 120e-6]
    t = np.append(t, 120e-6) if t[-1] < 120e-6 else t
    assert abs(tone(t, wave(t), 300e3, T0, FBASE, PERIODS)) == pytest.approx(0.0354, rel=1e-3)
    with pytest.raises(MeasError, match="truncated"):
        tone(t[:-1], wave(t[:-1]), 300e3, T0, FBASE, PERIODS)


def test_coarse_waveform_fails():
    t = np.linspace(0, 125e-6, 1251)            # 100 ns steps: 14 a period at 700 kHz
    with pytest.raises(MeasError, match="too coarse"):
        tone(t, wave(t), 700e3, T0, FBASE, PERIODS)
    assert abs(tone(t, wave(t), 300e3, T0, FBASE, PERIODS)) == pytest.approx(0.0354, rel=0.01)


def test_bad_waveform_fails():
    t = nonuniform_time()
    v = wave(t)
    with pytest.raises(MeasError):
        tone(t, v[:-1], 300e3, T0, FBASE, PERIODS)
    v_nan = v.copy()
    v_nan[100] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        tone(t, v_nan, 300e3, T0, FBASE, PERIODS)
    with pytest.raises(MeasError, match="increase"):
        tone(t[::-1], v[::-1], 300e3, T0, FBASE, PERIODS)
    with pytest.raises(MeasError):
        tone(t, v, -300e3, T0, FBASE, PERIODS)
