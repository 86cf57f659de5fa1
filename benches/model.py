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
    with open(work / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                              stderr=subprocess.STDOUT, text=True)
    lines = (work / f"{name}.log").read_text().splitlines()
    errors = [line.strip() for line in lines if ERROR.match(line)]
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
.param pin=0 px=0 pout=0
Vip sip 0 dc 0 ac {{0.5*pin}}
Vin sin 0 dc 0 ac {{-0.5*pin}}
Cip sip inp 1
Cin sin inn 1
Vxp sxp 0 dc 0 ac {{0.5*px}}
Vxn sxn 0 dc 0 ac {{-0.5*px}}
Cxp sxp xa.x1p 1
Cxn sxn xa.x1n 1
Vop sop 0 dc 0 ac {{0.5*pout}}
Von son 0 dc 0 ac {{-0.5*pout}}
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
foreach port pin px pout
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
  alterparam $port = 0
end
.endc
.end
"""

# The first-stage nodes and the outputs are forced about their operating
# point, with the common modes of the operating point, and the differential
# current into the outputs is read through zero-volt sources.
OPAMP_DC = """AGOLF model: second-stage current against X1 and the output
{header}{core}
Lfp outp inn 1e9
Lfn outn inp 1e9

* FORCED NODES
Vxcm xcm 0 dc {x1cm}
Vxd xd 0 dc 0
Exp xa.x1p xcm xd 0 0.5
Exn xa.x1n xcm xd 0 -0.5
Vocm ocm 0 dc {outcm}
Vod od 0 dc 0
Eop eop ocm od 0 0.5
Eon eon ocm od 0 -0.5
Vmop eop outp dc 0
Vmon eon outn dc 0

.control
set wr_singlescale
set wr_vecnames
dc vxd {x1lo} {x1hi} {x1step} vod {outlo} {outhi} {outstep}
let i_out = i(vmop) - i(vmon)
let x1_v = v(xd)
let out_v = v(od)
wrdata stage2.txt i_out x1_v out_v
.endc
.end
"""

X1_SPAN = 0.03        # V differential each side of the operating point
OUT_SPAN = 0.30


def opamp_runs(work):
    core = OPAMP_CORE
    found = run_ngspice(work, "opamp_ac", OPAMP_AC.format(header=header(), core=core))
    ops = dict(zip(["x1p", "x1n", "outp", "outn", "inp", "inn"],
                   need(found, ["x1p_v", "x1n_v", "outp_v", "outn_v", "inp_v", "inn_v"], "opamp_ac")))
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
    for name in ("GM1", "G1", "C1", "GM2", "G2", "C2", "CC", "RZ", "CIN"):
        if not p[name] > 0:
            raise MeasError(f"op-amp block run gave {name} = {p[name]:.4g}, not positive")

    # second stage over the swing it sees at -26 dBV a tone: an odd cubic in X1 and the output
    x1d = ops["x1p"] - ops["x1n"]
    outd = ops["outp"] - ops["outn"]
    deck = OPAMP_DC.format(header=header(), core=core, x1cm=f"{(ops['x1p'] + ops['x1n']) / 2:.10g}",
                           outcm=f"{(ops['outp'] + ops['outn']) / 2:.10g}",
                           x1lo=f"{x1d - X1_SPAN:.10g}", x1hi=f"{x1d + X1_SPAN:.10g}", x1step=f"{X1_SPAN / 10:.6g}",
                           outlo=f"{outd - OUT_SPAN:.10g}", outhi=f"{outd + OUT_SPAN:.10g}", outstep=f"{OUT_SPAN / 10:.6g}")
    run_ngspice(work, "opamp_dc", deck)
    # a nested sweep's scale steps back at each outer point, so read the columns plainly
    with open(work / "stage2.txt") as table:
        names = table.readline().split()
        rows = np.loadtxt(table, ndmin=2)
    if [names[k] for k in (1, 2, 3)] != ["i_out", "x1_v", "out_v"] or rows.shape != (21 * 21, 4):
        raise MeasError(f"stage2.txt holds {names} and {rows.shape[0]} rows, not the 21 x 21 sweep")
    current, x, v = rows[:, 1], rows[:, 2] - x1d, rows[:, 3] - outd
    terms = np.stack([np.ones_like(x), x, v, x**3, x**2 * v, x * v**2, v**3], axis=1)
    coef, *_ = np.linalg.lstsq(terms, current, rcond=None)
    p["GM2_DC"], p["G2_DC"] = coef[1], coef[2]
    p["G3"], p["GX2V"], p["GXV2"], p["GO3"] = coef[3], coef[4], coef[5], coef[6]
    p["STAGE2_MISFIT"] = float(np.max(np.abs(terms @ coef - current)))
    return p, ops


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
RESISTORS = {"RIN": "w=2u l=38.42u", "RQ": "w=2u l=54.45u", "R2": "w=2u l=77.12u"}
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


# TRANSISTOR TWO-TONE
def transistor_deck():
    """benches/iip3.sp with absolute includes and the corner's header and cells."""
    lines = (ROOT / "benches/iip3.sp").read_text().splitlines()
    out = [lines[0], header().rstrip("\n")]
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            line = f".include {(ROOT / 'benches' / target).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def transistor_start(work):
    (work / "iip3.sp").write_text(transistor_deck())
    log = open(work / "iip3.log", "w")
    return subprocess.Popen(["ngspice", "-b", "iip3.sp"], cwd=work, stdout=log,
                            stderr=subprocess.STDOUT), log


