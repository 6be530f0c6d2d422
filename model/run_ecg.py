# ==============================================================================================
# model/run_ecg.py: fitted model through the 10 s synthetic ECG record
# ==============================================================================================
# Leaves ecg.pwl (the input) and ecg_record.dat (time, OUT, lead difference) in $SIGNOFF_DIR for
# the datasheet's plot.

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import ecg_source, rgain  # noqa: E402
from meas.common import MeasError, read_wrdata  # noqa: E402
from model import fit  # noqa: E402

PROG = "model.run_ecg"

# ---- record timing and drive ----------------------------------------------------------------
CLOCK_HZ       = 32768.0
RESET_PERIODS  = 34           # two synchroniser flops and 32 counted cycles
T_PD           = 1e-3         # PD falls
EDGE           = 5e-9
T_REC          = 0.02         # record starts
RECORD_S       = 10.0
RATE           = 2000.0       # record points a second
STEP           = 0.25e-3      # largest transient step
OFFSET         = 0.3          # electrode offset on LEADP
CM_PEAK        = 0.01         # 50 Hz common mode on both leads


def main(argv=None) -> int:
    try:
        folder = fit.signoff_dir()
        include = folder / "channel_fit.inc"

        # ---- fit ----
        corner, params, side = fit.fit_into(include, folder / "fit")

        # ---- record ----
        ecg_source.write_pwl(str(folder / "ecg.pwl"), T_REC, RECORD_S, RATE)
        t_rst = T_PD + RESET_PERIODS / CLOCK_HZ
        fields = {"VDD": corner["vdd"], "VDD18": corner["vdd18"], "VCM": corner["vdd"] / 2,
                  "T_PD": T_PD, "T_PD_END": T_PD + EDGE, "T_RST": t_rst, "T_RST_END": t_rst + EDGE,
                  "T_REC": T_REC, "CM_PEAK": CM_PEAK, "OFFSET": OFFSET,
                  "STEP": STEP, "T_END": T_REC + RECORD_S}
        fit.run_deck(folder, "ecg", fields, corner, ["ecg_record.dat"], cells=False,
                     pre=f".include {include}")
        t, (out, vin) = read_wrdata(str(folder / "ecg_record.dat"), nvec=2)
        figures = rgain.measure(t, out, vin, t0=T_REC)
    except (fit.FitError, MeasError) as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1

    for name, value in list(params.items()) + list(side.items()) + figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
