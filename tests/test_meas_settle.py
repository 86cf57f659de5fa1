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
CURRENTS = {"core": 10e-6, "supply": 1.5e-3}
PORTS = {"lcs1": 0.33, "lcs2": 0.34, "cmc1": 0.35, "cmc2": 0.36}
LIVE = {**CURRENTS, **PORTS}
SIGNALS = [*LIVE, "cm1", "cm2"]


def record(times, finals=None):
    """Each current and port steps from 0 to its final value, each common mode from VDD to
    VCM, at its time."""
    finals = finals or LIVE
    currents = {name: np.where(T < times[name], 0.0, finals[name]) for name in CURRENTS}
    ports = {name: np.where(T < times[name], 0.0, finals[name]) for name in PORTS}
    commons = {name: np.where(T < times[name], 1.2, VCM) for name in ("cm1", "cm2")}
    return currents, ports, commons


def at(**late):
    times = dict.fromkeys(SIGNALS, 11e-6)
    times.update(late)
    return times


def settle_of(currents, ports, commons, t_event=10e-6, live=None):
    return settle.settle_time(T, currents, ports, commons, t_event, live or LIVE, VCM)


def test_known_settling_time_is_the_latest_signal():
    ts = settle_of(*record(at(core=12e-6, cm1=15e-6, lcs2=14e-6, cm2=13e-6)))
    assert ts == pytest.approx(5e-6, abs=11e-9)


def test_each_signal_can_be_the_slow_one():
    # unequal times in every order: the slowest of the eight sets the result
    for slow in SIGNALS:
        ts = settle_of(*record(at(**{slow: 18e-6})))
        assert ts == pytest.approx(8e-6, abs=11e-9), slow


def test_nothing_out_after_the_event_gives_zero():
    assert settle_of(*record(dict.fromkeys(SIGNALS, 3e-6))) == 0.0


def test_a_current_six_percent_off_never_settles_and_four_percent_does():
    for name in CURRENTS:
        for factor, settles in [(1.06, False), (0.94, False), (1.04, True), (0.96, True)]:
            finals = dict(LIVE, **{name: LIVE[name] * factor})
            ts = settle_of(*record(at(), finals))
            assert math.isinf(ts) != settles, (name, factor)


def test_a_port_21_mv_off_never_settles_and_19_mv_does():
    for name in PORTS:
        for offset, settles in [(0.021, False), (-0.021, False), (0.019, True), (-0.019, True)]:
            finals = dict(LIVE, **{name: LIVE[name] + offset})
            ts = settle_of(*record(at(), finals))
            assert math.isinf(ts) != settles, (name, offset)


def test_dead_opamp_with_live_core_and_common_modes_at_vcm_fails():
    # the trap: one op-amp unbiased while the resistors hold every output at VCM
    currents, ports, commons = record(at(), dict(LIVE, lcs1=0.01, cmc1=0.0))
    commons = {name: np.full_like(T, VCM) for name in commons}
    assert math.isinf(settle_of(currents, ports, commons))
    live, dead = settle.live_state(CURRENTS, dict(PORTS, lcs1=0.01, cmc1=0.0))
    assert dead == ["cmc1", "lcs1"]
    # judged against its own dead reference it is still never live
    assert math.isinf(settle_of(currents, ports, commons, live=live))


def test_dead_bias_is_never_live_even_against_itself():
    dead = {name: 1e-9 for name in CURRENTS}
    currents = {name: np.full_like(T, 1e-9) for name in CURRENTS}
    commons = {name: np.full_like(T, VCM) for name in ("cm1", "cm2")}
    assert math.isinf(settle.settle_time(T, currents, {}, commons, 10e-6, dead, VCM))
    live, names = settle.live_state(dict(CURRENTS, core=4.9e-6), dict(PORTS, lcs2=0.19))
    assert names == ["core", "lcs2"]
    assert live["supply"] == LIVE["supply"]
    assert settle.live_state(CURRENTS, PORTS)[1] == []


def test_currents_alone_as_the_bias_bench_judges_them():
    outputs = {"ib1": 10e-6, "ib2": 10.1e-6}
    currents = {name: np.where(T < 12e-6, 0.0, value) for name, value in outputs.items()}
    live, dead = settle.live_state(outputs)
    assert dead == []
    ts = settle.settle_time(T, currents, {}, {}, 10e-6, live, VCM)
    assert ts == pytest.approx(2e-6, abs=11e-9)
    late = dict(currents, ib2=np.where(T < 12e-6, 0.0, 10.7e-6))
    assert math.isinf(settle.settle_time(T, late, {}, {}, 10e-6, live, VCM))


def test_common_mode_21_mv_off_fails_and_19_mv_passes():
    currents, ports, commons = record(at())
    for offset, settles in [(0.021, False), (-0.021, False), (0.019, True), (-0.019, True)]:
        shifted = dict(commons, cm2=commons["cm2"] + offset)
        assert math.isinf(settle_of(currents, ports, shifted)) != settles, offset


def test_garbled_inputs_fail():
    currents, ports, commons = record(at())
    with pytest.raises(MeasError):
        settle.settle_time(T[:-1], currents, ports, commons, 10e-6, LIVE, VCM)
    bad = dict(currents, core=currents["core"].copy())
    bad["core"][100] = np.nan
    with pytest.raises(MeasError):
        settle_of(bad, ports, commons)
    with pytest.raises(MeasError):
        settle_of(currents, ports, commons, t_event=50e-6)
    with pytest.raises(MeasError):
        settle_of(currents, ports, commons, live=dict(LIVE, core=0.0))
    with pytest.raises(MeasError):
        settle_of(currents, ports, commons, live={"core": 10e-6})
    with pytest.raises(MeasError):
        settle_of(currents, {}, commons)
    with pytest.raises(MeasError):
        settle.settle_time(T, {}, {}, commons, 10e-6, {}, VCM)
    with pytest.raises(MeasError):
        settle.live_state(dict(CURRENTS, core=float("nan")))
    with pytest.raises(MeasError):
        settle.live_state({})
    with pytest.raises(MeasError):
        settle.live_state(CURRENTS, {"core": 0.3})
