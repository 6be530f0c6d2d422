# ==============================================================================================
# meas/ripple.py: clock ripple and low tones at OUT
# ==============================================================================================
# OUT is resampled as cell averages of the piecewise-linear trace (exact integrals), a boxcar
# that nulls every multiple of the grid rate: the clock's harmonics above it cannot fold
# into the low band as they would with point samples.

from __future__ import annotations

import math
import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG = "meas.ripple"

# ---- defaults --------------------------------------------------------------------------------
CLOCK_HZ         = 1024.0
BAND_HZ          = 250.0
SAMPLES_PER_CLK  = 16        # of the file, median step
LOW_BINS         = 2         # DC and the first bin, which holds DC's Hann leakage
MIN_BAND_BINS    = 3


def line_fit(t: np.ndarray, y: np.ndarray) -> tuple[float, float, float]:
    """Least-squares straight line through (t, y): (value at t_mid, slope, t_mid)."""
    mid = float(t.mean())
    m = np.column_stack((np.ones_like(t), t - mid))
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    return float(coef[0]), float(coef[1]), mid


def cell_averages(t: np.ndarray, y: np.ndarray, t0: float, t1: float, n: int) -> np.ndarray:
    """Mean of the piecewise-linear y over each of n equal cells of [t0, t1]."""
    edges = t0 + (t1 - t0) * np.arange(n + 1) / n
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    k = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    h = edges - t[k]
    slope = (y[k + 1] - y[k]) / (t[k + 1] - t[k])
    integral = area[k] + y[k] * h + slope * h ** 2 / 2
    return np.diff(integral) / np.diff(edges)


def hann_tone(x: np.ndarray, dt: float, band: float) -> tuple[float, float, float]:
    """Largest line of x in [LOW_BINS/T, band]: (peak amplitude, frequency, resolution).

    Hann window (periodic), amplitude corrected for the coherent gain sum(w) / N = 0.5 and,
    from the two neighbouring bins, for the line's offset from its bin (scalloping, up to
    1.42 dB at half a bin).
    """
    n = x.size
    w = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(n) / n)
    mag = np.abs(np.fft.rfft(x * w))
    df = 1.0 / (n * dt)
    top = min(int(math.floor(band / df * (1 + 1e-9))), mag.size - 2)
    if top - LOW_BINS + 1 < MIN_BAND_BINS:
        raise MeasError(f"window of {n * dt:.6g} s resolves {df:.4g} Hz: under "
                        f"{MIN_BAND_BINS} bins between {LOW_BINS * df:.4g} and {band:g} Hz")
    k = LOW_BINS + int(np.argmax(mag[LOW_BINS:top + 1]))
    beta, alpha, gamma = float(mag[k]), float(mag[k - 1]), float(mag[k + 1])
    if beta <= 0:
        return 0.0, k * df, df
    if gamma >= alpha:
        delta = (2 * gamma - beta) / (beta + gamma)
    else:
        delta = -(2 * alpha - beta) / (beta + alpha)
    delta = max(-0.5, min(0.5, delta))
    kernel = 1.0
    if delta != 0:
        kernel = math.sin(math.pi * delta) / (math.pi * delta) / (1 - delta ** 2)
    return 2 * beta / (float(np.sum(w)) * kernel), (k + delta) * df, df


def measure(t: np.ndarray, vout: np.ndarray, t0: float | None = None, t1: float | None = None,
            clock: float = CLOCK_HZ, band: float = BAND_HZ) -> list[tuple[str, float]]:
    if not clock > 0 or not band > 0:
        raise MeasError("--clock-hz and --band-hz must be positive")
    t0 = float(t[0]) if t0 is None else t0
    t1 = float(t[-1]) if t1 is None else t1
    if not t1 > t0:
        raise MeasError(f"window {t0:g}..{t1:g} s is empty")
    if t[0] > t0 or t[-1] < t1:
        raise MeasError(f"file spans {t[0]:.6g}..{t[-1]:.6g} s, not the window "
                        f"{t0:g}..{t1:g} s")
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 2:
        raise MeasError(f"fewer than two samples in {t0:g}..{t1:g} s")
    step = float(np.median(np.diff(t[keep])))
    if step > 1.0 / (SAMPLES_PER_CLK * clock):
        raise MeasError(f"median time step {step:.3g} s over the window is longer than "
                        f"1/{SAMPLES_PER_CLK} of the {clock:g} Hz clock period: "
                        "set a smaller tran max step")

    # ---- straight line through the resampled trace
    n = int(math.ceil((t1 - t0) / step))
    dt = (t1 - t0) / n
    cells = cell_averages(t, vout, t0, t1, n)
    centres = t0 + dt * (np.arange(n) + 0.5)
    level, slope, mid = line_fit(centres, cells)

    # ---- ripple: peak to peak of the samples about the line
    ends = np.interp([t0, t1], t, vout)
    tk = np.concatenate(([t0], t[keep], [t1]))
    yk = np.concatenate(([ends[0]], vout[keep], [ends[1]]))
    ripple = float(np.ptp(yk - level - slope * (tk - mid)))

    # ---- tone: Hann spectrum of the detrended, resampled trace
    amp, freq, df = hann_tone(cells - level - slope * (centres - mid), dt, band)
    return [("clock_ripple_mv", ripple * 1e3), ("clock_tone_mv", amp * 1e3),
            ("clock_tone_hz", freq), ("tone_resolution_hz", df)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, (vout,) = read_wrdata(os.path.join(folder, args.file), nvec=1)
    return measure(t, vout, args.t0, args.t1, args.clock_hz, args.band_hz)


def main(argv=None) -> int:
    p = base_parser(PROG, "Clock ripple at OUT: peak to peak about a straight-line fit (drift "
                          "is not ripple), and the largest line below --band-hz from a Hann "
                          "spectrum of the detrended trace. The spectrum's resolution is 1/T "
                          "for a window of T seconds; DC and the first bin are left out, so "
                          "the lowest line read is at 2/T.")
    p.add_argument("--file", required=True, help="wrdata file: v(out)")
    p.add_argument("--t0", type=finite_float, default=None,
                   help="window start, s (default: the file's start)")
    p.add_argument("--t1", type=finite_float, default=None,
                   help="window end, s (default: the file's end)")
    p.add_argument("--clock-hz", type=finite_float, default=CLOCK_HZ,
                   help=f"clock frequency; the file needs {SAMPLES_PER_CLK} samples a period "
                        "(default 1024)")
    p.add_argument("--band-hz", type=finite_float, default=BAND_HZ,
                   help="tones are sought below this frequency, Hz (default 250)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
