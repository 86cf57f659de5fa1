"""meas.steps: tone levels over two windows in a row, and words on logic pins."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meas import MeasError  # noqa: E402
from meas.steps import logic_word, two_windows  # noqa: E402

F = 1e6
VDD = 1.2


def time_points(t_end=12e-6, seed=3):
    """Time points 2..8 ns apart, as a .tran gives."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-9, 8e-9, int(t_end / 2e-9)))])
    return t[t <= t_end]


def pin(t, edges, start=0):
    """A pin at VDD or 0 that toggles at each time in edges, with 2 ns ramps."""
    level = np.full(t.shape, float(start))
    for n, edge in enumerate(edges):
        new = (start + n + 1) % 2
        level = np.where(t >= edge + 2e-9, new, np.where(t > edge, (new - level) * (t - edge) / 2e-9 + level, level))
    return VDD * level


# TWO WINDOWS

def test_settled_tone_gives_equal_windows():
    t = time_points()
    v = 0.3 + 0.1 * np.cos(2 * math.pi * F * t + 0.4)
    first, second = two_windows(t, v, F, 4e-6, F, 2)
    assert abs(second) == pytest.approx(0.1, rel=1e-3)
    assert abs(second - first) < 1e-4 * 0.1


def test_decaying_step_shows_in_the_first_window():
    """An envelope that decays by 0.5 us: each window holds its mean, 0.02 (tau/T)(1 - exp(-T/tau))
    above the final 0.1 in the first window and exp(-T/tau) times that in the second."""
    t = time_points()
    v = (0.1 + 0.02 * np.exp(-(t - 2e-6) / 0.5e-6) * (t > 2e-6)) * np.cos(2 * math.pi * F * t)
    first, second = two_windows(t, v, F, 2e-6, F, 1)
    excess = 0.02 * 0.5 * (1 - math.exp(-2))
    assert abs(first) == pytest.approx(0.1 + excess, rel=2e-3)
    assert abs(second) == pytest.approx(0.1 + excess * math.exp(-2), rel=2e-3)


def test_windows_come_in_time_order():
    """A growing tone: the later window is the larger, so swapping the windows would show."""
    t = time_points()
    v = 0.1 * (1 + 0.1 * t / 12e-6) * np.cos(2 * math.pi * F * t)
    first, second = two_windows(t, v, F, 4e-6, F, 2)
    assert abs(second) > abs(first)
    assert abs(second) / abs(first) == pytest.approx((1 + 0.1 * 7 / 12) / (1 + 0.1 * 5 / 12), rel=1e-3)


def test_mean_level():
    t = time_points()
    first, second = two_windows(t, 0.3 + 0.05 * np.sin(2 * math.pi * F * t), 0.0, 3e-6, F, 3)
    assert first.real == pytest.approx(0.3, abs=1e-5) and second.real == pytest.approx(0.3, abs=1e-5)


def test_second_window_past_the_data_fails():
    t = time_points()
    with pytest.raises(MeasError, match="truncated"):
        two_windows(t, np.cos(2 * math.pi * F * t), F, 9e-6, F, 2)


def test_garbled_wave_fails():
    t = time_points()
    v = np.cos(2 * math.pi * F * t)
    v[t.size // 2] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        two_windows(t, v, F, 2e-6, F, 2)


# LOGIC WORD

def test_known_word_msb_first():
    t = time_points()
    pins = [pin(t, [], 1), pin(t, []), pin(t, [], 1), pin(t, [], 1), pin(t, [])]
    assert logic_word(t, pins, 1e-6, 10e-6, VDD) == 0b10110


def test_swapped_pin_order_gives_the_reversed_word():
    t = time_points()
    pins = [pin(t, [], 1), pin(t, []), pin(t, []), pin(t, []), pin(t, [])]
    assert logic_word(t, pins, 1e-6, 10e-6, VDD) == 16
    assert logic_word(t, pins[::-1], 1e-6, 10e-6, VDD) == 1


def test_word_after_a_change():
    t = time_points()
    pins = [pin(t, [5e-6]), pin(t, [5e-6], 1)]
    assert logic_word(t, pins, 1e-6, 4e-6, VDD) == 0b01
    assert logic_word(t, pins, 6e-6, 10e-6, VDD) == 0b10


def test_change_within_the_window_fails():
    t = time_points()
    with pytest.raises(MeasError, match="not at a logic level|changes level"):
        logic_word(t, [pin(t, [5e-6])], 1e-6, 10e-6, VDD)


def test_step_between_points_fails():
    """A pin that jumps between two points, with no point on its edge."""
    t = np.linspace(0, 10e-6, 1001)
    level = np.where(t < 5.0005e-6, 0.0, VDD)
    with pytest.raises(MeasError, match="changes level"):
        logic_word(t, [level], 1e-6, 9e-6, VDD)


def test_mid_rail_pin_fails():
    t = time_points()
    with pytest.raises(MeasError, match="not at a logic level"):
        logic_word(t, [pin(t, []), np.full(t.shape, 0.5 * VDD)], 1e-6, 10e-6, VDD)


def test_low_supply_level_is_not_a_one():
    """A pin at 0.7 V with vdd 1.2 V, as an output stage starved of supply gives."""
    t = time_points()
    with pytest.raises(MeasError, match="not at a logic level"):
        logic_word(t, [np.full(t.shape, 0.7)], 1e-6, 10e-6, VDD)


def test_truncated_window_fails():
    t = time_points()
    with pytest.raises(MeasError, match="truncated"):
        logic_word(t, [pin(t, [])], 1e-6, 20e-6, VDD)


def test_garbled_pins_fail():
    t = time_points()
    bad = pin(t, [])
    bad[10] = np.inf
    with pytest.raises(MeasError, match="NaN or inf"):
        logic_word(t, [bad], 0.0, 10e-6, VDD)
    with pytest.raises(MeasError, match="points against"):
        logic_word(t, [pin(t, [])[:-1]], 0.0, 10e-6, VDD)
    with pytest.raises(MeasError, match="no logic pins"):
        logic_word(t, [], 0.0, 10e-6, VDD)
    with pytest.raises(MeasError, match="positive voltage"):
        logic_word(t, [pin(t, [])], 0.0, 10e-6, 0.0)
