# ==============================================================================================
# meas/cmrr.py: common-mode rejection from one transient
# ==============================================================================================

from __future__ import annotations

import math
import os
import sys

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run
from meas.sinefit import fit_window, input_amplitude

PROG = "meas.cmrr"


def measure(t, vout, vdm, vcm, freq: float, dm: tuple[float, float],
            cm: tuple[float, float]) -> list[tuple[str, float]]:
    if dm[1] > cm[0] and cm[1] > dm[0]:
        raise MeasError(f"windows overlap: --dm {dm[0]:g} {dm[1]:g}, --cm {cm[0]:g} {cm[1]:g}")
    a_dm = input_amplitude(t, vdm, freq, *dm)
    a_cm = input_amplitude(t, vcm, freq, *cm)
    out_dm, _, _ = fit_window(t, vout, freq, *dm)
    out_cm, _, _ = fit_window(t, vout, freq, *cm)
    if not (out_dm > 0 and out_cm > 0):
        raise MeasError("a fitted output amplitude is zero")
    adm = 20 * math.log10(out_dm / a_dm)
    acm = 20 * math.log10(out_cm / a_cm)
    return [("adm_db", adm), ("acm_db", acm), ("cmrr_50hz_db", adm - acm)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, (vout, vdm, vcm) = read_wrdata(os.path.join(folder, args.file), nvec=3)
    return measure(t, vout, vdm, vcm, args.freq, tuple(args.dm), tuple(args.cm))


def main(argv=None) -> int:
    p = base_parser(PROG, "CMRR from a differential, then a common-mode sine in one transient.")
    p.add_argument("--file", default="cmrr.dat",
                   help="wrdata file: time, v(out), differential input, common-mode input")
    p.add_argument("--freq", type=finite_float, required=True, help="sine frequency, Hz")
    p.add_argument("--dm", type=finite_float, nargs=2, required=True, metavar=("T0", "T1"),
                   help="window of the differential drive, s (whole periods)")
    p.add_argument("--cm", type=finite_float, nargs=2, required=True, metavar=("T0", "T1"),
                   help="window of the common-mode drive, s (whole periods)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
