"""meas.pair on analytic pairs of responses of known mismatch."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import MeasError  # noqa: E402
from meas.pair import band_mismatch, image_rejection_db  # noqa: E402


def log_grid(f_lo=10e3, f_hi=3e6, per_decade=100):
    """Points as ngspice's ac dec places them: f_lo times whole steps of a decade over per_decade."""
    n = int(math.floor(per_decade * math.log10(f_hi / f_lo) + 1e-9)) + 1
    return f_lo * 10 ** (np.arange(n) / per_decade)


def butterworth2(f, fc=1e6, gain=2.0):
    s = 1j * np.asarray(f) / fc
    return gain / (1 + math.sqrt(2) * s + s ** 2)


# MISMATCH

def test_equal_channels_read_zero():
    f = log_grid()
    h = butterworth2(f)
    gain, phase = band_mismatch(f, h, h.copy())
    assert gain == pytest.approx(0.0, abs=1e-12) and phase == pytest.approx(0.0, abs=1e-12)


def test_flat_gain_and_phase_offset():
    f = log_grid()
    h_i = butterworth2(f)
    h_q = h_i * 10 ** (0.05 / 20) * np.exp(1j * math.radians(-0.7))
    gain, phase = band_mismatch(f, h_i, h_q)
    assert gain == pytest.approx(0.05, abs=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)


def test_shifted_cutoff_against_a_fine_grid():
    """Q's cut-off 0.3% higher: the band's worst falls at 1 MHz, read on the sweep's own points."""
    f = log_grid()
    h_i, h_q = butterworth2(f), butterworth2(f, fc=1.003e6)
    fine = np.logspace(5, 6, 20001)
    ratio = butterworth2(fine, fc=1.003e6) / butterworth2(fine)
    gain, phase = band_mismatch(f, h_i, h_q)
    assert gain == pytest.approx(np.max(np.abs(20 * np.log10(np.abs(ratio)))), rel=1e-6)
    assert phase == pytest.approx(np.degrees(np.max(np.abs(np.angle(ratio)))), rel=1e-6)
    assert 0.02 < gain < 0.03 and 0.2 < phase < 0.3


def test_band_edges_off_the_grid_are_interpolated():
    """A gain mismatch straight in log f, largest at 100 kHz, on a grid with no point there."""
    f = log_grid(12e3, 3e6, per_decade=20)
    h_i = butterworth2(f)
    mismatch_db = 0.08 - 0.04 * np.log10(f / 100e3)
    gain, _ = band_mismatch(f, h_i, h_i * 10 ** (mismatch_db / 20))
    assert gain == pytest.approx(0.08, abs=1e-9)


def test_outside_the_band_is_not_read():
    f = log_grid()
    h_i = butterworth2(f)
    bump = np.where((f < 90e3) | (f > 1.1e6), 10 ** (1.0 / 20), 1.0)
    gain, phase = band_mismatch(f, h_i, h_i * bump)
    assert gain == pytest.approx(0.0, abs=1e-12) and phase == pytest.approx(0.0, abs=1e-12)


def test_inverted_channel_reads_180_degrees():
    f = log_grid()
    h_i = butterworth2(f)
    _, phase = band_mismatch(f, h_i, -h_i)
    assert phase == pytest.approx(180.0, abs=1e-9)


def test_phase_is_unwrapped_past_180_degrees():
    """A delay that turns Q through 400 degrees at 1 MHz is not folded back to 40."""
    f = log_grid()
    h_i = butterworth2(f)
    delay = 400 / 360 / 1e6
    _, phase = band_mismatch(f, h_i, h_i * np.exp(-2j * math.pi * f * delay))
    assert phase == pytest.approx(400.0, rel=1e-9)


def test_magnitudes_only_fail():
    f = log_grid()
    h = np.abs(butterworth2(f))
    with pytest.raises(MeasError, match="real"):
        band_mismatch(f, h, h * 1.001)


def test_band_not_covered_fails():
    f = log_grid(200e3, 3e6)
    h = butterworth2(f)
    with pytest.raises(MeasError, match="band needs"):
        band_mismatch(f, h, h)
    f = log_grid(10e3, 900e3)
    h = butterworth2(f)
    with pytest.raises(MeasError, match="band needs"):
        band_mismatch(f, h, h)


def test_bad_input_fails():
    f = log_grid()
    h = butterworth2(f)
    with pytest.raises(MeasError, match="shape"):
        band_mismatch(f, h, h[:-1])
    h_nan = h.copy()
    h_nan[40] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        band_mismatch(f, h, h_nan)
    f_swapped = f.copy()
    f_swapped[[40, 41]] = f_swapped[[41, 40]]
    with pytest.raises(MeasError, match="increasing"):
        band_mismatch(f_swapped, h, h)
    h_zero = h.copy()
    h_zero[10] = 0
    with pytest.raises(MeasError, match="zero"):
        band_mismatch(f, h, h_zero)
    with pytest.raises(MeasError, match="band"):
        band_mismatch(f, h, h, 1e6, 100e3)


# IMAGE REJECTION

def test_phase_alone():
    """g = 1: the rejection is cot(p/2)^2."""
    assert image_rejection_db(0.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)


def test_gain_alone():
    """p = 0: the rejection is ((1 + g)/(1 - g))^2."""
    g = 10 ** (0.1 / 20)
    assert image_rejection_db(0.1, 0.0) == pytest.approx(20 * math.log10((1 + g) / (g - 1)), abs=1e-9)


@pytest.mark.parametrize("gain_db, phase_deg, irr_db", [(0.1, 1.0, 39.6), (0.1, 1.8, 35.5)])
def test_usual_pairs(gain_db, phase_deg, irr_db):
    assert image_rejection_db(gain_db, phase_deg) == pytest.approx(irr_db, abs=0.05)


def test_sign_of_the_mismatch_does_not_matter():
    assert image_rejection_db(-0.1, -1.0) == pytest.approx(image_rejection_db(0.1, 1.0), abs=0.01)


def test_a_near_match_does_not_cancel():
    """Small mismatch: image over wanted tends to ((g - 1)^2 + p^2) / 4."""
    g_minus_1, p = 1e-8 * math.log(10) / 20, math.radians(1e-8)
    expected = 10 * math.log10(4 / (g_minus_1 ** 2 + p ** 2))
    assert image_rejection_db(1e-8, 1e-8) == pytest.approx(expected, abs=1e-3)


def test_exact_match_and_bad_values_fail():
    with pytest.raises(MeasError, match="unbounded"):
        image_rejection_db(0.0, 0.0)
    with pytest.raises(MeasError, match="finite"):
        image_rejection_db(float("nan"), 1.0)
    with pytest.raises(MeasError, match="finite"):
        image_rejection_db(0.1, float("inf"))
