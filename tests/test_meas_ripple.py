# ==============================================================================================
# tests/test_meas_ripple.py: tests of meas.ripple
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ripple  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ripple"
CLOCK = 1024.0
RISE = 1e-6


def figures(capsys, argv):
    rc = ripple.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


# ---- traces ----------------------------------------------------------------------------------
def clock_time(end=0.5, n=20000, seed=11):
    # uneven steps, with a time point at each corner of the clock's 1 us edges as ngspice
    # places its breakpoints
    rng = np.random.default_rng(seed)
    edges = np.arange(int(end * CLOCK) + 1) / CLOCK
    corners = np.concatenate((edges, edges + RISE, edges + 0.5 / CLOCK, edges + 0.5 / CLOCK + RISE))
    t = np.unique(np.concatenate(([0.0, end], rng.uniform(0.0, end, n), corners)))
    return t[t <= end]


def square(t, peak=0.3e-3):
    x = (t * CLOCK) % 1.0
    r = RISE * CLOCK
    shape = np.where(x < r, -1 + 2 * x / r,
                     np.where(x < 0.5, 1.0, np.where(x < 0.5 + r, 1 - 2 * (x - 0.5) / r, -1.0)))
    return peak * shape


def trace(t, tones, drift=5e-3):
    y = 0.35 + square(t) + drift * t / t[-1]
    for freq, peak in tones:
        y = y + peak * np.sin(2 * math.pi * freq * t + 0.7)
    return y


# ---- known answers ---------------------------------------------------------------------------
def test_square_and_tone_known_answer(tmp_path, capsys):
    t = clock_time()
    np.savetxt(tmp_path / "r.dat", np.column_stack((t, trace(t, [(100.0, 40e-6)]))), fmt="%.12e")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path), "--file", "r.dat"])
    assert rc == 0, err
    # 0.6 mV of square and up to 0.08 mV of tone; the 5 mV drift is not ripple
    assert 0.66 < fig["clock_ripple_mv"] < 0.70
    assert fig["clock_tone_mv"] == pytest.approx(0.04, rel=0.02)
    assert fig["clock_tone_hz"] == pytest.approx(100.0, abs=0.1)
    assert fig["tone_resolution_hz"] == pytest.approx(2.0)


def test_drift_alone_is_no_ripple():
    t = clock_time()
    fig = dict(ripple.measure(t, 0.35 + 0.02 * t))
    assert fig["clock_ripple_mv"] < 1e-9
    assert fig["clock_tone_mv"] < 1e-9


def test_square_alone_reads_its_peak_to_peak_and_no_tone():
    t = clock_time()
    fig = dict(ripple.measure(t, trace(t, [])))
    assert fig["clock_ripple_mv"] == pytest.approx(0.6, rel=0.01)
    assert fig["clock_tone_mv"] < 1e-3


@pytest.mark.parametrize("tones, largest, where", [
    ([(100.0, 40e-6), (37.3, 20e-6)], 0.04, 100.0),
    ([(100.0, 20e-6), (37.3, 40e-6)], 0.04, 37.3),
    ([(37.3, 20e-6), (100.0, 40e-6)], 0.04, 100.0),
    ([(63.1, 30e-6), (151.7, 30e-6)], 0.03, None),
])
def test_largest_of_two_tones_in_either_order(tones, largest, where):
    t = clock_time()
    fig = dict(ripple.measure(t, trace(t, tones)))
    assert fig["clock_tone_mv"] == pytest.approx(largest, rel=0.02)
    if where is not None:
        assert fig["clock_tone_hz"] == pytest.approx(where, abs=0.2)


def test_tone_between_bins_keeps_its_amplitude():
    # 103.3 Hz lies 0.65 of a 2 Hz bin off: the raw Hann bin would read up to 15 % low
    t = clock_time()
    fig = dict(ripple.measure(t, trace(t, [(103.3, 40e-6)])))
    assert fig["clock_tone_mv"] == pytest.approx(0.04, rel=0.02)


def test_tone_above_the_band_is_not_read():
    t = clock_time()
    fig = dict(ripple.measure(t, trace(t, [(400.0, 100e-6), (60.0, 10e-6)])))
    assert fig["clock_tone_mv"] == pytest.approx(0.01, rel=0.03)
    assert fig["clock_tone_hz"] == pytest.approx(60.0, abs=0.2)


def test_window_options():
    t = clock_time()
    fig = dict(ripple.measure(t, trace(t, [(100.0, 40e-6)]), 0.1, 0.35))
    assert fig["tone_resolution_hz"] == pytest.approx(4.0)
    assert fig["clock_tone_mv"] == pytest.approx(0.04, rel=0.02)


# ---- failures --------------------------------------------------------------------------------
def test_coarse_file_fails():
    t = np.linspace(0.0, 0.5, 2001)
    with pytest.raises(MeasError, match="smaller tran max step"):
        ripple.measure(t, trace(t, []))


def test_window_too_short_to_resolve_the_band_fails():
    t = clock_time()
    with pytest.raises(MeasError, match="resolves"):
        ripple.measure(t, trace(t, []), 0.1, 0.11)


def test_window_outside_the_file_fails():
    t = clock_time()
    with pytest.raises(MeasError, match="file spans"):
        ripple.measure(t, trace(t, []), 0.1, 0.6)


def test_missing_and_garbled_files_fail(capsys):
    for name, text in (("absent.dat", "missing file"), ("garbled.dat", "3 columns")):
        rc, fig, err = figures(capsys, ["--dir", str(CASES), "--file", name])
        assert rc == 1 and fig == {}
        assert text in err and err.startswith("meas.ripple: error:")
