# ==============================================================================================
# meas/noise.py: input-referred noise over 0.5-250 Hz
# ==============================================================================================
# The deck must not set sqrnoise, which writes V^2/Hz in place of V/sqrt(Hz).

from __future__ import annotations

import argparse
import math
import os
import re
import sys

import numpy as np

from meas.common import MeasError, base_parser, covers, read_wrdata, run

PROG = "meas.noise"
F_LO, F_HI = 0.5, 250.0


def figure_name(text: str) -> str:
    """argparse type: a plain identifier, as signoff reads figure names."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a plain identifier")
    return text


def _expm1_over(u: float, length: float) -> float:
    """(exp(u*length) - 1)/u, continuous at u = 0 where it equals length."""
    if u == 0.0:
        return length
    return math.expm1(u * length) / u


def integrate_powerlaw(freq: np.ndarray, psd: np.ndarray, f_lo: float, f_hi: float) -> float:
    """Integral of a PSD over [f_lo, f_hi], power-law between the given points."""
    if not f_lo < f_hi:
        raise MeasError(f"empty band {f_lo:g}-{f_hi:g} Hz")
    if np.any(freq <= 0):
        raise MeasError("frequency column has a non-positive value; expected a noise sweep")
    if np.any(psd <= 0):
        k = int(np.argmax(psd <= 0))
        raise MeasError(f"noise density is not positive at {freq[k]:.6g} Hz")
    if not covers(freq, f_lo, f_hi):
        raise MeasError(f"sweep {freq[0]:.6g}-{freq[-1]:.6g} Hz does not cover "
                        f"{f_lo:g}-{f_hi:g} Hz")
    # An edge within the print rounding of the last point is moved onto it.
    lo = max(f_lo, freq[0])
    hi = min(f_hi, freq[-1])
    total = 0.0
    for k in range(len(freq) - 1):
        f1, f2 = float(freq[k]), float(freq[k + 1])
        a, b = max(f1, lo), min(f2, hi)
        if b <= a:
            continue
        s1, s2 = float(psd[k]), float(psd[k + 1])
        alpha = math.log(s2 / s1) / math.log(f2 / f1)
        u = alpha + 1.0
        la, lb = math.log(a / f1), math.log(b / f1)
        # integral of s1 (f/f1)^alpha df from a to b = s1 f1 [e^{u l}]_la^lb / u
        total += s1 * f1 * math.exp(u * la) * _expm1_over(u, lb - la)
    return total


def measure(freq: np.ndarray, density: np.ndarray, f_lo: float = F_LO, f_hi: float = F_HI,
            name: str = "irn_uvrms") -> list[tuple[str, float]]:
    power = integrate_powerlaw(freq, density ** 2, f_lo, f_hi)
    return [(name, math.sqrt(power) * 1e6)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    freq, (dens,) = read_wrdata(os.path.join(folder, args.file), nvec=1)
    return measure(freq, dens, name=args.name)


def main(argv=None) -> int:
    p = base_parser(PROG, "Input-referred noise, 0.5-250 Hz, from a noise analysis.")
    p.add_argument("--file", default="noise.dat",
                   help="wrdata file: frequency, inoise_spectrum in V/sqrt(Hz) (default noise.dat)")
    p.add_argument("--name", default="irn_uvrms", type=figure_name,
                   help="figure name (default irn_uvrms)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
