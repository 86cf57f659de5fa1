"""Tests of meas.settle on synthetic start-up records with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError  # noqa: E402
import meas.settle as settle  # noqa: E402

VCM = 0.30
T = np.linspace(0, 40e-6, 4001)          # 10 ns steps
LIVE = {"core": 10e-6, "opamp1": 12e-6, "opamp2": 11e-6, "supply": 1.5e-3}


def record(times, finals=None):
    """Each current steps from 0 to its final value, each common mode from VDD to VCM, at its time."""
    finals = finals or LIVE
    currents = {name: np.where(T < times[name], 0.0, finals[name]) for name in LIVE}
    commons = {name: np.where(T < times[name], 1.2, VCM) for name in ("cm1", "cm2")}
    return currents, commons


def at(**late):
    times = dict.fromkeys([*LIVE, "cm1", "cm2"], 11e-6)
    times.update(late)
    return times


def test_known_settling_time_is_the_latest_signal():
    currents, commons = record(at(core=12e-6, cm1=15e-6, cm2=13e-6))
    ts = settle.settle_time(T, currents, commons, 10e-6, LIVE, VCM)
    assert ts == pytest.approx(5e-6, abs=11e-9)


def test_each_signal_can_be_the_slow_one():
    # unequal times in every order: the slowest of the six sets the result
    for slow in [*LIVE, "cm1", "cm2"]:
        currents, commons = record(at(**{slow: 18e-6}))
        ts = settle.settle_time(T, currents, commons, 10e-6, LIVE, VCM)
        assert ts == pytest.approx(8e-6, abs=11e-9), slow


def test_nothing_out_after_the_event_gives_zero():
    currents, commons = record(dict.fromkeys([*LIVE, "cm1", "cm2"], 3e-6))
    assert settle.settle_time(T, currents, commons, 10e-6, LIVE, VCM) == 0.0


def test_a_current_six_percent_off_never_settles_and_four_percent_does():
    for name in LIVE:
        for factor, settles in [(1.06, False), (0.94, False), (1.04, True), (0.96, True)]:
            finals = dict(LIVE, **{name: LIVE[name] * factor})
            currents, commons = record(at(), finals)
            ts = settle.settle_time(T, currents, commons, 10e-6, LIVE, VCM)
            assert math.isinf(ts) != settles, (name, factor)


def test_dead_opamp_with_live_core_and_common_modes_at_vcm_fails():
    # the trap: one op-amp unbiased while the resistors hold every output at VCM
    finals = dict(LIVE, opamp1=1e-9)
    currents, commons = record(at(), finals)
    commons = {name: np.full_like(T, VCM) for name in commons}
    assert math.isinf(settle.settle_time(T, currents, commons, 10e-6, LIVE, VCM))


def test_dead_bias_is_never_live_even_against_itself():
    dead = {name: 1e-9 for name in LIVE}
    currents = {name: np.full_like(T, 1e-9) for name in LIVE}
    commons = {name: np.full_like(T, VCM) for name in ("cm1", "cm2")}
    assert math.isinf(settle.settle_time(T, currents, commons, 10e-6, dead, VCM))
    live, names = settle.live_currents(dict(LIVE, opamp2=2e-6, core=4.9e-6))
    assert names == ["core", "opamp2"]
    assert live["supply"] == LIVE["supply"]
    assert settle.live_currents(LIVE)[1] == []


def test_common_mode_21_mv_off_fails_and_19_mv_passes():
    currents, commons = record(at())
    for offset, settles in [(0.021, False), (-0.021, False), (0.019, True), (-0.019, True)]:
        shifted = dict(commons, cm2=commons["cm2"] + offset)
        ts = settle.settle_time(T, currents, shifted, 10e-6, LIVE, VCM)
        assert math.isinf(ts) != settles, offset


def test_garbled_inputs_fail():
    currents, commons = record(at())
    with pytest.raises(MeasError):
        settle.settle_time(T[:-1], currents, commons, 10e-6, LIVE, VCM)
    bad = dict(currents, core=currents["core"].copy())
    bad["core"][100] = np.nan
    with pytest.raises(MeasError):
        settle.settle_time(T, bad, commons, 10e-6, LIVE, VCM)
    with pytest.raises(MeasError):
        settle.settle_time(T, currents, commons, 50e-6, LIVE, VCM)
    with pytest.raises(MeasError):
        settle.settle_time(T, currents, commons, 10e-6, dict(LIVE, core=0.0), VCM)
    with pytest.raises(MeasError):
        settle.settle_time(T, currents, commons, 10e-6, {"core": 10e-6}, VCM)
    with pytest.raises(MeasError):
        settle.settle_time(T, {}, commons, 10e-6, {}, VCM)
    with pytest.raises(MeasError):
        settle.live_currents(dict(LIVE, core=float("nan")))
    with pytest.raises(MeasError):
        settle.live_currents({})
