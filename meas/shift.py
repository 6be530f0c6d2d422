# ==============================================================================================
# meas/shift.py: shift of OUT's mean under a large sine
# ==============================================================================================
# Means are taken on a uniform grid over whole periods, so a sine of the bench's frequency and
# its harmonics (up to half the grid's points a period) average to exactly zero. ngspice's
# uneven steps are interpolated linearly onto the grid.

from __future__ import annotations

import math
import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG = "meas.shift"

# ---- defaults --------------------------------------------------------------------------------
FREQ_HZ                 = 10.0
CYCLES                  = 3
PRE_S                   = 50e-3
GRID_PER_PERIOD         = 256
MIN_SAMPLES_PER_PERIOD  = 10
MIN_SINE_SHARE          = 0.95     # of OUT's variance over the last cycles, at --freq


def grid_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float, points: int) -> float:
    """Mean of y over [t0, t1) on ``points`` uniform points, the end left out."""
    grid = t0 + (t1 - t0) * np.arange(points) / points
    return float(np.mean(np.interp(grid, t, y)))


def sine_share(t: np.ndarray, y: np.ndarray, freq: float, t0: float, t1: float,
               points: int) -> tuple[float, float]:
    """Peak amplitude at freq over whole periods [t0, t1), and its share of the variance."""
    grid = t0 + (t1 - t0) * np.arange(points) / points
    yy = np.interp(grid, t, y)
    yy = yy - np.mean(yy)
    phase = 2 * math.pi * freq * (grid - t0)
    a = 2 * float(np.mean(yy * np.sin(phase)))
    b = 2 * float(np.mean(yy * np.cos(phase)))
    var = float(np.mean(yy ** 2))
    amp = math.hypot(a, b)
    return amp, (amp ** 2 / 2) / var if var > 0 else 0.0


def measure(t: np.ndarray, vout: np.ndarray, freq: float, t_on: float, t_end: float,
            cycles: int = CYCLES, pre: float = PRE_S) -> list[tuple[str, float]]:
    if not freq > 0:
        raise MeasError(f"--freq must be positive, got {freq:g}")
    if cycles < 3:
        raise MeasError(f"--cycles must be at least 3, got {cycles}")
    if not pre > 0:
        raise MeasError(f"--pre must be positive, got {pre:g}")
    period = 1.0 / freq
    t0 = t_end - cycles * period
    if t0 < t_on:
        raise MeasError(f"{cycles} periods before t_end {t_end:g} s start at {t0:.6g} s, "
                        f"before the sine starts at {t_on:g} s")
    if t[0] > t_on - pre or t[-1] < t_end:
        raise MeasError(f"file spans {t[0]:.6g}..{t[-1]:.6g} s, not {t_on - pre:.6g} s "
                        f"(the window before t_on) to t_end {t_end:g} s")

    inside = np.count_nonzero((t >= t0) & (t <= t_end))
    if inside < MIN_SAMPLES_PER_PERIOD * cycles:
        raise MeasError(f"{inside} samples over the last {cycles} periods, need at least "
                        f"{MIN_SAMPLES_PER_PERIOD * cycles} ({MIN_SAMPLES_PER_PERIOD} a period): "
                        "set a smaller tran max step")
    before = np.count_nonzero((t >= t_on - pre) & (t <= t_on))
    if before < 2:
        raise MeasError(f"{before} samples in the window {t_on - pre:.6g}-{t_on:g} s before "
                        "the sine")

    points = GRID_PER_PERIOD * cycles
    amp, share = sine_share(t, vout, freq, t0, t_end, points)
    if share < MIN_SINE_SHARE:
        raise MeasError(f"OUT over {t0:.6g}-{t_end:g} s is not a sine at {freq:g} Hz (the sine "
                        f"holds {100 * share:.1f} % of its variance): wrong --freq or window")
    end_mean = grid_mean(t, vout, t0, t_end, points)
    pre_mean = grid_mean(t, vout, t_on - pre, t_on, GRID_PER_PERIOD * 4)
    return [("sine_shift_mv", (end_mean - pre_mean) * 1e3), ("sine_peak_mv", amp * 1e3)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, (vout,) = read_wrdata(os.path.join(folder, args.file), nvec=1)
    return measure(t, vout, args.freq, args.t_on, args.t_end, args.cycles, args.pre)


def main(argv=None) -> int:
    p = base_parser(PROG, "Shift of OUT's mean under a sine: the mean over the last whole "
                          "periods before the sine ends, less the mean before it starts.")
    p.add_argument("--file", required=True, help="wrdata file: v(out)")
    p.add_argument("--freq", type=finite_float, default=FREQ_HZ,
                   help="sine frequency, Hz (default 10)")
    p.add_argument("--t-on", type=finite_float, required=True, help="sine starts, s")
    p.add_argument("--t-end", type=finite_float, required=True, help="sine ends, s")
    p.add_argument("--cycles", type=int, default=CYCLES,
                   help="whole periods averaged before t_end, at least 3 (default 3)")
    p.add_argument("--pre", type=finite_float, default=PRE_S,
                   help="window before t_on for the reference mean, s (default 50e-3)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
