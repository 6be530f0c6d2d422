# ==============================================================================================
# tests/test_meas_rgain.py: tests of meas.rgain and meas.ecg_source
# ==============================================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ecg_source, rgain  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rgain"
START, LENGTH, RATE = 0.02, 4.0, 2000.0


def record(gain, delay=0.0, hum=0.0, offset=0.3):
    """Time, OUT and input of a channel of known gain: input delayed, 50 Hz added at OUT."""
    t = np.arange(0.0, START + LENGTH, 1.0 / RATE)
    vin = offset + ecg_source.ecg_volts(t, START, LENGTH)
    out = 0.35 + gain * ecg_source.ecg_volts(t - delay, START, LENGTH) + hum * np.sin(2 * np.pi * 50 * t)
    return t, out, vin


def write(path, t, out, vin):
    with open(path, "w") as fh:
        for row in zip(t, out, t, vin):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def figures(capsys, argv):
    rc = rgain.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


# ---- known answers ----
def test_gain_100_is_40_db():
    got = dict(rgain.measure(*record(100.0, delay=0.4e-3), t0=START))
    assert got["r_gain_db"] == pytest.approx(40.0, abs=0.05)
    assert got["r_beats"] == 4


def test_gain_50_is_34_db_not_40():
    got = dict(rgain.measure(*record(50.0), t0=START))
    assert got["r_gain_db"] == pytest.approx(20 * math.log10(50.0), abs=0.05)


def test_hum_at_out_moves_the_median_little():
    got = dict(rgain.measure(*record(100.0, hum=1e-3), t0=START))
    assert got["r_gain_db"] == pytest.approx(40.0, abs=0.1)
    assert got["r_gain_spread_db"] > 0.01


def test_file_through_main(tmp_path, capsys):
    write(tmp_path / "ecg_record.dat", *record(100.0))
    rc, figs, _ = figures(capsys, ["--dir", str(tmp_path), "--t0", str(START)])
    assert rc == 0
    assert figs["r_gain_db"] == pytest.approx(40.0, abs=0.05)


# ---- wrong sign, swapped columns ----
def test_inverted_output_fails():
    t, out, vin = record(-100.0)
    with pytest.raises(MeasError, match="points against"):
        rgain.measure(t, out, vin, t0=START)


def test_swapped_columns_read_as_minus_40_db(tmp_path, capsys):
    t, out, vin = record(100.0)
    write(tmp_path / "ecg_record.dat", t, vin, out)
    rc, figs, _ = figures(capsys, ["--dir", str(tmp_path), "--t0", str(START)])
    assert rc == 0
    assert figs["r_gain_db"] == pytest.approx(-40.0, abs=0.05)


# ---- missing and garbled input ----
def test_missing_file_fails(tmp_path, capsys):
    rc, figs, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and not figs and "missing file" in err


def test_garbled_file_fails(capsys):
    rc, figs, err = figures(capsys, ["--dir", str(CASES), "--file", "garbled.dat"])
    assert rc == 1 and not figs and "not numeric" in err


def test_one_vector_fails(capsys):
    rc, figs, err = figures(capsys, ["--dir", str(CASES), "--file", "short_columns.dat"])
    assert rc == 1 and not figs


def test_flat_input_fails():
    t = np.arange(0.0, 3.0, 1.0 / RATE)
    with pytest.raises(MeasError, match="no R wave"):
        rgain.measure(t, np.full_like(t, 0.35), np.full_like(t, 0.3))


def test_too_few_beats_fail():
    t, out, vin = record(100.0)
    with pytest.raises(MeasError, match="whole beat"):
        rgain.measure(t, out, vin, t0=START + LENGTH - 1.5)


# ---- the source itself ----
def test_source_rate_and_r_wave(tmp_path):
    n = ecg_source.write_pwl(str(tmp_path / "ecg.pwl"), 0.02, 10.0, 2000.0)
    data = np.loadtxt(tmp_path / "ecg.pwl")
    assert n == len(data)
    assert len(ecg_source.r_times(0.02, 10.0)) == 12
    assert data[:, 1].max() == pytest.approx(0.984e-3, rel=0.01)
