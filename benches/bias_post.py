#!/usr/bin/env python3
"""AGOLF bias: settle_us of both output currents for each supply event of benches/bias.sp."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, read_wrdata  # noqa: E402
from meas.settle import live_state, settle_time  # noqa: E402

EVENT_END = {"ramp10": 10e-6, "ramp1": 1e-6, "dip": 9e-6, "zero": 0.0}
OUTPUTS = ["ib1", "ib2"]
NEVER_US = 1000.0
HELD_MAX = 0.01          # of the final currents, at t = 0 of the held case


def describe(data):
    ib1, ib2, core, supply = (float(data[name][-1]) * 1e6 for name in [*OUTPUTS, "core", "supply"])
    return f"outputs {ib1:.4f} and {ib2:.4f} uA, core {core:.4f} uA, supply {supply:.3f} uA"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = {event: read_wrdata(work / f"bias_{event}.txt") for event in EVENT_END}

    # FINAL VALUES, FROM THE GENTLEST EVENT
    gentle = data["ramp10"]
    live, dead = live_state({name: gentle[name][-1] for name in OUTPUTS})
    print(f"final state, end of ramp10: {describe(gentle)}")
    if dead:
        print(f"ramp10 ended with {', '.join(dead)} under 5 uA, so no case can settle")

    # The held case counts only if the operating point really held the bias at zero
    # current, because an .ic on a node that is missing is dropped without a word.
    held = data["zero"]
    ib1, ib2, core, supply = (float(held[name][0]) * 1e9 for name in [*OUTPUTS, "core", "supply"])
    print(f"case zero at t = 0: outputs {ib1:.4f} and {ib2:.4f} nA, core {core:.4f} nA, "
          f"supply {supply:.4f} nA")
    held_dead = all(abs(held[name][0]) < HELD_MAX * gentle[name][-1]
                    for name in [*OUTPUTS, "core", "supply"])
    if not held_dead:
        print("case zero did not start from the zero-current state")

    # SETTLING OF EACH EVENT
    for event, t_event in EVENT_END.items():
        d = data[event]
        print(f"case {event}, at the end: {describe(d)}")
        settle = math.inf
        if not dead and (event != "zero" or held_dead):
            settle = settle_time(d["time"], {name: d[name] for name in OUTPUTS}, {}, {},
                                 t_event, live, 0.0)
        if math.isinf(settle):
            print(f"case {event} never settled")
            print(f"settle_us = {NEVER_US:.0f}")
        else:
            print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"bias post failed: {err}", file=sys.stderr)
        sys.exit(1)
