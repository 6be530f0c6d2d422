# ==============================================================================================
# model/run_ac.py: model against transistors, upper -3 dB frequency
# ==============================================================================================

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import f3db  # noqa: E402
from meas.common import MeasError, read_wrdata  # noqa: E402
from model import fit  # noqa: E402

PROG = "model.run_ac"


def gain_figures(path: Path) -> dict:
    try:
        freq, (gain,) = read_wrdata(str(path), nvec=1)
        return dict(f3db.measure(freq, gain))
    except MeasError as exc:
        raise fit.FitError(f"{path.name}: {exc}") from None


def main(argv=None) -> int:
    try:
        folder = fit.signoff_dir()
        include = folder / "channel_fit.inc"

        # ---- fit ----
        corner, params, side = fit.fit_into(include, folder / "fit")

        # ---- transistor channel and model, same drive ----
        fields = {"VCM": corner["vdd"] / 2, "VDD": corner["vdd"]}
        fit.run_deck(folder, "channel_ac", fields, corner, ["channel_gain.dat"])
        fit.run_deck(folder, "model_ac", fields, corner, ["model_gain.dat"], cells=False,
                     pre=f".include {include}")
        transistor = gain_figures(folder / "channel_gain.dat")
        model = gain_figures(folder / "model_gain.dat")
    except fit.FitError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1

    # a magnitude: the row is a lone max
    err = 100.0 * abs(model["f3db_hz"] - transistor["f3db_hz"]) / transistor["f3db_hz"]
    for name, value in list(params.items()) + list(side.items()):
        print(f"{name} = {value:.6g}")
    for name in ("gain_10hz_db", "f3db_hz"):
        print(f"transistor_{name} = {transistor[name]:.6g}")
        print(f"model_{name} = {model[name]:.6g}")
    print(f"f3db_err_pct = {err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
