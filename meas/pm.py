# ==============================================================================================
# meas/pm.py: phase margin from a Tian loop-gain probe
# ==============================================================================================
# Method: M. Tian et al., "Striving for Small-Signal Stability", IEEE Circuits and Devices
# Magazine, vol. 17 no. 1, 2001, combined as in F. Wiedmann, "Loop Gain Simulation".
# Every other AC source must be at acmag 0 during both runs: a live one corrupts T unseen.

from __future__ import annotations

import os
import re
import sys

import numpy as np

from meas.common import MeasError, base_parser, read_wrdata, run

PROG = "meas.pm"


def tian_loop_gain(v_v: np.ndarray, i_v: np.ndarray, v_i: np.ndarray,
                   i_i: np.ndarray) -> np.ndarray:
    """Loop gain T from the voltage-run (v_v, i_v) and current-run (v_i, i_i) data."""
    d = 2.0 * (i_v * v_i - v_v * i_i) + v_v + i_i
    den = 1.0 - d
    if np.any(den == 0):
        raise MeasError("probe data give an infinite loop gain (1 - D = 0)")
    return d / den


def measure(freq: np.ndarray, t: np.ndarray, name: str = "pm_deg") -> list[tuple[str, float]]:
    if np.any(freq <= 0):
        raise MeasError("frequency column has a non-positive value; expected an AC sweep")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasError("loop gain is zero at some frequency")
    db = 20 * np.log10(mag)
    if db[0] <= 0:
        raise MeasError(f"|T| starts at or below 1 ({db[0]:.2f} dB at {freq[0]:.6g} Hz): "
                        "no unity crossing to measure")
    below = np.flatnonzero(db <= 0)
    if below.size == 0:
        raise MeasError(f"|T| never falls to 1 up to {freq[-1]:.6g} Hz "
                        f"(last {db[-1]:.2f} dB)")
    k = int(below[0])
    lf = np.log10(freq)
    frac = db[k - 1] / (db[k - 1] - db[k])
    lf_u = lf[k - 1] + frac * (lf[k] - lf[k - 1])
    phase = np.degrees(np.unwrap(np.angle(t)))
    ph_u = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    return [(name, 180.0 + float(ph_u)), (f"{name}_ugf_hz", float(10 ** lf_u))]


def compute(args, folder: str) -> list[tuple[str, float]]:
    fv, (v_v, i_v) = read_wrdata(os.path.join(folder, args.vfile), nvec=2, complex_values=True)
    fi, (v_i, i_i) = read_wrdata(os.path.join(folder, args.ifile), nvec=2, complex_values=True)
    if fv.shape != fi.shape or not np.allclose(fv, fi, rtol=1e-9, atol=0):
        raise MeasError(f"{args.vfile} and {args.ifile} hold different frequency sweeps")
    return measure(fv, tian_loop_gain(v_v, i_v, v_i, i_i), args.name)


def main(argv=None) -> int:
    p = base_parser(PROG, "Phase margin and unity-gain frequency from a Tian probe.")
    p.add_argument("--vfile", default="loop_vinj.dat",
                   help="voltage-injection run: f, v(x), f, i(Vi) (default loop_vinj.dat)")
    p.add_argument("--ifile", default="loop_iinj.dat",
                   help="current-injection run: f, v(x), f, i(Vi) (default loop_iinj.dat)")
    p.add_argument("--name", default="pm_deg",
                   help="figure name for the margin; the frequency is NAME_ugf_hz")
    args_name = p.parse_known_args(None if argv is None else list(argv))[0].name
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args_name):
        p.error(f"--name {args_name!r} is not a plain identifier")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
