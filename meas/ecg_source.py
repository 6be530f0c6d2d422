# ==============================================================================================
# meas/ecg_source.py: synthetic ECG record as a PWL file
# ==============================================================================================
# Two columns, time (s) and lead voltage (V), for ngspice's filesource. The first R wave falls
# half a beat after the start, so every beat of the record is whole.

from __future__ import annotations

import argparse
import sys

import numpy as np

HEART_RATE_BPM = 72.0
BEAT_S = 60.0 / HEART_RATE_BPM

# ---- waves: (name, centre from the R wave s, amplitude mV, width s) -------------------------
WAVES = (
    ("P", -0.200,  0.15, 0.025),
    ("Q", -0.025, -0.12, 0.010),
    ("R",  0.000,  1.00, 0.010),
    ("S",  0.025, -0.25, 0.010),
    ("T",  0.250,  0.30, 0.040),
)


def r_times(start: float, duration: float) -> np.ndarray:
    """R-wave times of the record."""
    n = int(np.floor(duration / BEAT_S))
    return start + BEAT_S * (0.5 + np.arange(n))


def ecg_volts(t: np.ndarray, start: float, duration: float) -> np.ndarray:
    """Lead voltage (V) at times t: zero outside the record."""
    v_mv = np.zeros_like(t, dtype=float)
    for t_r in r_times(start, duration):
        for _, centre, amp, width in WAVES:
            v_mv += amp * np.exp(-0.5 * ((t - t_r - centre) / width) ** 2)
    inside = (t >= start) & (t <= start + duration)
    return np.where(inside, v_mv, 0.0) * 1e-3


def write_pwl(path: str, start: float, duration: float, rate: float) -> int:
    """Writes the record from t = 0 to its end; returns the number of points."""
    t = np.arange(0.0, start + duration + 0.5 / rate, 1.0 / rate)
    v = ecg_volts(t, start, duration)
    with open(path, "w") as fh:
        for ti, vi in zip(t, v):
            fh.write(f"{ti:.7e} {vi:.9e}\n")
    return len(t)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="meas.ecg_source",
                                description="Synthetic ECG (sum of Gaussians, 72 beats a minute) as a PWL file.")
    p.add_argument("--out", required=True, help="PWL file to write")
    p.add_argument("--start", type=float, default=0.02, help="record start (s)")
    p.add_argument("--duration", type=float, default=10.0, help="record length (s)")
    p.add_argument("--rate", type=float, default=2000.0, help="points a second")
    args = p.parse_args(argv)
    if args.start < 0 or args.duration < BEAT_S or args.rate < 500:
        print("meas.ecg_source: error: need start >= 0, one beat or more, 500 points/s or more",
              file=sys.stderr)
        return 1
    write_pwl(args.out, args.start, args.duration, args.rate)
    return 0


if __name__ == "__main__":
    sys.exit(main())
