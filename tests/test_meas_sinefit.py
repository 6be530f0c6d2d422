# ==============================================================================================
# tests/test_meas_sinefit.py: tests of meas.sinefit
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import sinefit  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
ARGS = ["--dir", str(CASES), "--file", "sinefit_rc.dat", "--freq", "10"]


def figures(capsys, argv):
    rc = sinefit.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def test_ngspice_known_answer(capsys):
    # tests/cases/meas/sinefit_rc.sp: gain 100 with a 20 Hz pole, at 10 Hz; offset 0.35 V
    rc, fig, err = figures(capsys, ARGS + ["--t0", "0.2", "--t1", "0.5"])
    assert rc == 0, err
    assert fig["gain_db"] == pytest.approx(40 - 10 * math.log10(1 + 0.5 ** 2), abs=0.005)
    assert fig["out_dc_v"] == pytest.approx(0.35, abs=1e-4)


def test_uneven_sampling_and_distortion_exact():
    rng = np.random.default_rng(1234)
    t = np.sort(np.concatenate(([0.0, 1.0], rng.uniform(0.0, 1.0, 3000))))
    w = 2 * math.pi * 7.0
    vin = 0.002 * np.sin(w * t + 0.3) + 0.9
    # OUT: gain 3.7, shifted phase, offset, and a third harmonic that must not count
    vout = 3.7 * 0.002 * np.sin(w * t - 1.1) + 0.05 * 0.0074 * np.sin(3 * w * t) - 0.12
    fig = dict(sinefit.measure(t, vout, vin, 7.0, 0.0, 1.0))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(3.7), abs=2e-3)
    assert fig["out_dc_v"] == pytest.approx(-0.12, abs=1e-5)


def test_ramp_under_the_sine_does_not_bias_the_gain():
    # a high-pass transient under a one-period window: OUT = 100 x sine + a ramp of 10 % of its
    # amplitude across the window; without the drift term the ramp leaks 2 % into the sine
    t = np.linspace(0.03, 0.13, 4001)
    w = 2 * math.pi * 10.0
    vin = 1.5e-3 * np.sin(w * (t - 0.01)) + 0.3
    ramp = 0.1 * 0.15 * (t - 0.03) / 0.1
    vout = 0.15 * np.sin(w * (t - 0.01)) + 0.35 + ramp
    fig = dict(sinefit.measure(t, vout, vin, 10.0, 0.03, 0.13))
    assert fig["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert fig["out_dc_v"] == pytest.approx(0.35 + 0.0075, abs=1e-5)


def test_attenuation_gives_negative_gain():
    t = np.linspace(0, 0.2, 2001)
    vin = np.sin(2 * math.pi * 50 * t)
    fig = dict(sinefit.measure(t, 0.25 * vin + 0.7, vin, 50.0, 0.02, 0.18))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)
    assert fig["out_dc_v"] == pytest.approx(0.7, abs=1e-9)


def test_window_not_whole_periods_fails(capsys):
    rc, fig, err = figures(capsys, ARGS + ["--t0", "0.2", "--t1", "0.4"])
    assert rc == 0, err
    rc, fig, err = figures(capsys, ARGS + ["--t0", "0.2", "--t1", "0.47"])
    assert rc == 1 and fig == {}
    assert "not a whole number" in err


def test_window_outside_file_fails(capsys):
    rc, fig, err = figures(capsys, ARGS + ["--t0", "0.1", "--t1", "0.4"])
    assert rc == 1 and fig == {}
    assert "not the window" in err
    rc, fig, err = figures(capsys, ARGS + ["--t0", "0.3", "--t1", "0.6"])
    assert rc == 1 and fig == {}


def test_wrong_frequency_fails(capsys):
    # 13 Hz over 4 whole periods of 13 Hz: the 10 Hz input is not that sine
    rc, fig, err = figures(capsys, ["--dir", str(CASES), "--file", "sinefit_rc.dat",
                                    "--freq", "13", "--t0", "0.2", "--t1", str(0.2 + 4 / 13)])
    assert rc == 1 and fig == {}
    assert "not a sine at 13 Hz" in err


