"""meas.wave.read_wrdata on real ngspice wrdata files (tests/cases, see its README) and broken copies."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, cutoff_hz, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 1e3 * 1e-9                      # rc_tran.sp: R1*C1
FC = 1 / (2 * math.pi * 1e3 * 1e-9)   # rc_ac.sp: 159.155 kHz


def test_measerror_is_valueerror():
    assert issubclass(MeasError, ValueError)


def test_rc_tran_time_constant():
    d = read_wrdata(CASES / "rc_tran.dat")
    assert list(d) == ["time", "v(out)", "v(in)"]
    t, v = d["time"], d["v(out)"]
    assert t.dtype == float and v.dtype == float
    assert t[0] == 0 and t[-1] == pytest.approx(5e-6)
    t63 = np.interp(1 - math.exp(-1), v, t)             # 1 - 1/e of the step, less half the 1 ns rise
    assert t63 - 0.5e-9 == pytest.approx(TAU, rel=0.01)
    late = (t > 0.2e-6) & (t < 3e-6)                    # log fit: ln(1 - v) = -t/tau
    slope = np.polyfit(t[late], np.log(1 - v[late]), 1)[0]
    assert -1 / slope == pytest.approx(TAU, rel=0.01)
    assert d["v(in)"][-1] == pytest.approx(1.0)


def test_rc_ac_corner_complex_and_names():
    d = read_wrdata(CASES / "rc_ac.dat")
    assert list(d) == ["frequency", "v(out)", "m", "v(in) - v(out)", "phase_of_output_deg"]
    f, h = d["frequency"], d["v(out)"]
    assert f.dtype == float and np.iscomplexobj(h)
    assert np.iscomplexobj(d["v(in) - v(out)"]) and d["m"].dtype == float
    assert h[0] == pytest.approx(1 / (1 + 1j * f[0] / FC), abs=1e-7)   # sign of the imaginary part too
    assert cutoff_hz(f, 20 * np.log10(np.abs(h)), ref_freq=1e3) == pytest.approx(FC, rel=0.01)
    assert np.allclose(d["m"], 20 * np.log10(np.abs(h)), atol=1e-6)
    assert np.allclose(d["v(in) - v(out)"], 1 - h, atol=1e-7)
    phase_at_fc = np.interp(math.log(FC), np.log(f), d["phase_of_output_deg"])
    assert phase_at_fc == pytest.approx(-45.0, abs=0.5)


@pytest.mark.parametrize("numdgt", [None, 15])
def test_reads_what_ngspice_writes_now(tmp_path, numdgt):
    """This machine's ngspice on the case decks; fails, never skips, without ngspice."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not on PATH: the reader cannot be checked against it"
    for deck in ("rc_tran.sp", "rc_ac.sp"):
        text = (CASES / deck).read_text()
        if numdgt:
            text = text.replace("set wr_vecnames", f"set wr_vecnames\nset numdgt={numdgt}")
        (tmp_path / deck).write_text(text)
        run = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
        new = read_wrdata(tmp_path / deck.replace(".sp", ".dat"))
        old = read_wrdata(CASES / deck.replace(".sp", ".dat"))
        assert list(new) == list(old)
        for name in old:
            assert np.allclose(new[name], old[name], rtol=1e-6, atol=1e-12), name


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "no such file"),
    ("empty.dat", "empty"),
    ("header_only.dat", "without data"),
    ("garbled.dat", "garbled"),
    ("ragged.dat", "ragged"),
    ("nan.dat", "non-finite"),
    ("nonincreasing.dat", "does not increase"),
    ("nonames.dat", "wr_vecnames"),
    ("rc_ac_nosinglescale.dat", "wr_singlescale"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasError, match=message):
        read_wrdata(CASES / case)


def test_broken_copies_differ_from_good_only_where_meant():
    """Each broken copy differs from the good file's head in one line only."""
    good = (CASES / "rc_tran.dat").read_text().splitlines()
    for case in ("garbled.dat", "ragged.dat", "nan.dat"):
        bad = (CASES / case).read_text().splitlines()
        changed = [n for n, (a, b) in enumerate(zip(good, bad)) if a != b]
        assert changed == [8], case            # line 0 is the generated-file note
    assert read_wrdata(CASES / "rc_tran.dat")["time"].size == len(good) - 2


@pytest.mark.parametrize("row, message", [
    (" 1.0e-06  inf  1.0e+00 ", "non-finite"),
    (" 1.0e-06 -nan  1.0e+00 ", "non-finite"),
    (" 1.0e-06  1e999  1.0e+00 ", "overflows"),
    (" 1.0e-06  1_0  1.0e+00 ", "garbled"),
    (" 1.0e-06  0x10  1.0e+00 ", "garbled"),
    (" 1.0e-06  1.0  1.0e+00  2.0 ", "ragged"),
])
def test_bad_tokens_fail(tmp_path, row, message):
    path = tmp_path / "bad.dat"
    path.write_text(" time            v(out)          v(in)          \n"
                    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n" + row + "\n")
    with pytest.raises(MeasError, match=message):
        read_wrdata(path)


def test_binary_and_repeated_names_fail(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(MeasError, match="garbled"):
        read_wrdata(path)
    path = tmp_path / "dup.dat"                          # a real vector listed twice in a .tran plot
    path.write_text(" time            v(out)          v(out)         \n"
                    " 0.00000000e+00  1.00000000e+00  1.00000000e+00 \n")
    with pytest.raises(MeasError, match="repeated"):
        read_wrdata(path)


def test_repeated_scale_point_fails(tmp_path):
    """Two rows at one time (too few printed digits) are refused, not read as a step."""
    path = tmp_path / "repeat.dat"
    path.write_text(" time            v(out)         \n"
                    " 0.00000000e+00  0.00000000e+00 \n"
                    " 1.00000000e-06  1.00000000e-01 \n"
                    " 1.00000000e-06  2.00000000e-01 \n")
    with pytest.raises(MeasError, match="does not increase at line 4"):
        read_wrdata(path)
