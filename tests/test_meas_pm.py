# ==============================================================================================
# tests/test_meas_pm.py: tests of meas.pm
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import pm  # noqa: E402
from meas.common import MeasError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
FWD = ["--dir", str(CASES), "--vfile", "pm_fwd_v.dat", "--ifile", "pm_fwd_i.dat"]
REV = ["--dir", str(CASES), "--vfile", "pm_rev_v.dat", "--ifile", "pm_rev_i.dat"]


def figures(capsys, argv):
    rc = pm.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def two_pole(f):
    # tests/cases/meas/pm_twopole.sp: T = 1000 / ((1 + jf/10 Hz)(1 + jf/10 kHz))
    return 1000 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e4))


def analytic_margin():
    lo, hi = 10.0, 1e5
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(np.angle(two_pole(lo))), lo


def test_ngspice_two_pole_known_answer(capsys):
    pm_exp, fu_exp = analytic_margin()
    rc, fig, err = figures(capsys, FWD)
    assert rc == 0, err
    assert fig["pm_deg"] == pytest.approx(pm_exp, abs=0.2)
    assert fig["pm_deg_ugf_hz"] == pytest.approx(fu_exp, rel=0.005)


def test_probe_orientation_does_not_matter(capsys):
    rc, fwd, err = figures(capsys, FWD)
    assert rc == 0, err
    rc, rev, err = figures(capsys, REV + ["--name", "pm_deg"])
    assert rc == 0, err
    assert rev["pm_deg"] == pytest.approx(fwd["pm_deg"], abs=0.01)
    assert rev["pm_deg_ugf_hz"] == pytest.approx(fwd["pm_deg_ugf_hz"], rel=1e-4)


def test_loop_gain_matches_the_return_ratio_with_both_sides_loaded():
    f, (vv, iv) = read_wrdata(str(CASES / "pm_fwd_v.dat"), nvec=2, complex_values=True)
    _, (vi, ii) = read_wrdata(str(CASES / "pm_fwd_i.dat"), nvec=2, complex_values=True)
    t = pm.tian_loop_gain(vv, iv, vi, ii)
    np.testing.assert_allclose(t, two_pole(f), rtol=1e-3)
    assert t[0].real > 900  # positive at low frequency for negative feedback


def test_swapped_runs_give_a_different_answer(capsys):
    rc, fig, err = figures(capsys, ["--dir", str(CASES), "--vfile", "pm_fwd_i.dat",
                                    "--ifile", "pm_fwd_v.dat"])
    # the runs swapped must not pass for the right answer
    assert rc == 1 or abs(fig["pm_deg"] - analytic_margin()[0]) > 5


def test_name_option_sets_both_figures(capsys):
    rc, fig, err = figures(capsys, FWD + ["--name", "pm_reset_deg"])
    assert rc == 0, err
    assert set(fig) == {"pm_reset_deg", "pm_reset_deg_ugf_hz"}


def test_bad_name_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as exc:
        pm.main(FWD + ["--name", "pm deg"])
    assert exc.value.code == 2


def test_first_crossing_and_unwrapped_phase():
    # three poles: the phase passes -180 deg before unity gain, so the margin is negative;
    # a rise back above 1 after the first crossing must be ignored
    f = np.logspace(0, 6, 601)
    t = 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 300) * (1 + 1j * f / 1e3))
    fu = f[np.flatnonzero(np.abs(t) <= 1)[0]]
    t = np.where(f > 3 * fu, 5 * t / np.abs(t), t)
    fig = dict(pm.measure(f, t))
    lo, hi = 10.0, 1e5
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        tm = 1e4 / ((1 + 1j * mid / 10) * (1 + 1j * mid / 300) * (1 + 1j * mid / 1e3))
        lo, hi = (mid, hi) if abs(tm) > 1 else (lo, mid)
    ph = -sum(math.degrees(math.atan(lo / p)) for p in (10, 300, 1e3))
    assert fig["pm_deg"] < 0
    assert fig["pm_deg"] == pytest.approx(180 + ph, abs=0.3)
    assert fig["pm_deg_ugf_hz"] == pytest.approx(lo, rel=0.01)


def truncated(tmp_path, keep):
    for name in ("pm_fwd_v.dat", "pm_fwd_i.dat"):
        lines = (CASES / name).read_text().splitlines()
        rows = [x for x in lines if keep(float(x.split()[0]))]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    return ["--dir", str(tmp_path), "--vfile", "pm_fwd_v.dat", "--ifile", "pm_fwd_i.dat"]


def test_starting_below_unity_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, truncated(tmp_path, lambda f: f >= 2e4))
    assert rc == 1 and fig == {}
    assert "starts at or below 1" in err


def test_never_crossing_unity_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, truncated(tmp_path, lambda f: f <= 1e3))
    assert rc == 1 and fig == {}
    assert "never falls to 1" in err


def test_different_sweeps_fail(tmp_path, capsys):
    argv = truncated(tmp_path, lambda f: True)
    lines = (tmp_path / "pm_fwd_i.dat").read_text().splitlines()
    (tmp_path / "pm_fwd_i.dat").write_text("\n".join(lines[:-1]) + "\n")
    rc, fig, err = figures(capsys, argv)
    assert rc == 1 and fig == {}
    assert "different frequency sweeps" in err


def test_missing_file_fails(tmp_path, capsys):
    argv = truncated(tmp_path, lambda f: True)
    (tmp_path / "pm_fwd_i.dat").unlink()
    rc, fig, err = figures(capsys, argv)
    assert rc == 1 and fig == {}
    assert err.startswith("meas.pm: error: missing file") and "pm_fwd_i.dat" in err


def test_garbled_file_fails(tmp_path, capsys):
    argv = truncated(tmp_path, lambda f: True)
    lines = (tmp_path / "pm_fwd_v.dat").read_text().splitlines()
    lines[7] = lines[7].replace(" ", "", 3)
    (tmp_path / "pm_fwd_v.dat").write_text("\n".join(lines) + "\n")
    rc, fig, err = figures(capsys, argv)
    assert rc == 1 and fig == {}
    assert "line 8" in err


def test_magnitudes_instead_of_complex_fail(tmp_path, capsys):
    argv = truncated(tmp_path, lambda f: True)
    lines = (tmp_path / "pm_fwd_v.dat").read_text().splitlines()
    rows = [" ".join(x.split()[0:2] + x.split()[3:5]) for x in lines]
    (tmp_path / "pm_fwd_v.dat").write_text("\n".join(rows) + "\n")
    rc, fig, err = figures(capsys, argv)
    assert rc == 1 and fig == {}
    assert "complex" in err


def test_infinite_loop_gain_is_refused():
    one = np.ones(3, complex)
    with pytest.raises(MeasError, match="infinite"):
        # D = 2 (1*0 - 1*0) + 1 + 0 = 1
        pm.tian_loop_gain(one, one, 0 * one, 0 * one)
