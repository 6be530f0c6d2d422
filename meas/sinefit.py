# ==============================================================================================
# meas/sinefit.py: transient gain from least-squares sine fits
# ==============================================================================================

from __future__ import annotations

import math
import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG = "meas.sinefit"
MIN_SAMPLES_PER_PERIOD = 10
MIN_INPUT_R2 = 0.99
PERIOD_TOL = 1e-3


def fit_sine(t: np.ndarray, y: np.ndarray, freq: float) -> tuple[float, float, float]:
    """Weighted fit y = a sin + b cos + c + d (t - t_mid); returns (amplitude, offset, r2)."""
    return fit_sine_residual(t, y, freq)[:3]


def fit_sine_residual(t: np.ndarray, y: np.ndarray,
                      freq: float) -> tuple[float, float, float, float]:
    """As fit_sine, plus the time-weighted rms of what the fit leaves: (amp, offset, r2, rms).

    The drift term takes up a slow transient under the sine (after a sine starts, a
    band-pass channel's high-pass corner leaves an exponential that is a near-linear ramp
    over a period or two); a ramp left in the residual would leak into a and b.
    """
    w = np.empty_like(t)
    dt = np.diff(t)
    w[0], w[-1] = dt[0] / 2, dt[-1] / 2
    w[1:-1] = (dt[:-1] + dt[1:]) / 2
    om = 2 * math.pi * freq
    tm = 0.5 * (t[0] + t[-1])
    m = np.column_stack((np.sin(om * t), np.cos(om * t), np.ones_like(t), t - tm))
    sw = np.sqrt(w)
    coef, *_ = np.linalg.lstsq(m * sw[:, None], y * sw, rcond=None)
    a, b, c = (float(v) for v in coef[:3])
    resid = y - m @ coef
    ybar = float(np.sum(w * y) / np.sum(w))
    ss_tot = float(np.sum(w * (y - ybar) ** 2))
    r2 = 1.0 - float(np.sum(w * resid ** 2)) / ss_tot if ss_tot > 0 else 0.0
    rms = math.sqrt(float(np.sum(w * resid ** 2)) / float(np.sum(w)))
    return math.hypot(a, b), c, r2, rms


def fit_window(t: np.ndarray, y: np.ndarray, freq: float, t0: float,
               t1: float) -> tuple[float, float, float]:
    """Sine fit of y over the window t0..t1 (whole periods): (amplitude, offset, r2)."""
    return fit_window_residual(t, y, freq, t0, t1)[:3]


def fit_window_residual(t: np.ndarray, y: np.ndarray, freq: float, t0: float,
                        t1: float) -> tuple[float, float, float, float]:
    """As fit_window, plus the rms residual: (amplitude, offset, r2, rms)."""
    if not freq > 0:
        raise MeasError(f"--freq must be positive, got {freq:g}")
    if not t1 > t0:
        raise MeasError(f"window --t0 {t0:g} .. --t1 {t1:g} is empty")
    periods = (t1 - t0) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOL:
        raise MeasError(f"window {t0:g}..{t1:g} s holds {periods:.4f} periods of "
                        f"{freq:g} Hz, not a whole number")
    if t[0] > t0 or t[-1] < t1:
        raise MeasError(f"file spans {t[0]:.6g}..{t[-1]:.6g} s, not the window "
                        f"{t0:g}..{t1:g} s")
    keep = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[keep], [t1]))
    n_need = MIN_SAMPLES_PER_PERIOD * round(periods)
    if tt.size < n_need:
        raise MeasError(f"{tt.size} samples in the window, need at least {n_need} "
                        f"({MIN_SAMPLES_PER_PERIOD} a period): set a smaller tran max step")
    yy = np.concatenate(([np.interp(t0, t, y)], y[keep], [np.interp(t1, t, y)]))
    return fit_sine_residual(tt, yy, freq)


def input_amplitude(t: np.ndarray, vin: np.ndarray, freq: float, t0: float, t1: float) -> float:
    """Amplitude of an input that must be a sine at freq over the window."""
    a_in, _, r2_in = fit_window(t, vin, freq, t0, t1)
    if r2_in < MIN_INPUT_R2:
        raise MeasError(f"input is not a sine at {freq:g} Hz over the window {t0:g}..{t1:g} s "
                        f"(fit explains {100 * r2_in:.1f} % of its variance)")
    return a_in


def measure(t: np.ndarray, vout: np.ndarray, vin: np.ndarray, freq: float,
            t0: float, t1: float) -> list[tuple[str, float]]:
    a_in = input_amplitude(t, vin, freq, t0, t1)
    a_out, c_out, _, rms_out = fit_window_residual(t, vout, freq, t0, t1)
    if not a_out > 0:
        raise MeasError("fitted output amplitude is zero")
    # harmonics and noise against the fundamental, both rms
    thdn_pct = 100 * rms_out / (a_out / math.sqrt(2))
    return [("gain_db", 20 * math.log10(a_out / a_in)), ("out_dc_v", c_out),
            ("out_thdn_pct", thdn_pct)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, (vout, vin) = read_wrdata(os.path.join(folder, args.file), nvec=2)
    return measure(t, vout, vin, args.freq, args.t0, args.t1)


def main(argv=None) -> int:
    p = base_parser(PROG, "Gain of a sine by least-squares fit of OUT and the input.")
    p.add_argument("--file", default="func.dat",
                   help="wrdata file: time, v(out), time, input (default func.dat)")
    p.add_argument("--freq", type=finite_float, required=True, help="sine frequency, Hz")
    p.add_argument("--t0", type=finite_float, required=True, help="window start, s")
    p.add_argument("--t1", type=finite_float, required=True, help="window end, s (whole periods)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
