#!/usr/bin/env python3
"""AGOLF model: block runs at the corner, the real-number model in Icarus, and the transistor two-tone."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, iip3_dbv, read_wrdata  # noqa: E402
from meas.cutoff import cutoff_hz  # noqa: E402
from meas.oob import iip3_oob_dbv  # noqa: E402
from meas.tones import tone  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
""" + "".join(f"osdi {PDK}/libs.tech/ngspice/osdi/{m}.osdi\n"
              for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
PARENTS = ["spice/agolf_atbmux.spice", "spice/agolf_biquad.spice", "spice/agolf_top.spice"]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# TWO-TONE SETTINGS
# In-band as the iip3 bench: -26 dBV each, window 20..40 us over two periods of 100 kHz.
F1, F2, PIN_DBV = 300e3, 500e3, -26.0
T0, FBASE, PERIODS = 20e-6, 100e3, 2
# Out of band: -26 dBV each at 10 and 20.2 MHz, IM3 at 200 kHz, two periods of 200 kHz.
OOB_F1, OOB_F2, OOB_FIM3 = 10e6, 20.2e6, 200e3
OOB_T0, OOB_FBASE, OOB_PERIODS = 20e-6, 200e3, 2
PEAK = math.sqrt(2) * 10 ** (PIN_DBV / 20)

# The source's 50 ohm a side is in series with Rin.
SOURCE_OHM = 50.0
WIRE_VG_F = 27.5e-15      # mean of the two virtual grounds' wire loads in agolf_biquad
WIRE_OUT_F = 45e-15       # mean of V1's and OUT's


# NGSPICE

def run_ngspice(work, name, text):
    """Runs a deck in batch mode; returns the `name = value` lines it printed."""
    (work / f"{name}.sp").write_text(text)
    # stderr goes to its own file: ngspice's gmin-stepping notes arrive
    # unbuffered and can split a printed value line in a shared log.
    with open(work / f"{name}.log", "w") as log, open(work / f"{name}.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                              stderr=err, text=True)
    lines = (work / f"{name}.log").read_text().splitlines()
    notes = (work / f"{name}.err").read_text().splitlines()
    errors = [line.strip() for line in lines + notes if ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise MeasError(f"ngspice {name}: exit {done.returncode}, {errors[:1]}")
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasError(f"{run} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


# OP-AMP BLOCK RUNS
# The op-amp biased by agolf_bias with both CM loops closed as in agolf_biquad.
# Each port (input, first-stage node X1, output) is held through 1 F from a
# source, and huge inductors close the DC loop from the outputs to the inputs,
# so the AC runs read the differential Y matrix between the three ports.
OPAMP_CORE = """Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}
Xbias vdd 0 ib1 ib2 agolf_bias
Xa vdd 0 inp inn outp outn vcm ib1 cms cms cmc lcs lcs agolf_opamp
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm} v(cms)={vcm} v(cmc)=0.35 v(lcs)=0.33
.nodeset v(xbias.nb)=0.34 v(xbias.pb)={vdd-0.59} v(xbias.nr)=0.07 v(xbias.ncas)=0.70 v(xbias.nx)=0
.nodeset v(ib1)={vdd-0.47} v(ib2)={vdd-0.47}
"""

OPAMP_AC = """AGOLF model: op-amp Y matrix between input, X1 and output
{header}{core}
* DC LOOP
Lfp outp inn 1e9
Lfn outn inp 1e9

* PORT HOLDS
.param pin=0 px=0 pout=0 pcm=0
Vip sip 0 dc 0 ac {{0.5*pin}}
Vin sin 0 dc 0 ac {{-0.5*pin}}
Cip sip inp 1
Cin sin inn 1
Vxp sxp 0 dc 0 ac {{0.5*px}}
Vxn sxn 0 dc 0 ac {{-0.5*px}}
Cxp sxp xa.x1p 1
Cxn sxn xa.x1n 1
Vop sop 0 dc 0 ac {{0.5*pout+pcm}}
Von son 0 dc 0 ac {{-0.5*pout+pcm}}
Cop sop outp 1
Con son outn 1

.control
op
let x1p_v = v(xa.x1p)
let x1n_v = v(xa.x1n)
let outp_v = v(outp)
let outn_v = v(outn)
let inp_v = v(inp)
let inn_v = v(inn)
let cmc_v = v(cmc)
let lcs_v = v(lcs)
print x1p_v x1n_v outp_v outn_v inp_v inn_v cmc_v lcs_v
foreach port pin px pout pcm
  alterparam $port = 1
  reset
  ac dec 1 10k 10meg
  let y_in = -(i(vip) - i(vin))
  let y_x = -(i(vxp) - i(vxn))
  let y_out = -(i(vop) - i(von))
  let y_in_re_10k = real(y_in[0])
  let y_in_im_1m = imag(y_in[2])
  let y_x_re_10k = real(y_x[0])
  let y_x_im_1m = imag(y_x[2])
  let y_x_re_10m = real(y_x[3])
  let y_x_im_10m = imag(y_x[3])
  let y_out_re_10k = real(y_out[0])
  let y_out_im_1m = imag(y_out[2])
  echo "y_in_re_10k_$port = $&y_in_re_10k"
  echo "y_in_im_1m_$port = $&y_in_im_1m"
  echo "y_x_re_10k_$port = $&y_x_re_10k"
  echo "y_x_im_1m_$port = $&y_x_im_1m"
  echo "y_x_re_10m_$port = $&y_x_re_10m"
  echo "y_x_im_10m_$port = $&y_x_im_10m"
  echo "y_out_re_10k_$port = $&y_out_re_10k"
  echo "y_out_im_1m_$port = $&y_out_im_1m"
  let y_cm = -(i(vop) + i(von))/2
{cm_reads}
  alterparam $port = 0
end
.endc
.end
"""

# The common-mode admittance a side and the CMFB output, at each of the four
# frequencies of the AC run.
CM_READS = "\n".join(
    f"  let y_cm_re = real(y_cm[{k}])\n  let y_cm_im = imag(y_cm[{k}])\n"
    f"  let w_re = real(v(cmc)[{k}])\n  let w_im = imag(v(cmc)[{k}])\n"
    f'  echo "y_cm_re_{k}_$port = $&y_cm_re"\n  echo "y_cm_im_{k}_$port = $&y_cm_im"\n'
    f'  echo "w_re_{k}_$port = $&w_re"\n  echo "w_im_{k}_$port = $&w_im"' for k in range(4))

# Both stages about the operating point. The inputs are driven about their
# common mode. A floating source holds the X1 difference and reads the first
# stage's current, so the common mode of X1 is left to the stage's own CM loop
# as in the op-amp. The outputs are forced about their operating point and the
# second stage's current is read through zero-volt sources.
OPAMP_DC = """AGOLF model: first and second stage currents about the operating point
{header}{core}
* INPUTS
Vicm icm 0 dc {incm}
Vid vid 0 dc {ind}
Eip inp icm vid 0 0.5
Ein inn icm vid 0 -0.5

* FIRST-STAGE OUTPUT
Vfx xa.x1p xa.x1n dc {x1d}

* OUTPUTS
Vocm ocm 0 dc {outcm}
Vod od 0 dc {outd}
Eop eop ocm od 0 0.5
Eon eon ocm od 0 -0.5
Vmop eop outp dc 0
Vmon eon outn dc 0

* CMFB OUTPUT
* Held at its operating point, so that the output common mode can be stepped.
Vcmc cmc 0 dc {cmc}

.control
set wr_singlescale
set wr_vecnames
dc vid {inlo} {inhi} {instep} vfx {x1lo} {x1hi} {x1step}
let i_x1 = -2*i(vfx)
let in_v = v(vid)
let x1_v = v(xa.x1p) - v(xa.x1n)
wrdata stage1.txt i_x1 in_v x1_v
{stage2}
.endc
.end
"""

# The second stage at its operating point, then with the output common mode
# and the CMFB output each stepped both ways.
STAGE2_SWEEP = """{alter}
dc vfx {x1lo} {x1hi} {x1step} vod {outlo} {outhi} {outstep}
let i_out = i(vmop) - i(vmon)
let i_sum = (i(vmop) + i(vmon))/2
let x1_v = v(xa.x1p) - v(xa.x1n)
let out_v = v(od)
wrdata {name}.txt i_out i_sum x1_v out_v"""
CM_STEP = 0.01

# Sweep spans: the largest peak swing of the linear model over both two-tone
# cases, times a margin, and never under a floor at which the cubic would be
# lost in the simulator's tolerances.
SPAN_MARGIN = 1.5
SPAN_FLOOR = {"in": 0.005, "x1": 0.01, "out": 0.1}
SWEEP_POINTS = 21


def read_sweep(path, names):
    # a nested sweep's scale steps back at each outer point, so read the columns plainly
    with open(path) as table:
        header = table.readline().split()
        rows = np.loadtxt(table, ndmin=2)
    if header[1:] != names or rows.shape != (SWEEP_POINTS ** 2, len(names) + 1):
        raise MeasError(f"{path.name} holds {header} and {rows.shape[0]} rows, not the "
                        f"{SWEEP_POINTS} x {SWEEP_POINTS} sweep of {names}")
    return [rows[:, k + 1] for k in range(len(names))]


def odd_cubic(a, b, current):
    """Least-squares odd cubic in a and b (with a constant); coefficients and largest misfit."""
    terms = np.stack([np.ones_like(a), a, b, a**3, a**2 * b, a * b**2, b**3], axis=1)
    coef, *_ = np.linalg.lstsq(terms, current, rcond=None)
    return coef, float(np.max(np.abs(terms @ coef - current)))


SURFACE_DEGREE = 9


def surface(a, b, current):
    """A smooth Chebyshev surface through the swept grid, and its largest misfit there."""
    alo, ahi, blo, bhi = a.min(), a.max(), b.min(), b.max()

    def scaled(x, y):
        return (2 * (x - alo) / (ahi - alo) - 1, 2 * (y - blo) / (bhi - blo) - 1)

    degrees = [SURFACE_DEGREE, SURFACE_DEGREE]
    coef, *_ = np.linalg.lstsq(np.polynomial.chebyshev.chebvander2d(*scaled(a, b), degrees), current, rcond=None)

    def value(x, y):
        u, w = scaled(x, y)
        if np.max(np.abs(u)) > 1 or np.max(np.abs(w)) > 1:
            raise MeasError("the linear model's swing leaves the swept grid")
        return np.polynomial.chebyshev.chebvander2d(u, w, degrees) @ coef

    return value, float(np.max(np.abs(value(a, b) - current)))


def trajectory_cubic(a, b, current, path_a, path_b):
    """The odd cubic fitted along the path that the linear model takes through the grid."""
    value, misfit = surface(a, b, current)
    coef, path_misfit = odd_cubic(path_a, path_b, value(path_a, path_b))
    return coef, misfit, path_misfit


def opamp_ac(work):
    found = run_ngspice(work, "opamp_ac", OPAMP_AC.format(header=header(), core=OPAMP_CORE, cm_reads=CM_READS))
    ops = dict(zip(["x1p", "x1n", "outp", "outn", "inp", "inn", "cmc"],
                   need(found, ["x1p_v", "x1n_v", "outp_v", "outn_v", "inp_v", "inn_v", "cmc_v"], "opamp_ac")))
    w1, w10 = 2 * math.pi * 1e6, 2 * math.pi * 10e6
    get = lambda name: need(found, [name], "opamp_ac")[0]  # noqa: E731

    # series Rz-Cc branch between X1 and the output, from the X1 current when the output moves
    branch_10m = -complex(get("y_x_re_10m_pout"), get("y_x_im_10m_pout"))
    branch_10k = -get("y_x_re_10k_pout")
    branch_1m_im = -get("y_x_im_1m_pout")
    impedance = 1 / branch_10m
    p = {}
    p["GM1"] = get("y_x_re_10k_pin")
    p["RZ"] = impedance.real
    p["CC"] = -1 / (w10 * impedance.imag)
    p["G1"] = get("y_x_re_10k_px") - branch_10k
    p["C1"] = (get("y_x_im_1m_px") - branch_1m_im) / w1
    p["GM2"] = get("y_out_re_10k_px") + branch_10k
    p["G2"] = get("y_out_re_10k_pout") - branch_10k
    p["C2"] = (get("y_out_im_1m_pout") - branch_1m_im) / w1
    p["CIN"] = get("y_in_im_1m_pin") / w1
    p.update(cm_fit(found))
    for name in ("GM1", "G1", "C1", "GM2", "G2", "C2", "CC", "RZ", "CIN", "ACM", "TCM", "GCMW"):
        if not p[name] > 0:
            raise MeasError(f"op-amp block run gave {name} = {p[name]:.4g}, not positive")
    return p, ops


def opamp_dc(work, p, ops, spans, paths):
    """Odd cubics of both stages along the linear model's paths, from one deck of two sweeps."""
    ind = ops["inp"] - ops["inn"]
    x1d = ops["x1p"] - ops["x1n"]
    outd = ops["outp"] - ops["outn"]
    half = (SWEEP_POINTS - 1) // 2
    limits = {}
    # The stop lies a hundredth of a step past the last point, so rounding never drops it.
    for key, centre in (("in", ind), ("x1", x1d), ("out", outd)):
        span = spans[key]
        limits[f"{key}lo"] = f"{centre - span:.12g}"
        limits[f"{key}hi"] = f"{centre + span * (1 + 0.01 / half):.12g}"
        limits[f"{key}step"] = f"{span / half:.12g}"
    outcm = (ops["outp"] + ops["outn"]) / 2
    steps = [("stage2", ""),
             ("stage2_cm_up", f"alter vocm dc = {outcm + CM_STEP:.10g}"),
             ("stage2_cm_down", f"alter vocm dc = {outcm - CM_STEP:.10g}"),
             ("stage2_w_up", f"alter vocm dc = {outcm:.10g}\nalter vcmc dc = {ops['cmc'] + CM_STEP:.10g}"),
             ("stage2_w_down", f"alter vcmc dc = {ops['cmc'] - CM_STEP:.10g}")]
    stage2 = "\n".join(STAGE2_SWEEP.format(name=name, alter=alter, **limits) for name, alter in steps)
    deck = OPAMP_DC.format(header=header(), core=OPAMP_CORE,
                           incm=f"{(ops['inp'] + ops['inn']) / 2:.10g}", ind=f"{ind:.10g}",
                           x1d=f"{x1d:.10g}", outcm=f"{outcm:.10g}", cmc=f"{ops['cmc']:.10g}",
                           outd=f"{outd:.10g}", stage2=stage2, **limits)
    run_ngspice(work, "opamp_dc", deck)

    # First stage. Its current into X1 is the holder's with the sign turned, and
    # the model's VG is the op-amp's INN less INP (VG1 is fed from the filter's INP).
    current, vin, x = read_sweep(work / "stage1.txt", ["i_x1", "in_v", "x1_v"])
    coef, misfit1, path1 = trajectory_cubic(-(vin - ind), x - x1d, -current, paths["VG"], paths["X"])
    q = {"GM1_DC": coef[1], "G1_DC": -coef[2], "GM3": coef[3], "GV2X": coef[4], "GVX2": coef[5],
         "G13": -coef[6], "STAGE1_MISFIT": misfit1, "STAGE1_PATH_MISFIT": path1}

    # Second stage, an odd cubic in X1 and the output.
    sweeps = {name: read_sweep(work / f"{name}.txt", ["i_out", "i_sum", "x1_v", "out_v"]) for name, _ in steps}
    current, total, x, v = sweeps["stage2"]
    x, v = x - x1d, v - outd
    coef, misfit2, path2 = trajectory_cubic(x, v, current, paths["X"], paths["OUT"])
    q.update({"GM2_DC": coef[1], "G2_DC": coef[2], "G3": coef[3], "GX2V": coef[4], "GXV2": coef[5],
              "GO3": coef[6], "STAGE2_MISFIT": misfit2, "STAGE2_PATH_MISFIT": path2})

    # Common mode. The even part of the current a side drives the output common
    # mode, and the output common mode and the CMFB output tilt the differential
    # current in proportion to X1 and the output.
    on_path = lambda values: surface(x, v, values)[0](paths["X"], paths["OUT"])  # noqa: E731
    even = on_path(total)
    terms = np.stack([np.ones_like(even), paths["X"] ** 2, paths["X"] * paths["OUT"], paths["OUT"] ** 2], axis=1)
    coef, *_ = np.linalg.lstsq(terms, even, rcond=None)
    q.update({"ECXX": coef[1], "ECXV": coef[2], "ECVV": coef[3]})
    terms = np.stack([np.ones_like(even), paths["X"], paths["OUT"]], axis=1)
    for node, up, down in (("C", "stage2_cm_up", "stage2_cm_down"), ("W", "stage2_w_up", "stage2_w_down")):
        slope = (on_path(sweeps[up][0]) - on_path(sweeps[down][0])) / (2 * CM_STEP)
        coef, *_ = np.linalg.lstsq(terms, slope, rcond=None)
        q[f"KX{node}"], q[f"KV{node}"] = coef[1], coef[2]
    return q


def cm_fit(found):
    """The op-amp's output common mode a side: its CMFB output W and its admittance.

    W follows the output common mode through one pole, W = ACM VC / (1 + s TCM),
    and the admittance is GCM0 + s CCM0 + GCMW W / VC."""
    s = np.array([2j * math.pi * 10 ** (4 + k) for k in range(4)])
    w = np.array([complex(found[f"w_re_{k}_pcm"], found[f"w_im_{k}_pcm"]) for k in range(4)])
    y = np.array([complex(found[f"y_cm_re_{k}_pcm"], found[f"y_cm_im_{k}_pcm"]) for k in range(4)])
    # 1/W = (1 + s TCM) / ACM, linear in 1/ACM and TCM/ACM
    rows = np.concatenate([np.stack([np.ones(4), s.imag * 0], 1), np.stack([np.zeros(4), s.imag], 1)])
    inv = 1 / w
    (a, b), *_ = np.linalg.lstsq(rows, np.concatenate([inv.real, inv.imag]), rcond=None)
    acm, tcm = 1 / a, b / a
    pole = acm / (1 + s * tcm)
    columns = [np.ones(4, dtype=complex), s, pole]
    rows = np.concatenate([np.stack([c.real for c in columns], 1), np.stack([c.imag for c in columns], 1)])
    (g0, c0, gw), *_ = np.linalg.lstsq(rows, np.concatenate([y.real, y.imag]), rcond=None)
    if c0 < 0:
        # a capacitance below zero is no part of the op-amp; fit without it
        (g0, gw), *_ = np.linalg.lstsq(rows[:, [0, 2]], np.concatenate([y.real, y.imag]), rcond=None)
        c0 = 0.0
    fit = g0 + s * c0 + gw * pole
    return {"ACM": acm, "TCM": tcm, "GCM0": g0, "CCM0": c0, "GCMW": gw,
            "CM_MISFIT": float(np.max(np.abs(fit - y) / np.abs(y))),
            "W_MISFIT": float(np.max(np.abs(pole - w) / np.abs(w)))}


# LINEAR MODEL
# The model's own equations without their cubics, solved in the frequency
# domain, give each node's swing for the sweep spans.
NODES = ["VG1", "X1", "Z1", "V1", "VG2", "X2", "Z2", "OUT"]


def linear_response(p, capbank, freq):
    """Each node of the linear model per volt of differential input at freq."""
    s = 2j * math.pi * freq
    cvg, cout = p["CVG"], p["C2"] + p["CV"] + p["CLOAD"]

    def residual(n, vin):
        vg1, x1, z1, v1, vg2, x2, z2, out = n
        return np.array([
            (vin - vg1) / p["RIN"] + (v1 - vg1) / p["RQ"] - (out + vg1) / p["R3"] + s * capbank * (v1 - vg1) - s * cvg * vg1,
            p["GM1"] * vg1 - p["G1"] * x1 - s * p["C1"] * x1 + (z1 - x1) / p["RZ"],
            (x1 - z1) / p["RZ"] - s * p["CC"] * (z1 - v1),
            -(p["GM2"] * x1 + p["G2"] * v1) - s * (p["C2"] + p["CV"]) * v1 + s * p["CC"] * (z1 - v1)
            - s * capbank * (v1 - vg1) - (v1 - vg1) / p["RQ"] - (v1 - vg2) / p["R2"],
            (v1 - vg2) / p["R2"] + s * capbank * (out - vg2) - s * cvg * vg2,
            p["GM1"] * vg2 - p["G1"] * x2 - s * p["C1"] * x2 + (z2 - x2) / p["RZ"],
            (x2 - z2) / p["RZ"] - s * p["CC"] * (z2 - out),
            -(p["GM2"] * x2 + p["G2"] * out) - s * cout * out + s * p["CC"] * (z2 - out)
            - s * capbank * (out - vg2) - (out + vg1) / p["R3"] - out / p["RLOAD"],
        ], dtype=complex)

    zero = np.zeros(len(NODES), dtype=complex)
    matrix = np.stack([residual(np.eye(len(NODES))[k], 0.0) for k in range(len(NODES))], axis=1)
    return dict(zip(NODES, np.linalg.solve(matrix, -residual(zero, 1.0))))


PATH_POINTS = 4000


def sweep_spans(p, capbank):
    """Sweep spans and the paths of each op-amp's nodes from the linear model at both two-tone cases.

    Each path samples one whole period of the tones' common base, for both
    op-amps (VG1, X1, V1 and VG2, X2, OUT) and both cases end to end."""
    peaks = {name: 0.0 for name in NODES}
    paths = {"VG": [], "X": [], "OUT": []}
    for pair, base in (((F1, F2), FBASE), ((OOB_F1, OOB_F2), OOB_FBASE)):
        responses = [linear_response(p, capbank, f) for f in pair]
        t = np.arange(PATH_POINTS) / (PATH_POINTS * base)
        wave = {name: PEAK * sum(abs(r[name]) * np.sin(2 * math.pi * f * t + np.angle(r[name]))
                                 for f, r in zip(pair, responses)) for name in NODES}
        for name in NODES:
            peaks[name] = max(peaks[name], PEAK * sum(abs(r[name]) for r in responses))
        for key, first, second in (("VG", "VG1", "VG2"), ("X", "X1", "X2"), ("OUT", "V1", "OUT")):
            paths[key] += [wave[first], wave[second]]
    largest = {"in": max(peaks["VG1"], peaks["VG2"]), "x1": max(peaks["X1"], peaks["X2"]),
               "out": max(peaks["V1"], peaks["OUT"])}
    spans = {key: max(SPAN_MARGIN * value, SPAN_FLOOR[key]) for key, value in largest.items()}
    return spans, peaks, {key: np.concatenate(value) for key, value in paths.items()}


# CAPACITOR BANK
CAPBANK = """AGOLF model: capacitor bank per code at 1 MHz
{header}.param code=14 testen=0 atbsel=0 tedge=0
.param drive_a=1 drive_b=0
Vvdd vdd 0 {{vdd}}
Va a 0 dc {{vcm}} ac {{drive_a}}
Vb b 0 dc {{vcm}} ac {{drive_b}}
Xc a b d0 d1 d2 d3 d4 vdd 0 agolf_capbank
.include {pins}

.control
let c = 0
while c < 32
  alterparam code = $&c
  reset
  ac lin 1 1meg 1meg
  let c_ab = imag(i(vb))/(2*pi*1e6)
  let c_a = -imag(i(va))/(2*pi*1e6) - c_ab
  echo "cbank_$&c = $&c_ab"
  echo "ca_$&c = $&c_a"
  let c = c + 1
end
alterparam code = 14
alterparam drive_a = 0
alterparam drive_b = 1
reset
ac lin 1 1meg 1meg
let c_b = -imag(i(vb))/(2*pi*1e6) - imag(i(va))/(2*pi*1e6)
echo "cb_14 = $&c_b"
.endc
.end
"""


def capbank_runs(work):
    found = run_ngspice(work, "capbank", CAPBANK.format(header=header(), pins=ROOT / "benches/pins.inc"))
    cbank = np.array(need(found, [f"cbank_{c}" for c in range(32)], "capbank"))
    bits = np.array([[1.0] + [(c >> k) & 1 for k in range(5)] for c in range(32)])
    fit, *_ = np.linalg.lstsq(bits, cbank, rcond=None)
    misfit = float(np.max(np.abs(bits @ fit - cbank)))
    p = {"CFIX": fit[0], **{f"CBIT{k}": fit[k + 1] for k in range(5)}}
    p["CBANK_A"], p["CBANK_B"] = need(found, ["ca_14", "cb_14"], "capbank")
    return p, cbank, misfit


# RESISTORS
RESISTORS = {"RIN": "w=2u l=38.42u", "RQ": "w=4u l=108.84u", "R2": "w=4u l=154.05u"}
RESISTOR_DECK = """AGOLF model: rppd resistors of agolf_biquad about VCM
{header}Vvcm vcm 0 {{vcm}}
{devices}
.control
op
{prints}
.endc
.end
"""


def resistor_runs(work):
    devices, prints = [], []
    for name, size in RESISTORS.items():
        low = name.lower()
        devices.append(f"V{low} t{low} 0 dc {{vcm+0.01}}\nXR{low} t{low} vcm vcm rppd {size} b=0")
        prints.append(f"let r_{low} = 0.01/(-i(v{low}))\necho \"r_{low} = $&r_{low}\"")
    found = run_ngspice(work, "resistors", RESISTOR_DECK.format(
        header=header(), devices="\n".join(devices), prints="\n".join(prints)))
    values = need(found, [f"r_{name.lower()}" for name in RESISTORS], "resistors")
    return dict(zip(RESISTORS, values))


# TRANSISTOR TWO-TONES
# Each runs beside the block runs and the model: the in-band deck in bench
# model, the out-of-band deck in bench model_oob.


def transistor_deck(name):
    """benches/NAME.sp with absolute includes and the corner's header and cells."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    out = [lines[0], header().rstrip("\n")]
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            line = f".include {(ROOT / 'benches' / target).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def transistor_start(work, name):
    (work / f"{name}.sp").write_text(transistor_deck(name))
    log = open(work / f"{name}.log", "w")
    err = open(work / f"{name}.err", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                            stderr=err), (log, err)


def transistor_wait(work, name, proc, logs):
    code = proc.wait()
    for log in logs:
        log.close()
    lines = (work / f"{name}.log").read_text().splitlines()
    notes = (work / f"{name}.err").read_text().splitlines()
    errors = [line.strip() for line in lines + notes if ERROR.match(line)]
    if code != 0 or errors:
        raise MeasError(f"transistor deck {name}: ngspice exit {code}, {errors[:1]}")
    return lines


def transistor_inband(work, proc, logs):
    transistor_wait(work, "iip3", proc, logs)
    data = read_wrdata(work / "iip3.txt")
    return iip3_dbv(data["time"], data["v(outp)"] - data["v(outn)"], F1, F2, PIN_DBV, T0, FBASE, PERIODS)


# The deck's own window: whole periods of 200 kHz from T0, as stated in its comments.
SPICE_OOB_T0, SPICE_OOB_PERIODS = 3e-6, 1
DECK_CODE = re.compile(r"^\.param\s+code\s*=\s*(\d+)\b", re.IGNORECASE)


def deck_code(name):
    """The code that benches/NAME.sp sets on its .param line."""
    codes = [int(m.group(1)) for m in map(DECK_CODE.match, (ROOT / "benches" / f"{name}.sp").read_text().splitlines()) if m]
    if len(codes) != 1 or not 0 <= codes[0] <= 31:
        raise MeasError(f"benches/{name}.sp sets code {codes}, not one code from 0 to 31")
    return codes[0]


def transistor_oob(work, proc, logs):
    lines = transistor_wait(work, "iip3_oob", proc, logs)
    gains = [float(m.group(2)) for m in map(VALUE.match, lines) if m and m.group(1) == "gain_200k_db"]
    if len(gains) != 1:
        raise MeasError(f"iip3_oob printed gain_200k_db {len(gains)} times, not once")
    data = read_wrdata(work / "iip3_oob.txt")
    result = iip3_oob_dbv(data["time"], data["v(outp)"] - data["v(outn)"], OOB_F1, OOB_F2, PIN_DBV, gains[0],
                          SPICE_OOB_T0, OOB_FBASE, SPICE_OOB_PERIODS)
    result["gain_db"] = gains[0]
    return result


# MODEL IN ICARUS
MODEL_PARAMS = ["RIN", "RQ", "R2", "R3", "CFIX", "CBIT0", "CBIT1", "CBIT2", "CBIT3", "CBIT4",
                "GM1", "GM3", "GV2X", "GVX2", "G1", "G13", "C1", "GM2", "G3", "GX2V", "GXV2", "G2", "GO3",
                "C2", "CC", "RZ", "CVG", "CV", "RLOAD", "CLOAD",
                "ECXX", "ECXV", "ECVV", "GCM0", "CCM0", "GCMW", "ACM", "TCM", "KXC", "KVC", "KXW", "KVW",
                "VDD", "VCM"]
NOMINAL_CODE = 14

TWO_TONE_TB = """`timescale 1ns/1ps
module model_tb;
    localparam real PI = 3.14159265358979;
    real vin_band, vin_oob, vin_gain, t;
    real vout [0:{last}];
    integer file [0:{last}];

{instances}

    initial begin
{opens}
        vin_band = 0.0;
        vin_oob = 0.0;
        vin_gain = 0.0;
        #0.5;
        repeat ({steps}) begin
            t = $realtime * 1.0e-9 + 0.5e-9;
            vin_band = {peak} * ($sin(2.0 * PI * {f1} * t) + $sin(2.0 * PI * {f2} * t));
            vin_oob = {peak} * ($sin(2.0 * PI * {g1} * t) + $sin(2.0 * PI * {g2} * t));
            vin_gain = {peak} * $sin(2.0 * PI * {fim3} * t);
            #1;
            if ($realtime >= {start_ns})
                for (int k = 0; k <= {last}; k++)
                    $fdisplay(file[k], "%.6e %.15e", $realtime * 1.0e-9, vout[k]);
        end
        for (int k = 0; k <= {last}; k++) $fclose(file[k]);
        $display("nonconverged = %0d", {nonconverged});
        $finish;
    end
endmodule
"""


def param_list(p):
    return ", ".join(f".{name}({p[name]:.10e})" for name in MODEL_PARAMS)


def run_icarus(work, name, text):
    (work / f"{name}.sv").write_text(text)
    with open(work / f"{name}.log", "w") as log:
        for command in (["iverilog", "-g2012", "-o", f"{name}.vvp", f"{name}.sv", str(ROOT / "rtl/agolf_model.sv")],
                        ["vvp", "-n", f"{name}.vvp"]):
            done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, text=True)
            if done.returncode != 0:
                raise MeasError(f"{command[0]} {name}: exit {done.returncode}")
    text = (work / f"{name}.log").read_text()
    match = re.search(r"nonconverged = (\d+)", text)
    if not match:
        raise MeasError(f"{name}: the model printed no count of nonconverged steps")
    if int(match.group(1)) != 0:
        raise MeasError(f"{name}: {match.group(1)} model steps did not converge")


def read_columns(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 2:
        raise MeasError(f"{path.name}: no samples")
    return data[:, 0], data[:, 1]


def model_two_tone(work, p, oob_codes):
    """In-band IIP3 at the nominal code, and the out-of-band IIP3 and 200 kHz gain at each of oob_codes."""
    runs = [("inband", "vin_band", NOMINAL_CODE)]
    for code in oob_codes:
        runs += [(f"oob{code}", "vin_oob", code), (f"gain{code}", "vin_gain", code)]
    end = max(T0 + PERIODS / FBASE, OOB_T0 + OOB_PERIODS / OOB_FBASE)
    instances = "\n".join(f"    agolf_model #({param_list(p)}) {name} (.vin({source}), .code(5'd{code}), .vout(vout[{k}]));"
                           for k, (name, source, code) in enumerate(runs))
    opens = "\n".join(f'        file[{k}] = $fopen("model_{name}.txt", "w");\n        $fdisplay(file[{k}], "time vout");'
                       for k, (name, _, _) in enumerate(runs))
    run_icarus(work, "model_tb", TWO_TONE_TB.format(
        last=len(runs) - 1, instances=instances, opens=opens,
        steps=int(round(end * 1e9)) + 2, peak=f"{PEAK:.10e}",
        f1=F1, f2=F2, g1=OOB_F1, g2=OOB_F2, fim3=OOB_FIM3, start_ns=int(min(T0, OOB_T0) * 1e9) - 10,
        nonconverged=" + ".join(f"{name}.nonconverged" for name, _, _ in runs)))
    t, v = read_columns(work / "model_inband.txt")
    band = iip3_dbv(t, v, F1, F2, PIN_DBV, T0, FBASE, PERIODS)
    oob = {}
    for code in oob_codes:
        t, v = read_columns(work / f"model_gain{code}.txt")
        gain_db = 20 * math.log10(abs(tone(t, v, OOB_FIM3, OOB_T0, OOB_FBASE, OOB_PERIODS)) / PEAK)
        t, v = read_columns(work / f"model_oob{code}.txt")
        oob[code] = iip3_oob_dbv(t, v, OOB_F1, OOB_F2, PIN_DBV, gain_db, OOB_T0, OOB_FBASE, OOB_PERIODS)
        oob[code]["gain_db"] = gain_db
    return band, oob


# MODEL CUT-OFF PER CODE
# All 32 codes side by side, each driven by the same small multitone: 100 kHz
# and 0.5 to 1.8 MHz in 100 kHz steps, read over one period of 100 kHz after 6 us.
CODE_T0, CODE_FBASE = 6e-6, 100e3
CODE_FREQS = [100e3] + [k * 100e3 for k in range(5, 19)]
CODE_PEAK = 1e-3

CODES_TB = """`timescale 1ns/1ps
module model_codes_tb;
    localparam real PI = 3.14159265358979;
    real vin, t;
    real vout [0:31];
    integer file, k;

{instances}

    initial begin
        file = $fopen("model_codes.txt", "w");
        vin = 0.0;
        #0.5;
        repeat ({steps}) begin
            t = $realtime * 1.0e-9 + 0.5e-9;
            vin = {tones};
            #1;
            if ($realtime >= {start_ns}) begin
                $fwrite(file, "%.6e", $realtime * 1.0e-9);
                for (k = 0; k < 32; k++) $fwrite(file, " %.15e", vout[k]);
                $fwrite(file, "\\n");
            end
        end
        $fclose(file);
        $display("nonconverged = %0d", {nonconverged});
        $finish;
    end
endmodule
"""


def model_codes(work, p, cbank):
    """Cut-off in Hz of the model at each code."""
    # The drawn bank is not quite a sum of its branches (an off branch couples
    # into B through the on ones), so each code's model takes the bank's own C
    # at that code through its CFIX.
    instances = []
    for c in range(32):
        branches = sum(p[f"CBIT{k}"] for k in range(5) if (c >> k) & 1)
        own = dict(p, CFIX=cbank[c] - branches)
        instances.append(f"    agolf_model #({param_list(own)}) filter{c} (.vin(vin), .code(5'd{c}), .vout(vout[{c}]));")
    tones = " + ".join(f"$sin(2.0 * PI * {f:.1f} * t + {0.7 * k * k:.4f})" for k, f in enumerate(CODE_FREQS))
    end = CODE_T0 + 1 / CODE_FBASE
    run_icarus(work, "model_codes_tb", CODES_TB.format(
        instances="\n".join(instances), steps=int(round(end * 1e9)) + 2, tones=f"{CODE_PEAK:.6e} * ({tones})",
        start_ns=int(CODE_T0 * 1e9) - 10,
        nonconverged=" + ".join(f"filter{c}.nonconverged" for c in range(32))))
    data = np.loadtxt(work / "model_codes.txt")
    t = data[:, 0]
    freqs = np.array(CODE_FREQS)
    fc = []
    for c in range(32):
        gain = [20 * math.log10(abs(tone(t, data[:, c + 1], f, CODE_T0, CODE_FBASE, 1)) / CODE_PEAK)
                for f in CODE_FREQS]
        # a cubic through the points in log f, evaluated finely, then the cut-off search
        fine = np.exp(np.linspace(math.log(freqs[0]), math.log(freqs[-1]), 4000))
        spline = np.polynomial.polynomial.Polynomial.fit(np.log(freqs[1:]), gain[1:], 5)
        curve = np.concatenate(([gain[0]], spline(np.log(fine[fine > freqs[1]]))))
        fc.append(cutoff_hz(np.concatenate(([freqs[0]], fine[fine > freqs[1]])), curve, ref_freq=100e3))
    return np.array(fc)


# ASSEMBLY
def model_params(work):
    opamp, ops = opamp_ac(work)
    cap, cbank, misfit = capbank_runs(work)
    res = resistor_runs(work)
    p = dict(opamp)
    p.update(cap)
    p["RIN"] = res["RIN"] + SOURCE_OHM
    p["RQ"] = res["RQ"]
    p["R2"] = res["R2"]
    p["R3"] = res["R2"]          # same geometry
    p["RLOAD"] = res["R2"]       # next stage, same geometry
    p["CLOAD"] = 1e-12
    p["CVG"] = opamp["CIN"] + cap["CBANK_B"] + WIRE_VG_F
    p["CV"] = cap["CBANK_A"] + WIRE_OUT_F
    p["VDD"] = float(os.environ["SIGNOFF_VDD"])
    p["VCM"] = float(os.environ["SIGNOFF_VCM"])

    spans, peaks, paths = sweep_spans(p, cbank[NOMINAL_CODE])
    p.update(opamp_dc(work, p, ops, spans, paths))
    for name in ("in", "x1", "out"):
        p[f"SPAN_{name.upper()}"] = spans[name]
    for name in NODES:
        p[f"LINEAR_PEAK_{name}"] = peaks[name]
    write_params(work, p)
    return p, ops, cbank, misfit


def write_params(work, p):
    """The model's parameters at this corner, one NAME VALUE line each, for the corner file."""
    lines = [f"corner {os.environ['SIGNOFF_CORNER']}"]
    lines += [f"{name} {p[name]:.10e}" for name in MODEL_PARAMS]
    (work / "model_params.txt").write_text("\n".join(lines) + "\n")


def print_params(p, ops, misfit):
    for name in sorted(p):
        print(f"param {name}: {p[name]:.6g}")
    for name in sorted(ops):
        print(f"detail op {name}: {ops[name]:.5f}")
    print(f"detail capbank fit misfit: {misfit * 1e15:.3f} fF")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", default="agreement", choices=["agreement", "codes", "oob"])
    part = parser.parse_args().part
    work = Path(os.environ["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(SPICEINIT)

    if part == "codes":
        p, ops, cbank, misfit = model_params(work)
        print_params(p, ops, misfit)
        fc = model_codes(work, p, cbank)
        steps = 100 * (fc[:-1] / fc[1:] - 1)
        for c in range(32):
            print(f"detail code {c}: C {cbank[c] * 1e12:.4f} pF, model fc {fc[c] / 1e6:.5f} MHz"
                  + (f", step to next {steps[c]:.3f}%" if c < 31 else ""))
        print(f"fc_code14_mhz = {fc[14] / 1e6:.5f}")
        print(f"step_max_pct = {np.max(np.abs(steps)):.4f}")
        for step in steps:
            print(f"step_pct = {step:.4f}")
        # A step that prints as 0.0000 would meet the row's min of 0, so the bench refuses it.
        flat = [c for c in range(31) if round(steps[c], 4) == 0]
        if flat:
            raise MeasError("the model's cut-off stays flat from code "
                            + ", ".join(f"{c} to {c + 1} ({steps[c]:.4f}%)" for c in flat))
        return 0

    # The out-of-band part runs the transistors at the deck's own code, and the
    # model at that code beside them.
    transistor = "iip3_oob" if part == "oob" else "iip3"
    oob_codes = [deck_code("iip3_oob")] if part == "oob" else [NOMINAL_CODE]
    for old in work.glob("model_*.txt"):
        old.unlink()
    (work / f"{transistor}.txt").unlink(missing_ok=True)
    proc, logs = transistor_start(work, transistor)
    try:
        p, ops, cbank, misfit = model_params(work)
        print_params(p, ops, misfit)
        band, oob = model_two_tone(work, p, oob_codes)
        if part == "oob":
            spice_oob = transistor_oob(work, proc, logs)
        else:
            spice = transistor_inband(work, proc, logs)
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        for log in logs:
            log.close()

    for code in oob_codes:
        print(f"detail model at code {code}: gain at 200 kHz {oob[code]['gain_db']:.4f} dB, "
              f"oob im3 out {oob[code]['im3_out_dbv']:.3f} dBV, oob iip3 {oob[code]['iip3_oob_dbv']:.3f} dBV")
    if part == "oob":
        code = oob_codes[0]
        print(f"detail transistors at code {code}: gain at 200 kHz {spice_oob['gain_db']:.4f} dB, "
              f"oob im3 out {spice_oob['im3_out_dbv']:.3f} dBV")
        print(f"iip3_oob_model_dbv = {oob[code]['iip3_oob_dbv']:.3f}")
        print(f"iip3_oob_spice_dbv = {spice_oob['iip3_oob_dbv']:.3f}")
        print(f"iip3_oob_error_db = {abs(oob[code]['iip3_oob_dbv'] - spice_oob['iip3_oob_dbv']):.3f}")
        return 0

    for key in ("tone_low_dbv", "tone_high_dbv", "im3_low_dbv", "im3_high_dbv", "iip3_low_dbv", "iip3_high_dbv"):
        print(f"detail model {key}: {band[key]:.3f}")
        print(f"detail transistors {key}: {spice[key]:.3f}")
    print(f"iip3_dbv = {band['iip3_dbv']:.3f}")
    print(f"iip3_spice_dbv = {spice['iip3_dbv']:.3f}")
    print(f"iip3_error_db = {abs(band['iip3_dbv'] - spice['iip3_dbv']):.3f}")
    print(f"iip3_oob_dbv = {oob[NOMINAL_CODE]['iip3_oob_dbv']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError, OSError, ValueError) as err:
        print(f"model failed: {err}", file=sys.stderr)
        sys.exit(1)
