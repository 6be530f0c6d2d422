# ==============================================================================================
# meas/lowstep.py: lower corner from the decay after a step
# ==============================================================================================
# The channel is taken as a first-order high-pass at its lower corner: after a step at the
# leads, OUT returns to its baseline as base + A exp(-(t - t_step) / tau). The fit skips the
# first milliseconds (the upper pole and the leads' RC) and stops once the decay has fallen
# into the last few percent of the step, where the integration's own error is of its size.

from __future__ import annotations

import math
import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG = "meas.lowstep"

# ---- defaults --------------------------------------------------------------------------------
SKIP_S       = 5e-3       # fit starts this long after the step
PRE_S        = 20e-3      # baseline: mean over this long before the step
FLOOR        = 0.05       # fit ends where OUT is this close to the baseline, share of the step
MIN_STEP_V   = 1e-3       # a smaller height at OUT is no step
PRE_SETTLED  = 0.05       # baseline's peak to peak, share of the step, at most
MIN_DECAY    = 0.2        # the decay over the fit window, share of the step, at least
MIN_POINTS   = 20         # samples in the fit window
MIN_PRE      = 3          # samples in the baseline window
GRID_POINTS  = 241        # coarse search over log tau, 1e-3 to 1e3 window lengths


def weights(t: np.ndarray) -> np.ndarray:
    """Trapezoid share of each sample, so that uneven time steps weigh as time."""
    dt = np.diff(t)
    w = np.empty_like(t)
    w[0], w[-1] = dt[0] / 2, dt[-1] / 2
    w[1:-1] = (dt[:-1] + dt[1:]) / 2
    return w


def fit_at(x: np.ndarray, y: np.ndarray, sw: np.ndarray,
           tau: float) -> tuple[float, float, float]:
    """Weighted least squares of y = base + A exp(-x / tau): (base, A, residual sum)."""
    m = np.column_stack((np.ones_like(x), np.exp(-x / tau)))
    coef, *_ = np.linalg.lstsq(m * sw[:, None], y * sw, rcond=None)
    resid = (y - m @ coef) * sw
    return float(coef[0]), float(coef[1]), float(resid @ resid)


def fit_decay(x: np.ndarray, y: np.ndarray, w: np.ndarray) -> tuple[float, float, float]:
    """Best (base, A, tau) over tau, x measured from the step."""
    sw = np.sqrt(w)
    span = float(x[-1] - x[0])
    grid = span * np.logspace(-3, 3, GRID_POINTS)
    cost = np.array([fit_at(x, y, sw, tau)[2] for tau in grid])
    k = int(np.argmin(cost))
    if k == GRID_POINTS - 1:
        raise MeasError(f"the decay's time constant exceeds {grid[-1]:.3g} s, a thousand "
                        f"times the fit window: the step does not decay")

    # golden section on log tau between the best point's neighbours
    lo, hi = math.log(grid[max(k - 1, 0)]), math.log(grid[k + 1])
    ratio = (math.sqrt(5) - 1) / 2
    a, b = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
    fa, fb = fit_at(x, y, sw, math.exp(a))[2], fit_at(x, y, sw, math.exp(b))[2]
    for _ in range(80):
        if fa < fb:
            hi, b, fb = b, a, fa
            a = hi - ratio * (hi - lo)
            fa = fit_at(x, y, sw, math.exp(a))[2]
        else:
            lo, a, fa = a, b, fb
            b = lo + ratio * (hi - lo)
            fb = fit_at(x, y, sw, math.exp(b))[2]
    tau = math.exp((lo + hi) / 2)
    base, amp, _ = fit_at(x, y, sw, tau)
    return base, amp, tau


