#!/usr/bin/env python3
"""AGOLF logic: the controller's self-checking testbenches around the filter model (one filter, and the I/Q pair), and its reset test, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl/agolf_ctrl.sv"
MODEL = ROOT / "rtl/agolf_model.sv"
CORNERS = ROOT / "rtl/agolf_model_corners.svh"

# BENCHES: source files and the counts each must print
BENCHES = {
    "agolf_tb": ([ROOT / "tb/agolf_tb.sv", CONTROLLER, MODEL], ("checks", "failures")),
    "agolf_model_tb": ([ROOT / "tb/agolf_tb.sv", MODEL], ("checks", "failures")),
    "agolf_iq_tb": ([ROOT / "tb/agolf_iq_tb.sv", CONTROLLER, MODEL], ("checks", "failures")),
    "agolf_reset_tb": ([ROOT / "tb/agolf_reset_tb.sv", CONTROLLER], ("reset_unknown",)),
}

COUNT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def run(command, work, log_name):
    """Run one tool, keep its output in the run folder, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=work, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (work / log_name).write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode} (log in {log_name})")
    return result.stdout


def counts(text, names, top):
    """Each name printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{top}: {name} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"{top}: {name} = {value} is not a count")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{top}: no line for {', '.join(missing)}")
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    for top, (sources, names) in BENCHES.items():
        for source in sources + [CORNERS]:
            if not source.is_file():
                raise BenchError(f"{top}: source {source.relative_to(ROOT)} is missing")
        image = f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-s", top, "-o", image]
            + [str(s) for s in sources],
            work, f"{top}.compile.log")
        output = run(["vvp", "-n", image], work, f"{top}.log")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(line)
        found = counts(output, names, top)
        if found.get("checks", 1) == 0:
            raise BenchError(f"{top}: no check ran")
        for name, value in found.items():
            figures[name] = figures.get(name, 0) + value

    for name in ("failures", "checks", "reset_unknown"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