def transistor_finish(work, proc, log):
    code = proc.wait()
    log.close()
    errors = [line.strip() for line in (work / "iip3.log").read_text().splitlines() if ERROR.match(line)]
    if code != 0 or errors:
        raise MeasError(f"transistor two-tone: ngspice exit {code}, {errors[:1]}")
    data = read_wrdata(work / "iip3.txt")
    return iip3_dbv(data["time"], data["v(outp)"] - data["v(outn)"], F1, F2, PIN_DBV, T0, FBASE, PERIODS)


# MODEL IN ICARUS
MODEL_PARAMS = ["RIN", "RQ", "R2", "R3", "CFIX", "CBIT0", "CBIT1", "CBIT2", "CBIT3", "CBIT4",
                "GM1", "G1", "C1", "GM2", "G3", "GX2V", "GXV2", "G2", "GO3", "C2", "CC", "RZ", "CVG", "CV", "RLOAD", "CLOAD"]

TWO_TONE_TB = """`timescale 1ns/1ps
module model_tb;
    localparam real PI = 3.14159265358979;
    real vin_band, vin_oob, vin_gain, vout_band, vout_oob, vout_gain, t;
    integer band, oob, gain;

    agolf_model #({params}) inband (.vin(vin_band), .code(5'd14), .vout(vout_band));
    agolf_model #({params}) outband (.vin(vin_oob), .code(5'd14), .vout(vout_oob));
    agolf_model #({params}) passband (.vin(vin_gain), .code(5'd14), .vout(vout_gain));

    initial begin
        band = $fopen("model_inband.txt", "w");
        oob = $fopen("model_oob.txt", "w");
        gain = $fopen("model_gain.txt", "w");
        $fdisplay(band, "time vout");
        $fdisplay(oob, "time vout");
        $fdisplay(gain, "time vout");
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
            if ($realtime >= {start_ns}) begin
                $fdisplay(band, "%.6e %.15e", $realtime * 1.0e-9, vout_band);
                $fdisplay(oob, "%.6e %.15e", $realtime * 1.0e-9, vout_oob);
                $fdisplay(gain, "%.6e %.15e", $realtime * 1.0e-9, vout_gain);
            end
        end
        $fclose(band);
        $fclose(oob);
        $fclose(gain);
        $display("nonconverged = %0d", inband.nonconverged + outband.nonconverged + passband.nonconverged);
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


def model_two_tone(work, p):
    end = max(T0 + PERIODS / FBASE, OOB_T0 + OOB_PERIODS / OOB_FBASE)
    run_icarus(work, "model_tb", TWO_TONE_TB.format(
        params=param_list(p), steps=int(round(end * 1e9)) + 2, peak=f"{PEAK:.10e}",
        f1=F1, f2=F2, g1=OOB_F1, g2=OOB_F2, fim3=OOB_FIM3, start_ns=int(min(T0, OOB_T0) * 1e9) - 10))
    t, v = read_columns(work / "model_inband.txt")
    band = iip3_dbv(t, v, F1, F2, PIN_DBV, T0, FBASE, PERIODS)
    t, v = read_columns(work / "model_gain.txt")
    gain_db = 20 * math.log10(abs(tone(t, v, OOB_FIM3, OOB_T0, OOB_FBASE, OOB_PERIODS)) / PEAK)
    t, v = read_columns(work / "model_oob.txt")
    oob = iip3_oob_dbv(t, v, OOB_F1, OOB_F2, PIN_DBV, gain_db, OOB_T0, OOB_FBASE, OOB_PERIODS)
    return band, oob, gain_db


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
    opamp, ops = opamp_runs(work)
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
    return p, ops, cbank, misfit


def print_params(p, ops, misfit):
    for name in sorted(p):
        print(f"param {name}: {p[name]:.6g}")
    for name in sorted(ops):
        print(f"detail op {name}: {ops[name]:.5f}")
    print(f"detail capbank fit misfit: {misfit * 1e15:.3f} fF")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", default="agreement", choices=["agreement", "codes"])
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
        if np.any(steps <= 0):
            print("the model's cut-off does not fall at every code step")
        print(f"fc_code14_mhz = {fc[14] / 1e6:.5f}")
        print(f"step_max_pct = {np.max(np.abs(steps)):.4f}")
        return 0

    for old in ("iip3.txt", "model_inband.txt", "model_oob.txt", "model_gain.txt"):
        (work / old).unlink(missing_ok=True)
    proc, log = transistor_start(work)
    try:
        p, ops, cbank, misfit = model_params(work)
        print_params(p, ops, misfit)
        band, oob, gain_db = model_two_tone(work, p)
    except BaseException:
        proc.kill()
        raise
    spice = transistor_finish(work, proc, log)
    for key in ("tone_low_dbv", "tone_high_dbv", "im3_low_dbv", "im3_high_dbv", "iip3_low_dbv", "iip3_high_dbv"):
        print(f"detail model {key}: {band[key]:.3f}")
        print(f"detail transistors {key}: {spice[key]:.3f}")
    print(f"detail model gain at 200 kHz: {gain_db:.4f} dB")
    print(f"detail model oob im3 out: {oob['im3_out_dbv']:.3f} dBV")
    print(f"iip3_dbv = {band['iip3_dbv']:.3f}")
    print(f"iip3_spice_dbv = {spice['iip3_dbv']:.3f}")
    print(f"iip3_error_db = {abs(band['iip3_dbv'] - spice['iip3_dbv']):.3f}")
    print(f"iip3_oob_dbv = {oob['iip3_oob_dbv']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError, OSError, ValueError) as err:
        print(f"model failed: {err}", file=sys.stderr)
        sys.exit(1)
