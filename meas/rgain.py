# ==============================================================================================
# meas/rgain.py: R-wave gain of an ECG record
# ==============================================================================================

from __future__ import annotations

import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG          = "meas.rgain"
PR_WINDOW_S   = (-0.100, -0.060)   # PR segment, from the R peak
SEARCH_S      = 0.015
MIN_BEATS     = 3
REFRACTORY_S  = 0.25


def r_peaks(t: np.ndarray, vin: np.ndarray) -> list[int]:
    """Indices of the R waves: local maxima over half the largest rise from the median."""
    base = float(np.median(vin))
    rise = vin - base
    top = float(rise.max())
    if top <= 0:
        raise MeasError("input has no positive excursion from its median: no R wave")
    above = rise > 0.5 * top
    peaks: list[int] = []
    k = 0
    n = len(t)
    while k < n:
        if not above[k]:
            k += 1
            continue
        j = k
        while j < n and above[j]:
            j += 1
        peak = k + int(np.argmax(rise[k:j]))
        if not peaks or t[peak] - t[peaks[-1]] > REFRACTORY_S:
            peaks.append(peak)
        k = j
    return peaks


def measure(t: np.ndarray, out: np.ndarray, vin: np.ndarray,
            t0: float = 0.0) -> list[tuple[str, float]]:
    """r_gain_db (median over the beats), r_beats and r_gain_spread_db from time, OUT and input.

    A beat's height is its R peak less the median of its PR segment, in the input; in OUT, the
    sample farthest from OUT's own PR-segment median within SEARCH_S of the input's peak, signed.
    """
    keep = t >= t0
    t, out, vin = t[keep], out[keep], vin[keep]
    if len(t) < 100:
        raise MeasError(f"only {len(t)} samples after t0 = {t0:g} s")
    gains = []
    for k in r_peaks(t, vin):
        t_r = t[k]
        pr = (t >= t_r + PR_WINDOW_S[0]) & (t <= t_r + PR_WINDOW_S[1])
        near = (t >= t_r - SEARCH_S) & (t <= t_r + SEARCH_S)
        if t_r + PR_WINDOW_S[0] < t[0] or t_r + SEARCH_S > t[-1] or pr.sum() < 3:
            continue
        h_in = vin[k] - float(np.median(vin[pr]))
        dev = out[near] - float(np.median(out[pr]))
        h_out = float(dev[int(np.argmax(np.abs(dev)))])
        if h_in <= 0:
            continue
        gains.append(h_out / h_in)
    if len(gains) < MIN_BEATS:
        raise MeasError(f"{len(gains)} whole beat(s) found after t0 = {t0:g} s, "
                        f"need at least {MIN_BEATS}")
    g = np.asarray(gains)
    if np.any(g <= 0):
        bad = int(np.sum(g <= 0))
        raise MeasError(f"OUT's R wave points against the input's in {bad} of {len(g)} beats "
                        "(inverted output or swapped columns)")
    db = 20.0 * np.log10(g)
    return [("r_gain_db", float(np.median(db))), ("r_beats", float(len(g))),
            ("r_gain_spread_db", float(db.max() - db.min()))]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, (out, vin) = read_wrdata(os.path.join(folder, args.file), nvec=2)
    return measure(t, out, vin, args.t0)


def main(argv=None) -> int:
    p = base_parser(PROG, "R-wave gain of an ECG record.")
    p.add_argument("--file", default="ecg_record.dat",
                   help="wrdata file: time, OUT, input (default ecg_record.dat)")
    p.add_argument("--t0", type=finite_float, default=0.0,
                   help="ignore the record before this time (s)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
