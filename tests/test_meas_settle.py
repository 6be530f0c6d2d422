# ==============================================================================================
# tests/test_meas_settle.py: tests of meas.settle
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import settle  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
# tests/cases/meas/settle_wake.sp
T_PD, T_REF, T_END = 0.5e-3, 3e-3, 4e-3
TAU_OUT, DV_OUT = 0.3e-3, 0.25
TAU_SLOW, TAU_FAST = 0.4e-3, 0.1e-3


def figures(capsys, argv):
    rc = settle.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def expected_wake():
    # v = V0 + dV (1 - exp(-t/tau)); reference at t_ref; leaves the 2.5 mV band for the last time
    return -TAU_OUT * math.log(2.5e-3 / DV_OUT + math.exp(-T_REF / TAU_OUT))


def expected_start(tau):
    # i = If (1 - exp(-t/tau)); final = value at the end of the file; 10 % band
    e = math.exp(-(T_END - T_PD) / tau)
    return -tau * math.log(0.1 * (1 - e) + e)


ARGS = ["--dir", str(CASES), "--t-pd", str(T_PD), "--t-ref", str(T_REF)]


@pytest.mark.parametrize("file", ["settle_slowfirst.dat", "settle_slowlast.dat",
                                  "settle_single.dat"])
def test_ngspice_first_order_known_answer(capsys, file):
    rc, fig, err = figures(capsys, ARGS + ["--file", file])
    assert rc == 0, err
    assert fig["t_wake_ms"] == pytest.approx(expected_wake() * 1e3, rel=0.01)
    # the slow branch sets the figure whether it comes first or last
    assert fig["t_start_ms"] == pytest.approx(expected_start(TAU_SLOW) * 1e3, rel=0.01)
    assert fig["t_start_ms"] > 2 * expected_start(TAU_FAST) * 1e3


def test_worst_branch_in_either_order_exactly():
    t = np.arange(0.0, 13.0)
    v = np.ones_like(t)
    a = np.array([0, 0, 5, 9, 9.5, 10, 10, 10, 10, 10, 10, 10, 10], float)
    b = np.array([0, 0, -1, -1.5, -1.8, -1.85, -2.5, -1.9, -2, -2, -2, -2, -2], float)
    # a: last outside 10 % of 10 at t=3 (9.0), crossing 9.0 exactly at t=3 -> 2 after t_pd=1
    # b: last outside 10 % of -2 (band 0.2) at t=6 (-2.5), next -1.9 inside:
    #    crossing -2.2 at t = 6 + 0.3/0.6 = 6.5 -> 5.5 after t_pd
    for cur in ([a, b], [b, a]):
        fig = dict(settle.measure(t, v, cur, t_pd=1.0, t_ref=10.0))
        assert fig["t_start_ms"] == pytest.approx(5.5e3, rel=1e-12)
    fig = dict(settle.measure(t, v, [a], t_pd=1.0, t_ref=10.0))
    assert fig["t_start_ms"] == pytest.approx(2e3, rel=1e-12)


def test_last_exit_of_a_ringing_output_exactly():
    t = np.arange(0.0, 13.0)
    v = np.array([1.0, 1.0, 1.010, 0.996, 1.003, 1.001, 1, 1, 1, 1, 1, 1, 1])
    i = np.ones_like(t)
    fig = dict(settle.measure(t, v, [i], t_pd=1.0, t_ref=10.0))
    # last sample outside +-2.5 mV is 1.003 at t=4; 1.0025 is crossed at t=4.25
    assert fig["t_wake_ms"] == pytest.approx(3.25e3, rel=1e-12)
    # a low-side exit: 0.996 at t=4, 0.999 at t=5: 0.9975 crossed at t=4.5
    v2 = np.array([1.0, 1.0, 1.010, 1.003, 0.996, 0.999, 1, 1, 1, 1, 1, 1, 1])
    fig = dict(settle.measure(t, v2, [i], t_pd=1.0, t_ref=10.0))
    assert fig["t_wake_ms"] == pytest.approx(3.5e3, rel=1e-12)


def test_reference_is_taken_at_t_ref_not_at_the_end():
    t = np.arange(0.0, 31.0)
    v = np.where(t < 20, 1.0, 1.1)  # a late step after t_pd + t_ref
    v[3] = 1.02
    fig = dict(settle.measure(t, v, [np.ones_like(t)], t_pd=1.0, t_ref=10.0))
    # band about 1.0 (value at t=11): last exit 1.02 -> 1.0 crossing 1.0025 at t=3.875
    assert fig["t_wake_ms"] == pytest.approx(2.875e3, rel=1e-12)


def test_output_already_settled_gives_zero_wake():
    t = np.linspace(0, 1, 11)
    fig = dict(settle.measure(t, np.full_like(t, 0.35), [np.ones_like(t)], t_pd=0.1, t_ref=0.5))
    assert fig["t_wake_ms"] == 0.0
    assert fig["t_start_ms"] == 0.0


def test_file_ending_before_t_ref_fails(capsys):
    rc, fig, err = figures(capsys, ["--dir", str(CASES), "--file", "settle_slowfirst.dat",
                                    "--t-pd", str(T_PD)])  # default t_ref 10 ms > file
    assert rc == 1 and fig == {}
    assert "before t_pd + t_ref" in err


def test_pd_before_file_start_fails():
    t = np.linspace(1, 2, 11)
    with pytest.raises(MeasError, match="after PD falls"):
        settle.measure(t, t, [t], t_pd=0.5, t_ref=0.2)


def test_zero_final_current_fails(capsys):
    rc, fig, err = figures(capsys, ARGS + ["--file", "settle_zero.dat"])
    assert rc == 1 and fig == {}
    assert "branch current 2" in err and "undefined" in err


def test_no_current_column_fails(tmp_path, capsys):
    lines = (CASES / "settle_slowfirst.dat").read_text().splitlines()
    (tmp_path / "wake.dat").write_text(
        "\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--t-pd", str(T_PD),
                                    "--t-ref", str(T_REF)])
    assert rc == 1 and fig == {}
    assert "at least one branch current" in err


def test_missing_file_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--t-pd", "1e-3"])
    assert rc == 1 and fig == {}
    assert err.startswith("meas.settle: error: missing file") and err.count("\n") == 1


def test_garbled_file_fails(tmp_path, capsys):
    lines = (CASES / "settle_slowfirst.dat").read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--t-pd", str(T_PD),
                                    "--t-ref", str(T_REF)])
    assert rc == 1 and fig == {}
    assert "line 101" in err


def test_nan_in_output_fails(tmp_path, capsys):
    lines = (CASES / "settle_slowfirst.dat").read_text().splitlines()
    cols = lines[100].split()
    cols[1] = "nan"
    lines[100] = " ".join(cols)
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--t-pd", str(T_PD),
                                    "--t-ref", str(T_REF)])
    assert rc == 1 and fig == {}
    assert "non-finite" in err
