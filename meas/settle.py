# ==============================================================================================
# meas/settle.py: wake-up of OUT and start-up of the branch currents
# ==============================================================================================

from __future__ import annotations

import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG = "meas.settle"
BAND_V = 2.5e-3
I_TOL = 0.10
I_FLOOR = 1e-12
T_REF = 10e-3


def last_exit(t: np.ndarray, y: np.ndarray, centre: float, half_width: float,
              t_start: float, t_stop: float) -> float:
    """Time after which ``y`` stays within ``centre +- half_width`` up to t_stop.

    The series is cut to [t_start, t_stop] with interpolated end points.  If the
    series is inside the band throughout, ``t_start`` is returned.  The band
    edge crossing after the last sample outside the band is interpolated
    linearly.  Requires the sample at ``t_stop`` to be inside the band.
    """
    keep = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[keep], [t_stop]))
    yy = np.concatenate(([np.interp(t_start, t, y)], y[keep], [np.interp(t_stop, t, y)]))
    dev = yy - centre
    outside = np.abs(dev) > half_width
    if outside[-1]:
        raise MeasError("signal is outside its band at the end of the window")
    if not outside.any():
        return float(t_start)
    k = int(np.flatnonzero(outside)[-1])
    edge = half_width if dev[k] > 0 else -half_width
    frac = (dev[k] - edge) / (dev[k] - dev[k + 1])
    return float(tt[k] + frac * (tt[k + 1] - tt[k]))


def measure(t: np.ndarray, vout: np.ndarray, currents: list[np.ndarray], t_pd: float,
            t_ref: float = T_REF, band_v: float = BAND_V, i_tol: float = I_TOL,
            i_floor: float = I_FLOOR) -> list[tuple[str, float]]:
    if not currents:
        raise MeasError("no branch current columns after v(out)")
    if t_ref <= 0:
        raise MeasError(f"--t-ref must be positive, got {t_ref:g}")
    if band_v <= 0 or i_tol <= 0 or i_floor < 0:
        raise MeasError("--band-mv and --i-tol must be positive, --i-floor not negative")
    if t_pd < t[0]:
        raise MeasError(f"file starts at {t[0]:.6g} s, after PD falls at {t_pd:.6g} s")
    t_end = t_pd + t_ref
    if t[-1] < t_end:
        raise MeasError(f"file ends at {t[-1]:.6g} s, before t_pd + t_ref = {t_end:.6g} s")
    v_ref = float(np.interp(t_end, t, vout))
    t_wake = last_exit(t, vout, v_ref, band_v, t_pd, t_end) - t_pd

    t_start = -1.0
    for n, cur in enumerate(currents, 1):
        i_fin = float(cur[-1])
        if abs(i_fin) <= i_floor:
            raise MeasError(f"branch current {n} (vector {n + 1}) ends at {i_fin:.3g} A, "
                            f"zero within {i_floor:g} A: its {i_tol:.0%} band is undefined")
        t_n = last_exit(t, cur, i_fin, i_tol * abs(i_fin), t_pd, float(t[-1])) - t_pd
        t_start = max(t_start, t_n)
    return [("t_wake_ms", t_wake * 1e3), ("t_start_ms", t_start * 1e3)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, vecs = read_wrdata(os.path.join(folder, args.file), nvec=None)
    if len(vecs) < 2:
        raise MeasError(f"{args.file}: holds {len(vecs)} vector(s); "
                        "need v(out) and at least one branch current")
    return measure(t, vecs[0], vecs[1:], args.t_pd, args.t_ref,
                   args.band_mv * 1e-3, args.i_tol, args.i_floor)


def main(argv=None) -> int:
    p = base_parser(PROG, "Wake-up time of OUT and start-up time of the branch currents.")
    p.add_argument("--file", default="wake.dat",
                   help="wrdata file: time, v(out), time, i(...), ... (default wake.dat)")
    p.add_argument("--t-pd", type=finite_float, required=True, help="time PD falls, s")
    p.add_argument("--t-ref", type=finite_float, default=T_REF,
                   help="OUT reference taken this long after PD falls, s (default 10e-3)")
    p.add_argument("--band-mv", type=finite_float, default=BAND_V * 1e3,
                   help="OUT settling band, +-mV (default 2.5)")
    p.add_argument("--i-tol", type=finite_float, default=I_TOL,
                   help="branch current band, fraction of final value (default 0.10)")
    p.add_argument("--i-floor", type=finite_float, default=I_FLOOR,
                   help="a final current at or below this magnitude counts as zero, A "
                        "(default 1e-12)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
