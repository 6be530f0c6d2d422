# ==============================================================================================
# tests/test_meas_lowstep.py: tests of meas.lowstep
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import lowstep  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_STEP = 0.3
TAU_05HZ = 1 / (2 * math.pi * 0.5)


def figures(capsys, argv):
    rc = lowstep.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


# ---- traces ----------------------------------------------------------------------------------
def uneven_time(end=2.5, n=20000, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, end], rng.uniform(0.0, end, n))))


def hp_step(t, height, tau=TAU_05HZ, tau_upper=0.35e-3, level=0.35):
    # first-order high-pass with an upper pole: the rise takes the first milliseconds
    y = np.full_like(t, level)
    x = t[t >= T_STEP] - T_STEP
    y[t >= T_STEP] += height * (np.exp(-x / tau) - np.exp(-x / tau_upper))
    return y


def write(path, t, *vectors):
    cols = []
    for v in vectors:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


# ---- known answers ---------------------------------------------------------------------------
def test_ngspice_known_answer(capsys):
    # tests/cases/meas/lowstep_hp.sp: 0.5 mV step, gain 100, 0.5 Hz high-pass, 450 Hz pole
    rc, fig, err = figures(capsys, ["--dir", str(CASES / "meas"), "--file", "lowstep_hp.dat",
                                    "--t-step", "0.1"])
    assert rc == 0, err
    assert fig["f_low_hz"] == pytest.approx(0.5, rel=2e-3)
    assert fig["tau_s"] == pytest.approx(TAU_05HZ, rel=2e-3)
    # the upper pole lifts the extrapolated height by tau_upper / tau, 0.11 %
    assert fig["step_out_mv"] == pytest.approx(50.0 * (1 + 0.3537e-3 / TAU_05HZ), rel=1e-3)
    assert fig["fit_rms_pct"] < 0.01


@pytest.mark.parametrize("height", [0.05, -0.05, 0.004])
def test_either_sign_and_a_small_step(height):
    t = uneven_time()
    fig = dict(lowstep.measure(t, hp_step(t, height), T_STEP))
    assert fig["f_low_hz"] == pytest.approx(0.5, rel=1e-4)
    assert fig["step_out_mv"] == pytest.approx(height * 1e3, rel=1e-4)


def test_corner_is_not_the_inverse_time_constant():
    # 2 Hz against 0.5 Hz: catches 1/tau or 1/(pi tau) as well as a factor of 2
    t = uneven_time()
    fig = dict(lowstep.measure(t, hp_step(t, 0.05, tau=TAU_05HZ / 4), T_STEP))
    assert fig["f_low_hz"] == pytest.approx(2.0, rel=1e-4)
    assert fig["tau_s"] == pytest.approx(TAU_05HZ / 4, rel=1e-4)


def test_vmid_column_is_subtracted(tmp_path, capsys):
    # VMID wanders by 5 mV in step with OUT: only OUT - VMID decays
    t = uneven_time()
    vmid = 0.35 + 0.005 * np.sin(2 * math.pi * 0.7 * t)
    write(tmp_path / "s.dat", t, hp_step(t, -0.05) + vmid - 0.35, vmid)
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "s.dat", "--t-step", "0.3"])
    assert rc == 0, err
    assert fig["f_low_hz"] == pytest.approx(0.5, rel=1e-4)
    assert fig["step_out_mv"] == pytest.approx(-50.0, rel=1e-4)


def test_second_time_constant_shows_in_the_fit_figure():
    t = uneven_time()
    clean = dict(lowstep.measure(t, hp_step(t, 0.05), T_STEP))
    mixed = hp_step(t, 0.05) + (hp_step(t, 0.02, tau=0.03) - 0.35)
    bent = dict(lowstep.measure(t, mixed, T_STEP))
    assert clean["fit_rms_pct"] < 1e-3 < 1.0 < bent["fit_rms_pct"]


# ---- failures --------------------------------------------------------------------------------
def test_no_step_fails():
    t = uneven_time()
    with pytest.raises(MeasError, match="no step"):
        lowstep.measure(t, np.full_like(t, 0.35), T_STEP)


def test_step_that_does_not_decay_fails():
    t = uneven_time()
    y = np.where(t >= T_STEP, 0.40, 0.35)
    with pytest.raises(MeasError, match="does not decay"):
        lowstep.measure(t, y, T_STEP)


def test_decay_too_slow_for_the_run_fails():
    t = uneven_time()
    with pytest.raises(MeasError, match="does not decay"):
        lowstep.measure(t, hp_step(t, 0.05, tau=30.0), T_STEP)


def test_unsettled_baseline_fails():
    t = uneven_time()
    y = hp_step(t, 0.05) + np.where(t < T_STEP, 0.2 * t, 0.0)
    with pytest.raises(MeasError, match="not settled"):
        lowstep.measure(t, y, T_STEP)


def test_step_outside_the_run_fails():
    t = uneven_time()
    with pytest.raises(MeasError, match="outside the run"):
        lowstep.measure(t, hp_step(t, 0.05), 3.0)


def test_too_few_points_fail(tmp_path, capsys):
    # a settled baseline, then a run far too coarse for the decay
    t = np.concatenate((np.linspace(0.0, 0.29, 291), [0.31, 0.5, 1.0, 1.5, 2.0]))
    write(tmp_path / "few.dat", t, hp_step(t, 0.05))
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "few.dat",
                                    "--t-step", "0.3"])
    assert rc == 1 and fig == {}
    assert "need at least 20" in err


def test_garbled_and_missing_files_fail(capsys):
    for name, text in (("garbled.dat", "not numeric"), ("absent.dat", "missing file")):
        rc, fig, err = figures(capsys, ["--dir", str(CASES / "lowstep"), "--file", name,
                                        "--t-step", "1e-3"])
        assert rc == 1 and fig == {}
        assert text in err and err.startswith("meas.lowstep: error:")


def test_three_vectors_fail(tmp_path, capsys):
    t = uneven_time()
    y = hp_step(t, 0.05)
    write(tmp_path / "three.dat", t, y, y, y)
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "three.dat",
                                    "--t-step", "0.3"])
    assert rc == 1 and fig == {} and "3 vectors" in err
