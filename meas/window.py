# ==============================================================================================
# meas/window.py: window detector edges, current and flag levels
# ==============================================================================================

from __future__ import annotations

import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, read_wrdata, run

PROG = "meas.window"


def window(text: str) -> tuple[float, float]:
    """Parse 'T0:T1' (seconds) into an increasing pair."""
    try:
        t0, t1 = (float(part) for part in text.split(":"))
    except ValueError:
        raise MeasError(f"window {text!r} is not T0:T1 in seconds") from None
    if not t1 > t0:
        raise MeasError(f"window {text!r} does not increase")
    return t0, t1


def inside(t: np.ndarray, span: tuple[float, float]) -> np.ndarray:
    keep = (t >= span[0]) & (t <= span[1])
    if keep.sum() < 2:
        raise MeasError(f"fewer than two samples in {span[0]:g}:{span[1]:g} s")
    return keep


def edges(t: np.ndarray, dv: np.ndarray, flag: np.ndarray, rail: np.ndarray,
          sweep: tuple[float, float], turn: float) -> list[float]:
    """OUT - VMID at each crossing of half the rail by a window flag.

    Within ``sweep`` OUT rises up to ``turn`` and falls after it. Each half must show the flag
    falling below VMID and rising above it (rising sweep), then falling above and rising below
    (falling sweep): exactly four crossings, in that order of sign. Returns the four values.
    """
    keep = inside(t, sweep)
    tt, vv, ff = t[keep], dv[keep], flag[keep] - 0.5 * rail[keep]
    high = ff > 0
    k = np.flatnonzero(high[1:] != high[:-1])
    if len(k) != 4:
        raise MeasError(f"{len(k)} flag crossings in the sweep, expected 4 "
                        "(a missing edge, or chatter)")
    frac = ff[k] / (ff[k] - ff[k + 1])
    at = tt[k] + frac * (tt[k + 1] - tt[k])
    value = vv[k] + frac * (vv[k + 1] - vv[k])
    rising = high[k + 1]
    want = [(False, -1), (True, 1), (False, 1), (True, -1)]
    for n, (r, s, when, want_r_s) in enumerate(zip(rising, np.sign(value), at, want)):
        half = "rising" if when < turn else "falling"
        if (bool(r), int(s)) != want_r_s or (n < 2) != (when < turn):
            raise MeasError(f"crossing {n + 1} at {when:.6g} s ({half} sweep) is "
                            f"{'a rise' if r else 'a fall'} at OUT - VMID = {value[n] * 1e3:.1f} mV: "
                            "out of the expected order")
    return [float(x) for x in value]


def measure(t, dv, ovh, ovs, iovl, rail, sweep, turn, quiet, outside, pd):
    hard = np.abs(edges(t, dv, ovh, rail, sweep, turn)) * 1e3
    soft = np.abs(edges(t, dv, ovs, rail, sweep, turn)) * 1e3
    i_run = max(abs(float(np.mean(iovl[inside(t, span)]))) for span in [quiet] + outside)
    i_pd = abs(float(np.mean(iovl[inside(t, pd)])))

    high = min(float(np.min(f[inside(t, span)] / rail[inside(t, span)]))
               for f in (ovh, ovs) for span in outside)
    low = max(float(np.max(f[inside(t, span)] / rail[inside(t, span)]))
              for f in (ovh, ovs) for span in (quiet, pd))
    return [("hard_inner_mv", float(hard.min())), ("hard_outer_mv", float(hard.max())),
            ("soft_inner_mv", float(soft.min())), ("soft_outer_mv", float(soft.max())),
            ("i_ovl_na", i_run * 1e9), ("i_ovl_pd_na", i_pd * 1e9),
            ("flag_high_pct", 100 * high), ("flag_low_pct", 100 * low)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, vecs = read_wrdata(os.path.join(folder, args.file), nvec=5)
    dv, ovh, ovs, iovl, rail = vecs
    if np.min(rail) <= 0:
        raise MeasError(f"{args.file}: the VDD18 column is not positive")
    sweep = window(args.sweep)
    if not sweep[0] < args.turn < sweep[1]:
        raise MeasError(f"--turn {args.turn:g} s lies outside the sweep {args.sweep}")
    return measure(t, dv, ovh, ovs, iovl, rail, sweep, args.turn, window(args.quiet),
                   [window(w) for w in args.outside], window(args.pd))


def main(argv: list[str] | None = None) -> int:
    parser = base_parser(PROG, "Edges of the hard and soft windows, detector current and the "
                               "1.8 V flags' levels, from the ovl bench's sweep.")
    parser.add_argument("--file", default="ovl_sweep.dat",
                        help="wrdata of OUT - VMID, OVH, OVS, the detector's VDD current, VDD18")
    parser.add_argument("--sweep", default="0.04:0.86", help="the slow sweep, T0:T1 in s")
    parser.add_argument("--turn", type=float, default=0.445, help="where the sweep turns down, s")
    parser.add_argument("--quiet", default="0.01:0.02", help="OUT at VMID: flags low, T0:T1")
    parser.add_argument("--outside", nargs="+", default=["0.03:0.04", "0.44:0.45"],
                        help="OUT beyond both windows: flags high, T0:T1 each")
    parser.add_argument("--pd", default="0.91:0.99", help="power-down: flags low, T0:T1")
    return run(PROG, parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