def test_too_few_samples_fails():
    t = np.linspace(0, 1, 25)
    with pytest.raises(MeasError, match="samples in the window"):
        sinefit.measure(t, np.sin(2 * math.pi * 5 * t), np.sin(2 * math.pi * 5 * t), 5.0, 0, 1)


def test_missing_file_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--freq", "10",
                                    "--t0", "0.2", "--t1", "0.5"])
    assert rc == 1 and fig == {}
    assert err.startswith("meas.sinefit: error: missing file") and err.count("\n") == 1


def test_garbled_file_fails(tmp_path, capsys):
    lines = (CASES / "sinefit_rc.dat").read_text().splitlines()
    lines[60] = "Error: simulation interrupted"
    (tmp_path / "func.dat").write_text("\n".join(lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--freq", "10",
                                    "--t0", "0.2", "--t1", "0.5"])
    assert rc == 1 and fig == {}
    assert "line 61: not numeric" in err


def test_one_vector_only_fails(tmp_path, capsys):
    lines = (CASES / "sinefit_rc.dat").read_text().splitlines()
    (tmp_path / "func.dat").write_text("\n".join(" ".join(x.split()[:2]) for x in lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--freq", "10",
                                    "--t0", "0.2", "--t1", "0.5"])
    assert rc == 1 and fig == {}
    assert "columns, expected 4" in err


# ---- distortion against the fundamental ------------------------------------------------------
@pytest.mark.parametrize("h2, h3", [(0.02, 0.0), (0.0, 0.04), (0.03, 0.04)])
def test_thdn_known_answer(h2, h3):
    # ten periods: the drift term takes under 1 % of a harmonic
    t = np.linspace(0.0, 1.0, 40001)
    w = 2 * math.pi * 10.0
    vin = 1.5e-3 * np.sin(w * t) + 0.3
    vout = 0.15 * (np.sin(w * t) + h2 * np.sin(2 * w * t + 0.4) + h3 * np.sin(3 * w * t)) + 0.35
    fig = dict(sinefit.measure(t, vout, vin, 10.0, 0.0, 1.0))
    assert fig["out_thdn_pct"] == pytest.approx(100 * math.hypot(h2, h3), rel=0.01)
    assert fig["gain_db"] == pytest.approx(40.0, abs=5e-3)


@pytest.mark.parametrize("h2, h3", [(0.02, 0.0), (0.0, 0.04)])
def test_thdn_one_period_reads_low_by_the_drift_term(h2, h3):
    # func's one-period window: the drift term takes 5 to 7 % of a harmonic
    t = np.linspace(0.03, 0.13, 4001)
    w = 2 * math.pi * 10.0
    vin = 1.5e-3 * np.sin(w * t) + 0.3
    vout = 0.15 * (np.sin(w * t) + h2 * np.sin(2 * w * t + 0.4) + h3 * np.sin(3 * w * t)) + 0.35
    fig = dict(sinefit.measure(t, vout, vin, 10.0, 0.03, 0.13))
    assert 0.90 * 100 * math.hypot(h2, h3) < fig["out_thdn_pct"] < 100 * math.hypot(h2, h3)


def test_thdn_clean_sine_reads_zero():
    t = np.linspace(0.03, 0.13, 4001)
    w = 2 * math.pi * 10.0
    fig = dict(sinefit.measure(t, 0.15 * np.sin(w * t) + 0.35, 1.5e-3 * np.sin(w * t), 10.0,
                               0.03, 0.13))
    assert fig["out_thdn_pct"] < 1e-6


def test_thdn_clipped_sine():
    # OUT clipped at 80 % of its peak: the residual is the clipping, far above 1 %
    t = np.linspace(0.03, 0.13, 4001)
    w = 2 * math.pi * 10.0
    vout = np.clip(0.15 * np.sin(w * t), -0.12, 0.12) + 0.35
    fig = dict(sinefit.measure(t, vout, 1.5e-3 * np.sin(w * t), 10.0, 0.03, 0.13))
    assert 2.0 < fig["out_thdn_pct"] < 10.0
