# ==============================================================================================
# tests/test_meas_recovery.py: tests of meas.recovery
# ==============================================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import recovery  # noqa: E402

CASES = ROOT / "tests" / "cases" / "recovery"
VMID, V18 = 0.35, 1.8


# ---- traces ----------------------------------------------------------------------------------
def write(path, t, out, ovl, vmid=None, vdd18=None):
    vmid = np.full_like(t, VMID) if vmid is None else vmid
    vdd18 = np.full_like(t, V18) if vdd18 is None else vdd18
    cols = [t, out, t, vmid, t, ovl, t, vdd18]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


def recovery_trace(t_step=5e-3, t_trip=36e-3, t_len=2e-3, tau=3e-3, offset=4e-3, end=0.225):
    # railed from the step, recovery pulse, then an exponential return to VMID + offset
    t = np.linspace(0.0, end, 45001)
    out = np.full_like(t, VMID + offset)
    out[t >= t_step] = 0.68
    rel = t >= t_trip + t_len
    out[rel] = VMID + offset + 0.1 * np.exp(-(t[rel] - t_trip - t_len) / tau)
    ovl = np.where((t >= t_trip) & (t < t_trip + t_len), V18, 0.0)
    return t, out, ovl


def figures(capsys, argv):
    rc = recovery.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (ln.split(" = ") for ln in out.splitlines())), err


# ---- recover ---------------------------------------------------------------------------------
def test_recover_known_answer(tmp_path, capsys):
    t, out, ovl = recovery_trace()
    write(tmp_path / "r.dat", t, out, ovl)
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "r.dat", "--mode",
                                    "recover", "--t-step", "5e-3"])
    assert rc == 0, err
    # 0.1 exp(-x / 3 ms) = 2.5 mV at x = 3 ms ln 40 = 11.07 ms after the pulse ends at 38 ms
    assert fig["t_recover_ms"] == pytest.approx(38.0 + 3.0 * np.log(40.0) - 5.0, abs=0.05)
    assert fig["recovery_events"] == 1
    assert fig["ovl_ms"] == pytest.approx(2.0, abs=0.02)
    assert fig["out_settled_mv"] == pytest.approx(4.0, abs=1e-3)


def test_recover_railed_run_reads_its_length(tmp_path, capsys):
    # no recovery: OUT stays railed, which is settled but not working
    t, out, _ = recovery_trace()
    out[t >= 5e-3] = 0.68
    write(tmp_path / "r.dat", t, out, np.zeros_like(t))
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "r.dat", "--mode",
                                    "recover", "--t-step", "5e-3"])
    assert rc == 0
    assert fig["t_recover_ms"] == pytest.approx(220.0, abs=1e-6)
    assert fig["recovery_events"] == 0
    assert "lower bound" in err


def test_recover_sign_of_settled_value(tmp_path, capsys):
    t, out, ovl = recovery_trace(offset=-6e-3)
    write(tmp_path / "r.dat", t, out, ovl)
    rc, fig, _ = figures(capsys, ["--dir", str(tmp_path), "--file", "r.dat", "--mode",
                                  "recover", "--t-step", "5e-3"])
    assert rc == 0 and fig["out_settled_mv"] == pytest.approx(-6.0, abs=1e-3)


# ---- baseline --------------------------------------------------------------------------------
def test_baseline_known_answer_and_bound(tmp_path, capsys):
    t = np.linspace(0.0, 2.2, 22001)
    out = np.where(t < 0.1, VMID, VMID + 0.15)
    out = np.where(t >= 0.6, VMID + 0.15 * np.exp(-(t - 0.6) / 0.01), out)
    ovl = np.where((t >= 0.598) & (t < 0.6), V18, 0.0)
    write(tmp_path / "b.dat", t, out, ovl)
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "b.dat", "--mode",
                                    "baseline", "--t-step", "0.1"])
    assert rc == 0, err
    # 150 mV exp(-x / 10 ms) = 20 mV at x = 10 ms ln 7.5 after 0.6 s
    assert fig["t_baseline_s"] == pytest.approx(0.5 + 0.01 * np.log(7.5), abs=2e-4)
    assert fig["recovery_events"] == 1
    # below VMID as well: the band is symmetric
    write(tmp_path / "n.dat", t, 2 * VMID - out, ovl)
    rc, fig_n, _ = figures(capsys, ["--dir", str(tmp_path), "--file", "n.dat", "--mode",
                                    "baseline", "--t-step", "0.1"])
    assert fig_n["t_baseline_s"] == pytest.approx(fig["t_baseline_s"], abs=1e-9)
    # parked for good: the run's length after the step
    write(tmp_path / "p.dat", t, np.where(t < 0.1, VMID, VMID + 0.15), np.zeros_like(t))
    rc, fig_p, err = figures(capsys, ["--dir", str(tmp_path), "--file", "p.dat", "--mode",
                                      "baseline", "--t-step", "0.1"])
    assert rc == 0 and fig_p["t_baseline_s"] == pytest.approx(2.1) and "lower bound" in err


