#!/usr/bin/env python3
"""AGOLF startup: settle_us for each supply event of benches/startup.sp."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, read_wrdata  # noqa: E402
from meas.settle import live_currents, settle_time  # noqa: E402

EVENT_END = {"ramp10": 10e-6, "ramp1": 1e-6, "dip": 9e-6, "forced": 5.01e-6, "zero": 0.0}
CURRENTS = ["core", "opamp1", "opamp2", "supply"]
COMMONS = ["cm1", "cm2"]
NEVER_US = 1000.0


def describe(data):
    core, op1, op2, supply = (float(data[name][-1]) for name in CURRENTS)
    cm1, cm2 = (float(data[name][-1]) for name in COMMONS)
    return (f"core {core * 1e6:.3f} uA, op-amp bias {op1 * 1e6:.3f} and {op2 * 1e6:.3f} uA, "
            f"supply {supply * 1e3:.4f} mA, output common modes {cm1:.4f} and {cm2:.4f} V")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.30"))
    data = {event: read_wrdata(work / f"startup_{event}.txt") for event in EVENT_END}

    # LIVE VALUES, FROM THE GENTLEST EVENT
    gentle = data["ramp10"]
    live, dead = live_currents({name: gentle[name][-1] for name in CURRENTS})
    print(f"live state, end of ramp10: {describe(gentle)}")
    if dead:
        print(f"ramp10 ended with {', '.join(dead)} under 5 uA, so no case can settle")

    # SETTLING OF EACH EVENT
    for event, t_event in EVENT_END.items():
        d = data[event]
        print(f"case {event}, at the end: {describe(d)}")
        settle = math.inf
        if not dead:
            settle = settle_time(d["time"], {name: d[name] for name in CURRENTS},
                                 {name: d[name] for name in COMMONS}, t_event, live, vcm)
        if math.isinf(settle):
            print(f"case {event} never settled")
            print(f"settle_us = {NEVER_US:.0f}")
        else:
            print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"startup post failed: {err}", file=sys.stderr)
        sys.exit(1)
