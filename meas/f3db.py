# ==============================================================================================
# meas/f3db.py: gain at 10 and 100 Hz, upper -3 dB frequency
# ==============================================================================================

from __future__ import annotations

import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, covers, read_wrdata, run

PROG = "meas.f3db"
F_LO, F_HI = 10.0, 100.0
DROP_DB = 3.0


def check_sweep(freq: np.ndarray, gain: np.ndarray) -> None:
    """An AC sweep of linear gain magnitude that spans the 10-100 Hz reference band."""
    if np.any(freq <= 0):
        raise MeasError("frequency column has a non-positive value; expected an AC sweep")
    if np.any(gain <= 0):
        k = int(np.argmax(gain <= 0))
        raise MeasError(f"gain is not positive at {freq[k]:.6g} Hz; "
                        "write the linear magnitude mag(...), not dB or a real part")
    if not covers(freq, F_LO, F_HI):
        raise MeasError(f"sweep {freq[0]:.6g}-{freq[-1]:.6g} Hz does not span "
                        f"{F_LO:g}-{F_HI:g} Hz")


def measure(freq: np.ndarray, gain: np.ndarray) -> list[tuple[str, float]]:
    """Figures from a frequency axis (Hz) and a linear gain magnitude."""
    check_sweep(freq, gain)
    lf = np.log10(freq)
    db = 20.0 * np.log10(gain)
    g_lo = float(np.interp(np.log10(F_LO), lf, db))
    g_hi = float(np.interp(np.log10(F_HI), lf, db))
    inside = (freq > F_LO) & (freq < F_HI)
    ref = max(g_lo, g_hi, float(db[inside].max()) if inside.any() else -np.inf)
    target = ref - DROP_DB
    if g_hi < target:
        raise MeasError(f"gain at {F_HI:g} Hz ({g_hi:.3f} dB) is already more than "
                        f"{DROP_DB:g} dB below the 10-100 Hz maximum ({ref:.3f} dB)")
    # Walk upward from the interpolated 100 Hz point.
    x_prev, y_prev = np.log10(F_HI), g_hi
    f3 = None
    for x, y in zip(lf[freq > F_HI], db[freq > F_HI]):
        if y < target:
            f3 = 10.0 ** (x_prev + (target - y_prev) * (x - x_prev) / (y - y_prev))
            break
        x_prev, y_prev = x, y
    if f3 is None:
        raise MeasError(f"gain never falls below {target:.3f} dB (reference {ref:.3f} dB "
                        f"- {DROP_DB:g} dB) up to {freq[-1]:.6g} Hz")
    return [("gain_10hz_db", g_lo), ("gain_100hz_db", g_hi), ("f3db_hz", float(f3))]


def compute(args, folder: str) -> list[tuple[str, float]]:
    freq, (gain,) = read_wrdata(os.path.join(folder, args.file), nvec=1)
    return measure(freq, gain)


def main(argv=None) -> int:
    p = base_parser(PROG, "Gain at 10/100 Hz and upper -3 dB frequency from an AC sweep.")
    p.add_argument("--file", default="ac_gain.dat",
                   help="wrdata file: frequency, linear gain magnitude (default ac_gain.dat)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
