# ==============================================================================================
# meas/lowcorner.py: lower -3 dB corner of the channel's gain
# ==============================================================================================

from __future__ import annotations

import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, read_wrdata, run
from meas.f3db import DROP_DB, F_HI, F_LO, check_sweep

PROG           = "meas.lowcorner"


def measure(freq: np.ndarray, gain: np.ndarray) -> list[tuple[str, float]]:
    check_sweep(freq, gain)
    if freq[0] >= F_LO:
        raise MeasError(f"sweep starts at {freq[0]:.6g} Hz, not below {F_LO:g} Hz")

    # ---- reference: largest gain over 10-100 Hz
    lf = np.log10(freq)
    db = 20.0 * np.log10(gain)
    g_lo = float(np.interp(np.log10(F_LO), lf, db))
    g_hi = float(np.interp(np.log10(F_HI), lf, db))
    inside = (freq > F_LO) & (freq < F_HI)
    ref = max(g_lo, g_hi, float(db[inside].max()) if inside.any() else -np.inf)
    target = ref - DROP_DB
    if g_lo < target:
        raise MeasError(f"gain at {F_LO:g} Hz ({g_lo:.3f} dB) is already more than "
                        f"{DROP_DB:g} dB below the 10-100 Hz maximum ({ref:.3f} dB)")

    # ---- walk down from 10 Hz
    below = freq < F_LO
    x_prev, y_prev = np.log10(F_LO), g_lo
    for x, y in zip(lf[below][::-1], db[below][::-1]):
        if y < target:
            f_low = 10.0 ** (x_prev + (target - y_prev) * (x - x_prev) / (y - y_prev))
            return [("f_low_hz", float(f_low)), ("gain_low_end_rel_db", float(db[0] - ref))]
        x_prev, y_prev = x, y

    # The corner lies below the sweep: its lowest frequency is a bound, not a corner.
    return [("f_low_below_hz", float(freq[0])), ("gain_low_end_rel_db", float(db[0] - ref))]


def compute(args, folder: str) -> list[tuple[str, float]]:
    freq, (gain,) = read_wrdata(os.path.join(folder, args.file), nvec=1)
    return measure(freq, gain)


def main(argv=None) -> int:
    p = base_parser(PROG, "Lower -3 dB frequency from an AC sweep that reaches below 10 Hz.")
    p.add_argument("--file", default="lowcorner.dat",
                   help="wrdata file: frequency, linear gain magnitude (default lowcorner.dat)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
