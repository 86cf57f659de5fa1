#!/usr/bin/env python3
"""AGOLF startup: settle_us for each supply event of benches/startup.sp."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, read_wrdata  # noqa: E402
from meas.settle import live_state, settle_time  # noqa: E402

EVENT_END = {"ramp10": 10e-6, "ramp1": 1e-6, "dip": 9e-6, "forced": 5.01e-6, "zero": 0.0}
CURRENTS = ["core", "supply"]
PORTS = ["lcs1", "lcs2", "cmc1", "cmc2"]
COMMONS = ["cm1", "cm2"]
NEVER_US = 1000.0
HELD_MAX = 0.01          # of the live currents, at t = 0 of the held case


def describe(data):
    core, supply, lcs1, lcs2, cmc1, cmc2, cm1, cm2 = (
        float(data[name][-1]) for name in CURRENTS + PORTS + COMMONS)
    return (f"core {core * 1e6:.3f} uA, supply {supply * 1e3:.4f} mA, LCS {lcs1:.4f} and "
            f"{lcs2:.4f} V, CMC {cmc1:.4f} and {cmc2:.4f} V, output common modes "
            f"{cm1:.4f} and {cm2:.4f} V")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.30"))
    data = {event: read_wrdata(work / f"startup_{event}.txt") for event in EVENT_END}

    # LIVE VALUES, FROM THE GENTLEST EVENT
    gentle = data["ramp10"]
    live, dead = live_state({name: gentle[name][-1] for name in CURRENTS},
                            {name: gentle[name][-1] for name in PORTS})
    print(f"live state, end of ramp10: {describe(gentle)}")
    if dead:
        print(f"ramp10 ended with {', '.join(dead)} under the floor, so no case can settle")

    # The held case counts only if the operating point really held the IP at zero
    # current, because an .ic on a node that is missing is dropped without a word.
    held = data["zero"]
    lcs1, lcs2, cmc1, cmc2 = (float(held[name][0]) for name in PORTS)
    print(f"case zero at t = 0: core {held['core'][0] * 1e9:.3f} nA, "
          f"supply {held['supply'][0] * 1e9:.3f} nA, LCS {lcs1:.4f} and "
          f"{lcs2:.4f} V, CMC {cmc1:.4f} and {cmc2:.4f} V")
    held_dead = all(abs(held[name][0]) < HELD_MAX * live[name] for name in CURRENTS)
    if not held_dead:
        print("case zero did not start from the zero-current state")

    # SETTLING OF EACH EVENT
    for event, t_event in EVENT_END.items():
        d = data[event]
        print(f"case {event}, at the end: {describe(d)}")
        settle = math.inf
        if not dead and (event != "zero" or held_dead):
            settle = settle_time(d["time"], {name: d[name] for name in CURRENTS},
                                 {name: d[name] for name in PORTS},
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
