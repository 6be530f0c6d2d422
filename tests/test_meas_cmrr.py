# ==============================================================================================
# tests/test_meas_cmrr.py: tests of meas.cmrr
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import cmrr  # noqa: E402
from meas.common import MeasError  # noqa: E402

F = 50.0


def transient():
    """Differential 1 mV sine over 0-40 ms, then common-mode 10 mV over 40-80 ms; OUT has a
    gain of 100 (40 dB) for the first and 0.01 (-40 dB) for the second: CMRR 80 dB."""
    t = np.linspace(0.0, 0.08, 16001)
    w = 2 * math.pi * F
    first = t < 0.04
    vdm = np.where(first, 1e-3 * np.sin(w * t), 0.0) + 0.3
    vcm = np.where(first, 0.0, 10e-3 * np.sin(w * t)) + 0.35
    vout = 0.35 + np.where(first, 0.1 * np.sin(w * t + 0.2), 1e-4 * np.sin(w * t - 1.0))
    return t, vout, vdm, vcm


def test_known_answer():
    t, vout, vdm, vcm = transient()
    fig = dict(cmrr.measure(t, vout, vdm, vcm, F, (0.0, 0.04), (0.04, 0.08)))
    assert fig["adm_db"] == pytest.approx(40.0, abs=1e-3)
    assert fig["acm_db"] == pytest.approx(-40.0, abs=1e-3)
    assert fig["cmrr_50hz_db"] == pytest.approx(80.0, abs=2e-3)


def test_common_mode_gain_twice_as_large_reads_6_db_less():
    t, vout, vdm, vcm = transient()
    vout2 = np.where(t < 0.04, vout, 0.35 + 2 * (vout - 0.35))
    fig = dict(cmrr.measure(t, vout2, vdm, vcm, F, (0.0, 0.04), (0.04, 0.08)))
    assert fig["cmrr_50hz_db"] == pytest.approx(80.0 - 20 * math.log10(2), abs=2e-3)


def test_windows_the_wrong_way_round_fail():
    # the differential window then holds no differential sine: its input fit fails
    t, vout, vdm, vcm = transient()
    with pytest.raises(MeasError, match="not a sine"):
        cmrr.measure(t, vout, vdm, vcm, F, (0.04, 0.08), (0.0, 0.04))


def test_overlapping_windows_fail():
    t, vout, vdm, vcm = transient()
    with pytest.raises(MeasError, match="overlap"):
        cmrr.measure(t, vout, vdm, vcm, F, (0.0, 0.04), (0.02, 0.06))


def test_missing_file_fails(tmp_path, capsys):
    rc = cmrr.main(["--dir", str(tmp_path), "--freq", "50", "--dm", "0", "0.04",
                    "--cm", "0.04", "0.08"])
    out, err = capsys.readouterr()
    assert rc != 0 and out == "" and "cmrr.dat" in err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "cmrr.dat").write_text("0 0.35 0 0.3 0 0.35\n1e-3 0.35 1e-3 oops 1e-3 0.35\n")
    rc = cmrr.main(["--dir", str(tmp_path), "--freq", "50", "--dm", "0", "0.04",
                    "--cm", "0.04", "0.08"])
    out, err = capsys.readouterr()
    assert rc != 0 and out == ""
