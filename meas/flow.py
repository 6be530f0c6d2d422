# ==============================================================================================
# meas/flow.py: lower -3 dB corner as a sign-off figure
# ==============================================================================================
# meas.lowcorner prints f_low_below_hz when the corner lies under the sweep. A row needs one
# figure at every corner, so this script prints f_low_hz in both cases, with f_low_bound = 1
# when that figure is the sweep's lowest frequency: an upper bound on the corner, not the corner.

from __future__ import annotations

import os
import sys

from meas import lowcorner
from meas.common import MeasError, base_parser, read_wrdata, run

PROG = "meas.flow"


def compute(args, folder: str) -> list[tuple[str, float]]:
    freq, (gain,) = read_wrdata(os.path.join(folder, args.file), nvec=1)
    figs = dict(lowcorner.measure(freq, gain))
    if "f_low_hz" in figs:
        return [("f_low_hz", figs["f_low_hz"]), ("f_low_bound", 0.0),
                ("gain_low_end_rel_db", figs["gain_low_end_rel_db"])]
    if "f_low_below_hz" in figs:
        return [("f_low_hz", figs["f_low_below_hz"]), ("f_low_bound", 1.0),
                ("gain_low_end_rel_db", figs["gain_low_end_rel_db"])]
    raise MeasError("meas.lowcorner gave neither a corner nor a bound")


def main(argv=None) -> int:
    p = base_parser(PROG, "Lower -3 dB frequency, or the sweep's lowest frequency as its bound.")
    p.add_argument("--file", default="lowcorner.dat",
                   help="wrdata file: frequency, linear gain magnitude (default lowcorner.dat)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
