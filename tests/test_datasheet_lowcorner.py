# ==============================================================================================
# tests/test_datasheet_lowcorner.py: tests of meas.lowcorner
# ==============================================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import lowcorner  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def figures(capsys, argv):
    rc = lowcorner.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def write_gain(path, freq, gain):
    with open(path, "w") as fh:
        for f, g in zip(freq, gain):
            fh.write(f" {f:.8e}  {g:.8e} \n")


def hp_db(f, fc):
    return 20 * np.log10((f / fc) / np.sqrt(1 + (f / fc) ** 2))


def lp_db(f, fc):
    return -10 * np.log10(1 + (f / fc) ** 2)


def analytic_flow(db_of_f):
    """Lower corner of a continuous response by dense search and bisection."""
    ref = db_of_f(np.logspace(1, 2, 20001)).max()
    target = ref - 3.0
    fs = np.logspace(1, -5, 600001)
    k = int(np.flatnonzero(db_of_f(fs) < target)[0])
    lo, hi = fs[k], fs[k - 1]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (lo, mid) if db_of_f(np.array([mid]))[0] >= target else (mid, hi)
    return hi


def test_known_corner_from_ngspice(capsys):
    # tests/cases/datasheet/lowcorner_bp.sp: gain 100, high-pass 10 mHz, low-pass 450 Hz
    expected = analytic_flow(lambda f: 40 + hp_db(f, 0.01) + lp_db(f, 450))
    rc, figs, _ = figures(capsys, ["--dir", str(CASES), "--file", "lowcorner_bp.dat"])
    assert rc == 0
    assert figs["f_low_hz"] == pytest.approx(expected, rel=5e-3)
    assert figs["gain_low_end_rel_db"] == pytest.approx(-20.0, abs=0.1)


def test_reference_is_the_band_maximum():
    # gain rising 2 dB a decade across 10-100 Hz: the maximum is at 100 Hz, 2 dB above 10 Hz
    f = np.logspace(-3, 3, 241)

    def db(x):
        return 40 + 2 * np.log10(x / 10) + hp_db(x, 0.05)
    figs = dict(lowcorner.measure(f, 10 ** (db(f) / 20)))
    expected = analytic_flow(db)
    assert figs["f_low_hz"] == pytest.approx(expected, rel=5e-3)
    # a reference taken at 10 Hz would put the corner near 0.05 Hz, not above it
    assert figs["f_low_hz"] > 0.06


def test_corner_below_the_sweep_is_a_bound():
    f = np.logspace(-3, 3, 121)
    figs = dict(lowcorner.measure(f, 10 ** ((40 + hp_db(f, 1e-4)) / 20)))
    assert "f_low_hz" not in figs
    assert figs["f_low_below_hz"] == pytest.approx(1e-3)
    assert -0.1 < figs["gain_low_end_rel_db"] < 0


def test_a_factor_of_two_in_the_corner_shows():
    f = np.logspace(-3, 3, 121)
    one = dict(lowcorner.measure(f, 10 ** ((40 + hp_db(f, 0.01)) / 20)))["f_low_hz"]
    two = dict(lowcorner.measure(f, 10 ** ((40 + hp_db(f, 0.02)) / 20)))["f_low_hz"]
    assert two / one == pytest.approx(2.0, rel=1e-2)


def test_gain_in_db_is_refused():
    f = np.logspace(-3, 3, 121)
    with pytest.raises(MeasError, match="not positive"):
        lowcorner.measure(f, -3 + 0 * f)


def test_sweep_without_low_end_is_refused():
    f = np.logspace(1, 3, 41)
    with pytest.raises(MeasError, match="not below"):
        lowcorner.measure(f, 100 + 0 * f)


def test_band_already_below_reference_is_refused():
    f = np.logspace(-3, 3, 121)
    with pytest.raises(MeasError, match="already more than"):
        lowcorner.measure(f, 10 ** ((40 + hp_db(f, 50)) / 20))


def test_missing_file_fails(tmp_path, capsys):
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs
    assert "lowcorner.dat" in err


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "lowcorner.dat")
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs
    assert "not numeric" in err


def test_decreasing_frequency_fails(tmp_path, capsys):
    f = np.logspace(3, -3, 121)
    write_gain(tmp_path / "lowcorner.dat", f, 100 + 0 * f)
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs
    assert "increasing" in err


def test_stored_case_is_what_its_deck_writes(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    r = subprocess.run([ngspice, "-b", str(CASES / "lowcorner_bp.sp")], cwd=tmp_path,
                       capture_output=True, text=True, check=False, stdin=subprocess.DEVNULL,
                       timeout=120)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert (tmp_path / "lowcorner_bp.dat").read_text() == (CASES / "lowcorner_bp.dat").read_text()