# ---- events ----------------------------------------------------------------------------------
def test_events_counts_rises_in_either_order(tmp_path, capsys):
    t = np.linspace(0.0, 1.0, 10001)
    ovl = np.zeros_like(t)
    for start, length in ((0.2, 0.002), (0.7, 0.05)):
        ovl[(t >= start) & (t < start + length)] = V18
    out = VMID + 0.15 * np.sin(2 * np.pi * 10 * t)
    write(tmp_path / "e.dat", t, out, ovl)
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "e.dat", "--mode",
                                    "events", "--t-step", "0.01"])
    assert rc == 0, err
    assert fig["recovery_events"] == 2
    assert fig["out_peak_mv"] == pytest.approx(150.0, abs=0.1)
    # a window that starts after the first pulse sees one
    rc, fig, _ = figures(capsys, ["--dir", str(tmp_path), "--file", "e.dat", "--mode",
                                  "events", "--t-step", "0.5"])
    assert fig["recovery_events"] == 1


def test_events_none_with_ovl_low(tmp_path, capsys):
    t = np.linspace(0.0, 1.0, 101)
    write(tmp_path / "z.dat", t, np.full_like(t, VMID), np.zeros_like(t))
    rc, fig, _ = figures(capsys, ["--dir", str(tmp_path), "--file", "z.dat", "--mode",
                                  "events", "--t-step", "0.0"])
    assert rc == 0 and fig["recovery_events"] == 0


def test_ovl_read_against_its_own_supply(tmp_path, capsys):
    # 1.0 V on OVL is high at VDD18 = 1.6 V and low at 2.2 V
    t = np.linspace(0.0, 1.0, 101)
    ovl = np.where((t > 0.4) & (t < 0.5), 1.0, 0.0)
    for v18, n in ((1.6, 1), (2.2, 0)):
        write(tmp_path / "s.dat", t, np.full_like(t, VMID), ovl, vdd18=np.full_like(t, v18))
        rc, fig, _ = figures(capsys, ["--dir", str(tmp_path), "--file", "s.dat", "--mode",
                                      "events", "--t-step", "0.0"])
        assert rc == 0 and fig["recovery_events"] == n


# ---- inputs that must fail -------------------------------------------------------------------
@pytest.mark.parametrize("name", ["garbled.dat", "three_vectors.dat", "missing.dat"])
def test_bad_inputs_fail(capsys, name):
    rc = recovery.main(["--dir", str(CASES), "--file", name, "--mode", "events",
                        "--t-step", "0"])
    out, err = capsys.readouterr()
    assert rc == 1 and out == "" and "error" in err


def test_step_outside_run_fails(tmp_path, capsys):
    t, out, ovl = recovery_trace()
    write(tmp_path / "r.dat", t, out, ovl)
    rc = recovery.main(["--dir", str(tmp_path), "--file", "r.dat", "--mode", "recover",
                        "--t-step", "1.0"])
    assert rc == 1


def test_vdd18_down_fails(tmp_path, capsys):
    t = np.linspace(0.0, 1.0, 101)
    write(tmp_path / "d.dat", t, np.full_like(t, VMID), np.zeros_like(t),
          vdd18=np.linspace(0.0, 1.8, 101))
    rc = recovery.main(["--dir", str(tmp_path), "--file", "d.dat", "--mode", "events",
                        "--t-step", "0.0"])
    assert rc == 1


def test_ovl_stuck_high_fails(tmp_path, capsys):
    t, out, _ = recovery_trace()
    ovl = np.where(t >= 36e-3, V18, 0.0)
    write(tmp_path / "r.dat", t, out, ovl)
    rc = recovery.main(["--dir", str(tmp_path), "--file", "r.dat", "--mode", "recover",
                        "--t-step", "5e-3"])
    assert rc == 1
