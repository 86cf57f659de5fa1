#!/usr/bin/env python3
"""AGOLF tune: the tester's code search through the test path, then the main path at the chosen code, in one ngspice session."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.cutoff import cutoff_hz, gain_db_at  # noqa: E402
from meas.search import tester_search  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

PARENTS = ["spice/agolf_atbmux.spice", "spice/agolf_biquad.spice", "spice/agolf_top.spice"]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
""" + "".join(f"osdi {PDK}/libs.tech/ngspice/osdi/{m}.osdi\n"
              for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

READY = "@@ready@@"
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
OFFSET_SAME_MV = 0.01          # one mismatch draw gives one offset at every code
CORE_FLOOR_UA = 5.0
SUPPLY_FLOOR_MA = 0.2
PORTS = ("lcs1_v", "lcs2_v", "cmc1_v", "cmc2_v")
PORT_WINDOW_V = (0.2, 0.5)     # a dead op-amp leaves LCS and CMC near 0 V
CM_WINDOW_V = 0.02

STATE = """op
let core_ua = i(vcore)*1e6
let supply_ma = -i(vvdd)*1e3
let lcs1_v = v(xdut.xbq.a1lcs)
let lcs2_v = v(xdut.xbq.a2lcs)
let cmc1_v = v(xdut.cmc1)
let cmc2_v = v(xdut.cmc2)
let cm1_v = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
let cm2_v = (v(outp) + v(outn))/2
let offset_mv = (v(outp) - v(outn))*1e3
let vcm_v = v(vcm)
print core_ua supply_ma lcs1_v lcs2_v cmc1_v cmc2_v cm1_v cm2_v offset_mv vcm_v"""


def deck():
    """The filter in its harness; the session sets code and mode."""
    parents = "".join(f".include {ROOT / p}\n" for p in PARENTS)
    return f"""AGOLF tune: the tester's search and the main path in one session
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{parents}.param code=14 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 dc {{vdd}}
Vd vd 0 dc 0 ac 0
.include {ROOT / 'benches/harness.inc'}
.include {ROOT / 'benches/pins.inc'}
.end
"""


class Session:
    """One interactive ngspice, so that a mismatch sample holds for the whole search."""

    def __init__(self, work, deck_name, log_name):
        self.log = open(work / log_name, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck_name], cwd=work, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.run("set wr_singlescale\nset wr_vecnames")

    def run(self, commands):
        self.proc.stdin.write(f"{commands}\necho {READY}\n")
        self.proc.stdin.flush()
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == READY:
                break
            lines.append(line)
        else:
            raise MeasError(f"ngspice ended during: {commands.splitlines()[0]}")
        errors = [line.strip() for line in lines if ERROR.match(line)]
        if errors:
            raise MeasError(f"ngspice: {errors[0]}")
        return lines

    def values(self, commands, names):
        found = {}
        for line in self.run(commands):
            match = VALUE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasError(f"ngspice printed no {', '.join(missing)}")
        return found

    def close(self):
        self.proc.stdin.write("quit\n")
        self.proc.stdin.close()
        self.proc.wait()
        self.log.close()


def state(session, code, testen, atbsel):
    """Sets code and mode, solves the operating point and reports whether it is live."""
    found = session.values(f"alterparam code = {code}\nalterparam testen = {testen}\n"
                           f"alterparam atbsel = {atbsel}\nreset\n{STATE}",
                           ["core_ua", "supply_ma", *PORTS, "cm1_v", "cm2_v", "offset_mv", "vcm_v"])
    for name in ("core_ua", "supply_ma", *PORTS, "cm1_v", "cm2_v"):
        print(f"{name} = {found[name]:.5g}")
    low, high = PORT_WINDOW_V
    live = (found["core_ua"] >= CORE_FLOOR_UA
            and found["supply_ma"] >= SUPPLY_FLOOR_MA
            and all(low <= found[name] <= high for name in PORTS)
            and abs(found["cm1_v"] - found["vcm_v"]) <= CM_WINDOW_V
            and abs(found["cm2_v"] - found["vcm_v"]) <= CM_WINDOW_V)
    if not live:
        print(f"code {code}, test mode {testen}: operating point is not the live one")
    return live, found["offset_mv"]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "tune.sp").write_text(deck())
    for old in work.glob("main_path.txt"):
        old.unlink()
    session = Session(work, "tune.sp", "tune.log")
    lives, offsets, levels = [], {}, {}

    # TESTER'S SEARCH
    def ratio_db(code):
        live, offsets[code] = state(session, code, 1, 1)
        lives.append(live)
        found = session.values("alter vtone acmag = 1\nac dec 1 100k 1meg\n"
                               "let gain_db = vdb(atbp, atbn)\n"
                               "let low_hz = real(frequency[0])\nlet high_hz = real(frequency[1])\n"
                               "let ratio_db = gain_db[1] - gain_db[0]\nlet level_db = gain_db[0]\n"
                               "print low_hz high_hz ratio_db level_db",
                               ["low_hz", "high_hz", "ratio_db", "level_db"])
        if abs(found["low_hz"] - 1e5) > 1 or abs(found["high_hz"] - 1e6) > 1:
            raise MeasError(f"search run at code {code} gave {found['low_hz']} and {found['high_hz']} Hz")
        levels[code] = found["level_db"]
        print(f"search: code {code} ratio {found['ratio_db']:.4f} dB, "
              f"output offset {offsets[code]:.6f} mV")
        return found["ratio_db"]

    code, ratio = tester_search(ratio_db)
    print(f"search: chosen code {code}, test-path ratio {ratio:.4f} dB")

    # The search asks for each code once, so the codes with a level are the codes
    # that the tester measures. tone_atb_db is ATBP-ATBN over TONE at 100 kHz.
    print(f"codes_measured = {len(levels)}")
    print(f"tone_atb_db = {levels[code]:.4f}")
    spread = max(offsets.values()) - min(offsets.values())
    if spread > OFFSET_SAME_MV:
        raise MeasError(f"the output offset moved by {spread:.4f} mV between codes of the "
                        f"search: the mismatch draw changed within the session")

    # MAIN PATH
    live, offset = state(session, code, 0, 0)
    lives.append(live)
    print(f"main path: output offset {offset:.6f} mV")
    session.run("alter vtone acmag = 0\nalter vd acmag = 1\nac dec 100 10k 20meg\nlet m = vdb(outp, outn)\n"
                "wrdata main_path.txt m")
    session.close()
    data = read_wrdata(work / "main_path.txt")
    freq = np.real(data["frequency"])
    mag = np.real(data["m"])
    fc = cutoff_hz(freq, mag, ref_freq=100e3) / 1e6
    g100k = gain_db_at(freq, mag, 100e3)
    rejection = g100k - gain_db_at(freq, mag, 10e6)
    if not all(lives):
        print("a run of the search or the main path was not live: figures printed as -1")
        fc, g100k, rejection = -1, -1, -1
    print(f"fc_mhz = {fc:.5f}")
    print(f"gain_100k_db = {g100k:.4f}")
    print(f"rej_10m_db = {rejection:.3f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError, OSError) as err:
        print(f"tune failed: {err}", file=sys.stderr)
        sys.exit(1)
