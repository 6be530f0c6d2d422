# ==============================================================================================
# tests/test_meas_f3db.py: tests of meas.f3db
# ==============================================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import f3db  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"


def figures(capsys, argv):
    rc = f3db.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def write_gain(path, freq, gain):
    with open(path, "w") as fh:
        for f, g in zip(freq, gain):
            fh.write(f" {f:.8e}  {g:.8e} \n")


def analytic_f3db(db_of_f):
    """Upper corner of a continuous response by dense search and bisection."""
    fs = np.logspace(1, 2, 20001)
    ref = db_of_f(fs).max()
    target = ref - 3.0
    fs = np.logspace(2, 5, 300001)
    k = int(np.flatnonzero(db_of_f(fs) < target)[0])
    lo, hi = fs[k - 1], fs[k]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if db_of_f(np.array([mid]))[0] >= target else (lo, mid)
    return lo


def one_pole_db(f, fc):
    return -10 * np.log10(1 + (f / fc) ** 2)


def hp_db(f, fc):
    return 20 * np.log10((f / fc) / np.sqrt(1 + (f / fc) ** 2))


def bandpass_db(f):
    # tests/cases/meas/f3db_bp.sp: gain 100, high-pass 0.5 Hz, low-pass 150 Hz
    return 40 + hp_db(f, 0.5) + one_pole_db(f, 150)


def test_ngspice_bandpass_known_answer(capsys):
    rc, fig, err = figures(capsys, ["--dir", str(CASES), "--file", "f3db_bp.dat"])
    assert rc == 0, err
    expect = analytic_f3db(bandpass_db)
    assert fig["f3db_hz"] == pytest.approx(expect, rel=0.01)
    assert fig["gain_10hz_db"] == pytest.approx(bandpass_db(np.array([10.0]))[0], abs=0.01)
    assert fig["gain_100hz_db"] == pytest.approx(bandpass_db(np.array([100.0]))[0], abs=0.01)


def synthetic(tmp_path, db_of_f, points_per_decade=20):
    f = np.logspace(-1, 4, 5 * points_per_decade + 1)
    write_gain(tmp_path / "ac_gain.dat", f, 10 ** (db_of_f(f) / 20))
    return ["--dir", str(tmp_path)]


def test_reference_at_the_10hz_end(tmp_path, capsys):
    # falling 2 dB/decade over the band, then a 300 Hz pole: the maximum is at 10 Hz
    def db(f):
        return 40 - 2 * np.log10(f / 10) + one_pole_db(f, 300)
    rc, fig, err = figures(capsys, synthetic(tmp_path, db))
    assert rc == 0, err
    assert fig["f3db_hz"] == pytest.approx(analytic_f3db(db), rel=0.01)
    # a reference taken at 100 Hz would give a corner far above this one
    assert fig["gain_10hz_db"] > fig["gain_100hz_db"] + 2


def test_reference_at_the_100hz_end(tmp_path, capsys):
    # high-pass 50 Hz, low-pass 400 Hz: rising over 10-100 Hz, the maximum is at 100 Hz
    def db(f):
        return 40 + hp_db(f, 50) + one_pole_db(f, 400)
    rc, fig, err = figures(capsys, synthetic(tmp_path, db))
    assert rc == 0, err
    assert fig["f3db_hz"] == pytest.approx(analytic_f3db(db), rel=0.01)
    assert fig["gain_100hz_db"] > fig["gain_10hz_db"] + 10


def test_reference_inside_the_band(tmp_path, capsys):
    # high-pass 5 Hz, low-pass 120 Hz: peak near 24 Hz, inside 10-100 Hz
    def db(f):
        return 40 + hp_db(f, 5) + one_pole_db(f, 120)
    rc, fig, err = figures(capsys, synthetic(tmp_path, db))
    assert rc == 0, err
    assert fig["f3db_hz"] == pytest.approx(analytic_f3db(db), rel=0.01)


def test_peaking_above_100hz_takes_the_fall_after_the_peak(tmp_path, capsys):
    # second-order low-pass at 1 kHz with Q = 2 (about +6 dB of peaking)
    def db(f):
        x = f / 1e3
        return 40 - 10 * np.log10((1 - x ** 2) ** 2 + (x / 2) ** 2)
    rc, fig, err = figures(capsys, synthetic(tmp_path, db))
    assert rc == 0, err
    assert fig["f3db_hz"] == pytest.approx(analytic_f3db(db), rel=0.01)
    assert fig["f3db_hz"] > 1e3


def test_first_crossing_is_taken_and_interpolated_in_log_f_and_db():
    f = np.array([1, 10, 50, 100, 150, 200, 300, 1000], float)
    db = np.array([40, 40, 40, 40, 39, 36, 40, 30], float)
    fig = dict(f3db.measure(f, 10 ** (db / 20)))
    x = math.log10(150) + (37 - 39) / (36 - 39) * (math.log10(200) - math.log10(150))
    assert fig["f3db_hz"] == pytest.approx(10 ** x, rel=1e-9)
    assert fig["gain_10hz_db"] == pytest.approx(40, abs=1e-9)


def test_gain_at_10_and_100hz_interpolated_in_log_f():
    f = np.array([1, 5, 20, 50, 200, 1e4], float)
    db = np.array([40, 40, 38, 37, 35.5, 0], float)
    fig = dict(f3db.measure(f, 10 ** (db / 20)))
    # 10 Hz lies halfway between 5 and 20 Hz in log f; 100 Hz halfway between 50 and 200
    assert fig["gain_10hz_db"] == pytest.approx(39.0, abs=1e-9)
    assert fig["gain_100hz_db"] == pytest.approx(36.25, abs=1e-9)


def test_gain_never_falls_3db_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, synthetic(tmp_path, lambda f: 40 + one_pole_db(f, 5e4)))
    assert rc == 1 and fig == {}
    assert "never falls" in err


def test_corner_below_100hz_fails():
    f = np.logspace(-1, 4, 101)
    with pytest.raises(MeasError, match="already more than 3 dB below"):
        f3db.measure(f, 10 ** ((40 + one_pole_db(f, 20)) / 20))


def test_sweep_not_reaching_10hz_fails():
    f = np.logspace(1.1, 4, 60)
    with pytest.raises(MeasError, match="does not span"):
        f3db.measure(f, np.ones_like(f))


def test_missing_file_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert err.startswith("meas.f3db: error: missing file") and err.count("\n") == 1


def test_garbled_file_fails(tmp_path, capsys):
    lines = (CASES / "f3db_bp.dat").read_text().splitlines()
    lines[40] = lines[40][:10]  # a row cut short, as from a disk-full write
    (tmp_path / "ac_gain.dat").write_text("\n".join(lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert "line 41" in err


def test_complex_vector_instead_of_magnitude_fails(tmp_path, capsys):
    # wrdata of a complex vector writes (f, re, im): three columns
    shutil.copy(CASES / "pm_fwd_v.dat", tmp_path / "ac_gain.dat")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert "columns" in err


def test_nan_gain_fails(tmp_path, capsys):
    text = (CASES / "f3db_bp.dat").read_text().splitlines()
    text[50] = " 1.00000000e+02  nan "
    (tmp_path / "ac_gain.dat").write_text("\n".join(text) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert "non-finite" in err
