# ==============================================================================================
# tests/test_meas_flow.py: tests of meas.flow
# ==============================================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def figures(capsys, argv):
    rc = flow.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def write_hp(path, freq, fc, gain_db=40.0):
    db = gain_db + 20 * np.log10((freq / fc) / np.sqrt(1 + (freq / fc) ** 2))
    with open(path, "w") as fh:
        for f, g in zip(freq, 10 ** (db / 20)):
            fh.write(f" {f:.8e}  {g:.8e} \n")


def test_known_corner(tmp_path, capsys):
    write_hp(tmp_path / "lowcorner.dat", np.logspace(-6, 3, 181), 0.5)
    rc, figs, _ = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 0
    assert figs["f_low_hz"] == pytest.approx(0.5, rel=0.02)
    assert figs["f_low_bound"] == 0


def test_a_factor_of_two_shows(tmp_path, capsys):
    write_hp(tmp_path / "lowcorner.dat", np.logspace(-6, 3, 181), 2e-4)
    _, one, _ = figures(capsys, ["--dir", str(tmp_path)])
    write_hp(tmp_path / "lowcorner.dat", np.logspace(-6, 3, 181), 4e-4)
    _, two, _ = figures(capsys, ["--dir", str(tmp_path)])
    assert two["f_low_hz"] / one["f_low_hz"] == pytest.approx(2.0, rel=0.02)


def test_corner_below_the_sweep_prints_the_bound(tmp_path, capsys):
    write_hp(tmp_path / "lowcorner.dat", np.logspace(-3, 3, 121), 1e-5)
    rc, figs, _ = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 0
    assert figs["f_low_hz"] == pytest.approx(1e-3)
    assert figs["f_low_bound"] == 1


def test_stored_case(capsys):
    # tests/cases/flow/lowcorner.dat: first-order high-pass at 0.2 Hz, gain 100, 1 uHz to 1 kHz
    rc, figs, _ = figures(capsys, ["--dir", str(CASES)])
    assert rc == 0
    assert figs["f_low_hz"] == pytest.approx(0.2, rel=0.02)


def test_missing_file_fails(tmp_path, capsys):
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs
    assert "lowcorner.dat" in err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "lowcorner.dat").write_text(" 1.0e-3  1.0e+2 \n 1.0e-2  abc \n")
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs
    assert "not numeric" in err


def test_sweep_above_the_band_fails(tmp_path, capsys):
    write_hp(tmp_path / "lowcorner.dat", np.logspace(1, 3, 41), 0.5)
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs
