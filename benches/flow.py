#!/usr/bin/env python3
"""AGOLF flow: the controller through ORFS, synthesis to route, once for one filter (CHANNELS = 1) and once for the I/Q pair (CHANNELS = 2), with slack and violations read from its reports."""
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
PLACE = "ihp-sg13g2/agolf_ctrl/base"
VARIANTS = [1, 2]   # CHANNELS, each in build/flow/channelsN

# FIGURES: name, metrics file, key
# The final report times the routed layout with its extracted parasitics at
# both corners in one session, so each slack is the worse of slow and fast.
SLACKS = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
]
VIOLATIONS = [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
]
DRC_REPORT = "5_route_drc.rpt"


class FlowError(Exception):
    pass


def metric(work, name, key):
    path = work / "logs" / PLACE / name
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} unreadable: {error}")
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} = {value!r} is not a number")
    return value


def drc_report_count(work):
    """Violations listed in the router's own report (an empty file when clean)."""
    path = work / "reports" / PLACE / DRC_REPORT
    if not path.is_file():
        raise FlowError(f"no router report {path}")
    return sum(1 for line in path.read_text().splitlines() if "violation type:" in line)


def run_variant(channels, folder):
    """Run the flow for one value of CHANNELS and return its figures and wall time."""
    work = WORK / f"channels{channels}"
    log_path = folder / f"flow_channels{channels}.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["sh", str(ROOT / "flow/run.sh"), str(channels)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh {channels} exited with {result.returncode} (log in {log_path})")

    figures = {name: metric(work, file, key) for name, file, key in SLACKS}

    drc_errors = metric(work, *VIOLATIONS[0])
    antenna_nets = metric(work, *VIOLATIONS[1])
    listed = drc_report_count(work)
    if listed != drc_errors:
        raise FlowError(f"CHANNELS = {channels}: {DRC_REPORT} lists {listed} violations, the metrics {drc_errors}")
    figures["route_violations"] = int(drc_errors) + int(antenna_nets)
    return figures, minutes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    # Figures are printed once both variants have run, because a failed run voids the bench.
    results = [(channels, *run_variant(channels, folder)) for channels in VARIANTS]

    for channels, figures, minutes in results:
        print(f"flow variant CHANNELS = {channels} (build/flow/channels{channels}), wall time {minutes:.1f} min")
        print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
        print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
