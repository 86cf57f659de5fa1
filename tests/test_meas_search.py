"""meas.search.tester_search on a synthetic tuned Butterworth."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import meas.search as search  # noqa: E402  (pytest would collect a bare tester_search)
from meas import MeasError  # noqa: E402

TARGET = -3.0103


def fc_of(code, fc0):
    """Cut-off at a code: RC rises from 0.72 to 1.35 of nominal over 0..31."""
    return fc0 / (0.72 + code * 0.63 / 31)


def ratio_of(code, fc0):
    """|H(1 MHz)/H(100 kHz)| in dB of a 2nd-order Butterworth: |H|^2 = 1/(1 + (f/fc)^4)."""
    fc = fc_of(code, fc0)
    return -10 * math.log10(1 + (1e6 / fc) ** 4) + 10 * math.log10(1 + (1e5 / fc) ** 4)


def brute_force(fc0, bits=5):
    return min(range(2 ** bits), key=lambda c: abs(ratio_of(c, fc0) - TARGET))


class Counter:
    """ratio_db that records each code it is asked for."""

    def __init__(self, fc0):
        self.fc0, self.codes = fc0, []

    def __call__(self, code):
        self.codes.append(code)
        return ratio_of(code, self.fc0)


@pytest.mark.parametrize("fc0, expected", [(0.85e6, 6), (1.0e6, 14), (1.2e6, 24)])
def test_finds_the_brute_force_best(fc0, expected):
    assert brute_force(fc0) == expected                       # the three cases differ
    ratio = Counter(fc0)
    code, r = search.tester_search(ratio)
    assert code == expected
    assert r == ratio_of(code, fc0)
    assert len(ratio.codes) == len(set(ratio.codes)) <= 5 + 3


@pytest.mark.parametrize("fc0", np.linspace(0.60e6, 1.50e6, 181))
def test_matches_brute_force_across_the_range(fc0):
    """Every fc0 from below the range (code 0 best) to above it (code 31 best)."""
    ratio = Counter(fc0)
    code, _ = search.tester_search(ratio)
    assert code == brute_force(fc0)
    assert len(ratio.codes) == len(set(ratio.codes)) <= 8
    assert all(0 <= c < 32 for c in ratio.codes)


def test_ends_of_the_range():
    assert search.tester_search(Counter(0.60e6))[0] == 0              # fc below 1 MHz even at code 0
    assert search.tester_search(Counter(1.50e6))[0] == 31             # fc above 1 MHz even at code 31


@pytest.mark.parametrize("bits", [1, 3, 6])
def test_other_widths(bits):
    for fc0 in np.linspace(0.7e6, 1.4e6, 29):
        def ratio(code):
            return ratio_of(code * 31 / (2 ** bits - 1), fc0)  # same range, other step
        counted = []
        code, _ = search.tester_search(lambda c: counted.append(c) or ratio(c), bits=bits)
        assert code == min(range(2 ** bits), key=lambda c: abs(ratio(c) - TARGET))
        assert len(counted) == len(set(counted)) <= bits + 3


def test_both_neighbours_are_needed():
    """The best code is sometimes the binary search's result and sometimes the next one."""
    above = below = 0
    for fc0 in np.linspace(0.75e6, 1.30e6, 111):
        code, r = search.tester_search(Counter(fc0))
        above += r > TARGET
        below += r <= TARGET
    assert above > 10 and below > 10


def test_reaches_codes_the_binary_search_alone_misses():
    """Ratios whose best code lies just past the binary search's result."""
    table = {c: -2.0 - 0.1 * c for c in range(32)}              # -3.0103 between code 10 (-3.0) and 11 (-3.1)
    table[11] = -3.011                                           # now 11 is nearest, below the target
    assert search.tester_search(lambda c: table[c]) == (11, -3.011)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_nonfinite_ratio_fails(bad):
    with pytest.raises(MeasError, match="code"):
        search.tester_search(lambda c: bad if c == 8 else ratio_of(c, 1.0e6))


def test_nonnumeric_ratio_fails():
    with pytest.raises(MeasError, match="not a number"):
        search.tester_search(lambda c: None)


def test_codes_measured():
    """Five trials, then the neighbours of the result: at most one of them is new."""
    counts = []
    for fc0 in np.linspace(0.60e6, 1.50e6, 181):
        ratio = Counter(fc0)
        search.tester_search(ratio)
        counts.append(len(set(ratio.codes)))
    assert max(counts) == 6 and min(counts) == 5
    low, high = Counter(0.60e6), Counter(1.50e6)
    assert search.tester_search(low)[0] == 0 and len(set(low.codes)) == 6      # 16, 8, 4, 2, 1, then 0
    assert search.tester_search(high)[0] == 31 and len(set(high.codes)) == 5   # 16, 24, 28, 30, 31