def measure(t: np.ndarray, y: np.ndarray, t_step: float, skip: float = SKIP_S,
            pre: float = PRE_S, floor: float = FLOOR, min_step: float = MIN_STEP_V,
            min_decay: float = MIN_DECAY) -> list[tuple[str, float]]:
    if skip < 0 or pre <= 0 or not 0 < floor < 1 or min_step <= 0 or not 0 < min_decay < 1:
        raise MeasError("--skip must not be negative, --pre and --min-step-mv must be "
                        "positive, --floor and --min-decay must lie between 0 and 1")
    if not t[0] < t_step < t[-1]:
        raise MeasError(f"step at {t_step:.6g} s lies outside the run {t[0]:.6g}-{t[-1]:.6g} s")
    if t[0] > t_step - pre:
        raise MeasError(f"run starts at {t[0]:.6g} s, after the baseline window "
                        f"{t_step - pre:.6g}-{t_step:.6g} s")

    # ---- baseline before the step
    before = (t >= t_step - pre) & (t < t_step)
    if before.sum() < MIN_PRE:
        raise MeasError(f"{int(before.sum())} samples in the baseline window, need {MIN_PRE}")
    y_pre, w_pre = y[before], weights(t[before])
    baseline = float(np.sum(w_pre * y_pre) / np.sum(w_pre))
    start = t_step + skip
    if start >= t[-1]:
        raise MeasError(f"run ends at {t[-1]:.6g} s, before the fit starts at {start:.6g} s")
    jump = float(np.interp(start, t, y)) - baseline
    if abs(jump) < min_step:
        raise MeasError(f"OUT moves {jump * 1e3:.3g} mV from its baseline {skip * 1e3:g} ms "
                        f"after {t_step:.6g} s: no step (at least {min_step * 1e3:g} mV)")
    wander = float(np.ptp(y_pre))
    if wander > PRE_SETTLED * abs(jump):
        raise MeasError(f"OUT moves {wander * 1e3:.3g} mV peak to peak before the step, over "
                        f"{100 * PRE_SETTLED:g} % of its {abs(jump) * 1e3:.3g} mV height: "
                        "the baseline is not settled")

    # ---- fit window: from the skip until the decay reaches the floor
    after = t > start
    near = after & (np.abs(y - baseline) < floor * abs(jump))
    stop = float(t[np.flatnonzero(near)[0]]) if near.any() else float(t[-1])
    keep = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[keep], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[keep], [np.interp(stop, t, y)]))
    if tt.size < MIN_POINTS:
        raise MeasError(f"{tt.size} samples in the fit window {start:.6g}-{stop:.6g} s, need "
                        f"at least {MIN_POINTS}")

    decay = (yy[0] - yy[-1]) / jump
    if decay < min_decay:
        raise MeasError(f"OUT decays by {100 * decay:.1f} % of the step over the fit window "
                        f"{start:.6g}-{stop:.6g} s, under {100 * min_decay:g} %: "
                        "the step does not decay")

    w = weights(tt)
    base, amp, tau = fit_decay(tt - t_step, yy, w)
    if amp * jump <= 0:
        raise MeasError("the fitted decay and the step have opposite signs")

    resid = yy - base - amp * np.exp(-(tt - t_step) / tau)
    rms = math.sqrt(float(np.sum(w * resid ** 2) / np.sum(w)))
    return [("f_low_hz", 1.0 / (2 * math.pi * tau)), ("tau_s", tau),
            ("step_out_mv", amp * 1e3), ("fit_rms_pct", 100 * rms / abs(amp))]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, vecs = read_wrdata(os.path.join(folder, args.file), nvec=None)
    if len(vecs) > 2:
        raise MeasError(f"{args.file}: holds {len(vecs)} vectors; need v(out), "
                        "optionally followed by v(vmid)")
    y = vecs[0] - vecs[1] if len(vecs) == 2 else vecs[0]
    return measure(t, y, args.t_step, args.skip, args.pre, args.floor, args.min_step_mv * 1e-3,
                   args.min_decay)


def main(argv=None) -> int:
    p = base_parser(PROG, "Lower -3 dB frequency from OUT's exponential decay after a step at "
                          "the leads, taken as a first-order high-pass: f_low = 1/(2 pi tau).")
    p.add_argument("--file", required=True,
                   help="wrdata file: v(out), or v(out) and v(vmid) (then OUT - VMID is fitted)")
    p.add_argument("--t-step", type=finite_float, required=True, help="time of the step, s")
    p.add_argument("--skip", type=finite_float, default=SKIP_S,
                   help="fit starts this long after the step, s (default 5e-3)")
    p.add_argument("--pre", type=finite_float, default=PRE_S,
                   help="baseline: mean of OUT over this long before the step, s (default 20e-3)")
    p.add_argument("--floor", type=finite_float, default=FLOOR,
                   help="fit ends where OUT is this close to its baseline, share of the step "
                        "(default 0.05)")
    p.add_argument("--min-step-mv", type=finite_float, default=MIN_STEP_V * 1e3,
                   help="smallest height at OUT that counts as a step, mV (default 1)")
    p.add_argument("--min-decay", type=finite_float, default=MIN_DECAY,
                   help="least decay over the fit window, share of the step (default 0.2)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
