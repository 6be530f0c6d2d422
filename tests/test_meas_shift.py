# ==============================================================================================
# tests/test_meas_shift.py: tests of meas.shift
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import shift  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "shift"
T_ON, T_END = 0.2, 1.3


def figures(capsys, argv):
    rc = shift.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


# ---- traces ----------------------------------------------------------------------------------
def sine_trace(offset, peak=0.15, freq=10.0, end=1.5, n=30000, seed=7):
    # uneven steps; OUT at 0.35 V, then the sine riding on the offset from T_ON to T_END,
    # with a 2 % second harmonic that whole periods must cancel too
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate(([0.0, end], rng.uniform(0.0, end, n))))
    on = (t >= T_ON) & (t < T_END)
    phase = 2 * math.pi * freq * (t - T_ON)
    y = 0.35 + on * (offset + peak * np.sin(phase) + 0.02 * peak * np.cos(2 * phase + 0.4))
    return t, y


def write(path, t, y):
    np.savetxt(path, np.column_stack((t, y)), fmt="%.12e")


# ---- known answers ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [3e-3, -3e-3, 0.0])
def test_known_offset_either_sign(offset):
    t, y = sine_trace(offset)
    fig = dict(shift.measure(t, y, 10.0, T_ON, T_END))
    assert fig["sine_shift_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert fig["sine_peak_mv"] == pytest.approx(150.0, rel=1e-3)


def test_command_line_and_more_cycles(tmp_path, capsys):
    t, y = sine_trace(1.5e-3)
    write(tmp_path / "s.dat", t, y)
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "s.dat", "--t-on", "0.2",
                                    "--t-end", "1.3", "--cycles", "7"])
    assert rc == 0, err
    assert fig["sine_shift_mv"] == pytest.approx(1.5, abs=0.01)


def test_half_cycle_window_error_shows():
    # 3.5 periods of a 150 mV sine leave about peak / (3.5 pi) = 14 mV in the mean
    t, y = sine_trace(3e-3)
    t0 = T_END - 3.5 / 10.0
    wrong = (shift.grid_mean(t, y, t0, T_END, 3584) - 0.35) * 1e3
    assert abs(wrong - 3.0) > 5.0
    right = (shift.grid_mean(t, y, T_END - 0.3, T_END, 768) - 0.35) * 1e3
    assert right == pytest.approx(3.0, abs=0.01)


def test_wrong_frequency_fails():
    # three periods of 20 Hz are one and a half of the bench's 10 Hz
    t, y = sine_trace(3e-3)
    with pytest.raises(MeasError, match="not a sine at 20 Hz"):
        shift.measure(t, y, 20.0, T_ON, T_END)


def test_window_past_the_sine_fails():
    t, y = sine_trace(3e-3)
    with pytest.raises(MeasError, match="not a sine"):
        shift.measure(t, y, 10.0, T_ON, T_END + 0.05)


# ---- failures --------------------------------------------------------------------------------
def test_fewer_than_three_cycles_fail():
    t, y = sine_trace(3e-3)
    with pytest.raises(MeasError, match="at least 3"):
        shift.measure(t, y, 10.0, T_ON, T_END, cycles=2)


def test_cycles_before_the_sine_fail():
    t, y = sine_trace(3e-3)
    with pytest.raises(MeasError, match="before the sine starts"):
        shift.measure(t, y, 10.0, T_ON, T_ON + 0.25)


def test_file_short_of_the_windows_fails():
    t, y = sine_trace(3e-3)
    with pytest.raises(MeasError, match="file spans"):
        shift.measure(t, y, 10.0, T_ON, 1.6)
    with pytest.raises(MeasError, match="file spans"):
        shift.measure(t, y, 10.0, 0.02, T_END)


def test_too_few_points_fail():
    t = np.linspace(0.0, 1.5, 61)
    y = 0.35 + 0.15 * np.sin(2 * math.pi * 10 * t) * (t >= T_ON)
    with pytest.raises(MeasError, match="smaller tran max step"):
        shift.measure(t, y, 10.0, T_ON, T_END)


def test_missing_nonfinite_and_two_vector_files_fail(tmp_path, capsys):
    t, y = sine_trace(3e-3)
    np.savetxt(tmp_path / "two.dat", np.column_stack((t, y, t, y)), fmt="%.12e")
    for folder, name, text in ((CASES, "absent.dat", "missing file"),
                               (CASES, "nonfinite.dat", "non-finite"),
                               (tmp_path, "two.dat", "columns")):
        rc, fig, err = figures(capsys, ["--dir", str(folder), "--file", name, "--t-on", "0.2",
                                        "--t-end", "1.3"])
        assert rc == 1 and fig == {}
        assert text in err and err.startswith("meas.shift: error:")
