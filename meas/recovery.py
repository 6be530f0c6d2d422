# ==============================================================================================
# meas/recovery.py: overload recovery, parked baseline and recovery events
# ==============================================================================================
# Reads one wrdata file of v(out), v(vmid), v(ovl) and v(vdd18). OVL is read against half of
# VDD18 at each time point.

from __future__ import annotations

import os
import sys

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run
from meas.settle import last_exit

PROG = "meas.recovery"

# ---- defaults --------------------------------------------------------------------------------
SETTLE_BAND_V = 2.5e-3     # recovery: band around OUT's settled value
WORK_BAND_V   = 60e-3      # recovery: a settled OUT must be this close to VMID to count
BASE_BAND_V   = 20e-3      # baseline: band around VMID


def ovl_rises(t: np.ndarray, ovl: np.ndarray, vdd18: np.ndarray, t_start: float) -> list[float]:
    """Times at which OVL crosses half of VDD18 upwards after t_start."""
    keep = t >= t_start
    if not keep.any():
        raise MeasError(f"no sample at or after {t_start:.6g} s")
    v18 = vdd18[keep]
    if np.min(v18) <= 0.5 * np.max(v18):
        raise MeasError("VDD18 is not up over the window (OVL has no logic level)")
    high = ovl[keep] > 0.5 * v18
    tk = t[keep]
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    return [float(tk[k]) for k in rises]


def first_pulse_ms(t: np.ndarray, ovl: np.ndarray, vdd18: np.ndarray, t_rise: float) -> float:
    """Length of the OVL pulse that rises at t_rise, ms."""
    after = (t > t_rise) & (ovl <= 0.5 * vdd18)
    if not after.any():
        raise MeasError(f"OVL rises at {t_rise:.6g} s and never falls within the run")
    return (float(t[np.flatnonzero(after)[0]]) - t_rise) * 1e3


def measure_recover(t, vout, vmid, ovl, vdd18, t_step: float, band_v: float = SETTLE_BAND_V,
                    work_v: float = WORK_BAND_V) -> list[tuple[str, float]]:
    """Time from the step until OUT stays within band_v of its settled value (end of run).

    A run whose OUT ends farther than work_v from VMID has not recovered; the figure is then
    the run's length after the step, a lower bound that the row judges as it stands.
    """
    if not t[0] < t_step < t[-1]:
        raise MeasError(f"step at {t_step:.6g} s lies outside the run {t[0]:.6g}-{t[-1]:.6g} s")
    rises = ovl_rises(t, ovl, vdd18, t_step)
    figures = [("recovery_events", float(len(rises)))]
    if rises:
        figures.append(("ovl_ms", first_pulse_ms(t, ovl, vdd18, rises[0])))
    settled = float(vout[-1] - vmid[-1])
    figures.append(("out_settled_mv", settled * 1e3))
    if abs(settled) > work_v:
        print(f"{PROG}: OUT ends {settled * 1e3:.1f} mV from VMID: not recovered within the "
              f"run; t_recover_ms is the run's length after the step, a lower bound",
              file=sys.stderr)
        t_rec = float(t[-1]) - t_step
    else:
        t_rec = last_exit(t, vout, float(vout[-1]), band_v, t_step, float(t[-1])) - t_step
    figures.append(("t_recover_ms", t_rec * 1e3))
    return figures


def measure_baseline(t, vout, vmid, ovl, vdd18, t_step: float,
                     band_v: float = BASE_BAND_V) -> list[tuple[str, float]]:
    """Time from the step until OUT stays within band_v of VMID to the end of the run.

    OUT outside the band at the end gives the run's length after the step (a lower bound).
    """
    if not t[0] < t_step < t[-1]:
        raise MeasError(f"step at {t_step:.6g} s lies outside the run {t[0]:.6g}-{t[-1]:.6g} s")
    rises = ovl_rises(t, ovl, vdd18, t_step)
    dev = vout - vmid
    if abs(dev[-1]) > band_v:
        print(f"{PROG}: OUT ends {dev[-1] * 1e3:.1f} mV from VMID, outside +/-{band_v * 1e3:g} mV;"
              f" t_baseline_s is the run's length after the step, a lower bound", file=sys.stderr)
        t_back = float(t[-1]) - t_step
    else:
        t_back = last_exit(t, dev, 0.0, band_v, t_step, float(t[-1])) - t_step
    return [("recovery_events", float(len(rises))), ("t_baseline_s", t_back)]


def measure_events(t, vout, vmid, ovl, vdd18, t_start: float) -> list[tuple[str, float]]:
    if not t[0] <= t_start < t[-1]:
        raise MeasError(f"window start {t_start:.6g} s lies outside the run")
    dev = (vout - vmid)[t >= t_start]
    return [("recovery_events", float(len(ovl_rises(t, ovl, vdd18, t_start)))),
            ("out_peak_mv", float(np.max(np.abs(dev))) * 1e3)]


def compute(args, folder: str) -> list[tuple[str, float]]:
    t, (vout, vmid, ovl, vdd18) = read_wrdata(os.path.join(folder, args.file), nvec=4)
    if args.mode == "recover":
        return measure_recover(t, vout, vmid, ovl, vdd18, args.t_step)
    if args.mode == "baseline":
        return measure_baseline(t, vout, vmid, ovl, vdd18, args.t_step)
    return measure_events(t, vout, vmid, ovl, vdd18, args.t_step)


def main(argv=None) -> int:
    p = base_parser(PROG, "Recovery time, parked-baseline return and recovery events.")
    p.add_argument("--file", required=True,
                   help="wrdata file: v(out), v(vmid), v(ovl), v(vdd18)")
    p.add_argument("--mode", required=True, choices=["recover", "baseline", "events"],
                   help="recover: 2.5 mV of the settled value; baseline: 20 mV of VMID; "
                        "events: OVL rises only")
    p.add_argument("--t-step", type=finite_float, required=True,
                   help="time of the input step, or the start of the event window, s")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
