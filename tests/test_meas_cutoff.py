"""meas.cutoff on analytic responses of known cut-off."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import MeasError, cutoff_hz, gain_db_at  # noqa: E402


def log_grid(f_lo=1e3, f_hi=100e6, per_decade=20):
    n = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def butterworth2_db(f, fc, gain=2.0):
    """|K / (1 + sqrt(2) s/wc + (s/wc)^2)| in dB = 20 log K - 10 log(1 + (f/fc)^4)."""
    s = 1j * np.asarray(f) / fc
    return 20 * np.log10(np.abs(gain / (1 + math.sqrt(2) * s + s ** 2)))


def test_butterworth_1mhz_gain_2():
    f = log_grid()
    g = butterworth2_db(f, 1.000e6)
    assert cutoff_hz(f, g) == pytest.approx(1.000e6, rel=0.002)
    assert gain_db_at(f, g, 100e3) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert gain_db_at(f, g, 10e6) == pytest.approx(6.0206 - 40.0, abs=0.01)     # 40 dB a decade


def test_butterworth_2mhz_is_told_apart():
    f = log_grid()
    fc2 = cutoff_hz(f, butterworth2_db(f, 2.000e6))
    assert fc2 == pytest.approx(2.000e6, rel=0.002)
    assert fc2 / cutoff_hz(f, butterworth2_db(f, 1.000e6)) == pytest.approx(2.0, rel=0.003)


@pytest.mark.parametrize("per_decade, rel", [(20, 0.004), (100, 0.0005)])
def test_crossing_off_the_grid_points_is_interpolated(per_decade, rel):
    """Lines in log f err up to 0.34% at 20 points a decade and 0.02% at 100, a grid point alone 6%."""
    f = log_grid(per_decade=per_decade)
    for fc in (0.93e6, 0.9716e6, 1.031e6, 1.17e6):
        assert cutoff_hz(f, butterworth2_db(f, fc)) == pytest.approx(fc, rel=rel)


def test_interpolation_is_in_log_f():
    """A straight line in log f is read exactly between points a decade apart."""
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    g = -20 * np.log10(f / 1e3)
    assert gain_db_at(f, g, 3.162e5) == pytest.approx(-20 * math.log10(316.2), abs=1e-9)
    assert cutoff_hz(f, g, ref_freq=1e4, drop_db=3.0103) == pytest.approx(1e4 * 10 ** (3.0103 / 20), rel=1e-9)


def test_reference_is_the_gain_at_ref_freq_not_dc():
    """A shelf below ref_freq does not move the cut-off."""
    f = log_grid()
    g = butterworth2_db(f, 1e6) + np.where(f < 50e3, 10.0, 0.0)
    assert cutoff_hz(f, g) == pytest.approx(1e6, rel=0.002)


def test_first_crossing_above_ref_is_taken():
    """A notch at 400 kHz that then recovers is the first crossing, not the later roll-off."""
    f = log_grid()
    g = butterworth2_db(f, 1e6) - 10 * np.exp(-((np.log10(f) - math.log10(400e3)) / 0.05) ** 2)
    fc = cutoff_hz(f, g)
    assert 300e3 < fc < 400e3


def test_peaking_response_crosses_after_the_peak():
    f = log_grid()
    s = 1j * f / 1e6
    g = 20 * np.log10(np.abs(2 / (1 + s / 2.0 + s ** 2)))            # Q = 2: +6 dB peak at 1 MHz
    fc = cutoff_hz(f, g)
    x = fc / 1e6
    exact = 20 * math.log10(abs(2 / (1 + 1j * x / 2 - x ** 2)))
    assert exact == pytest.approx(gain_db_at(f, g, 100e3) - 3.0103, abs=0.05)
    assert fc > 1e6


def test_other_drop():
    f = log_grid()
    g = butterworth2_db(f, 1e6)
    x = (10 ** 0.6 * (1 + 1e-4) - 1) ** 0.25                          # 6 dB below the 100 kHz gain
    assert cutoff_hz(f, g, drop_db=6.0) == pytest.approx(x * 1e6, rel=0.002)


def test_never_drops_fails():
    f = log_grid(1e3, 500e3)
    with pytest.raises(MeasError, match="never falls"):
        cutoff_hz(f, butterworth2_db(f, 1e6))


def test_out_of_order_fails():
    f = log_grid()
    g = butterworth2_db(f, 1e6)
    f_swapped = f.copy()
    f_swapped[[40, 41]] = f_swapped[[41, 40]]
    with pytest.raises(MeasError, match="increasing"):
        cutoff_hz(f_swapped, g)
    with pytest.raises(MeasError, match="increasing"):
        cutoff_hz(f[::-1], g[::-1])
    with pytest.raises(MeasError, match="increasing"):
        gain_db_at(f_swapped, g, 100e3)


def test_starts_above_ref_fails():
    f = log_grid(200e3, 100e6)
    with pytest.raises(MeasError, match="above the reference"):
        cutoff_hz(f, butterworth2_db(f, 1e6))


def test_bad_input_fails():
    f = log_grid()
    g = butterworth2_db(f, 1e6)
    with pytest.raises(MeasError, match="outside"):
        gain_db_at(f, g, 200e6)
    with pytest.raises(MeasError, match="outside"):
        gain_db_at(f, g, 500.0)
    with pytest.raises(MeasError, match="shape"):
        cutoff_hz(f, g[:-1])
    g_nan = g.copy()
    g_nan[50] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        cutoff_hz(f, g_nan)
    with pytest.raises(MeasError, match="positive"):
        cutoff_hz(np.concatenate(([0.0], f)), np.concatenate(([6.02], g)))
