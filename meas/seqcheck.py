# ==============================================================================================
# meas/seqcheck.py: self-check of the sequencer bench's trace
# ==============================================================================================

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.common import MeasError, base_parser, finite_float, read_wrdata, run

PROG = "meas.seqcheck"
ROOT = Path(__file__).resolve().parents[1]

# ---- timing of the sequencer ------------------------------------------------------------------
PERIOD      = 1 / 32768
COUNT_MIN   = 34
COUNT_MAX   = 35
EDGE_TOL    = 0.5e-6
AT_ONCE     = 1e-6

# ---- OUT --------------------------------------------------------------------------------------
T_CLAMP     = 50e-6
OUT_PD_MV   = 5.0
T_SETTLE    = 5e-3
OUT_TOL_MV  = 5.0
MIN_WINDOW  = 0.5e-3


@dataclass
class Limits:
    period: float = PERIOD
    edge_tol: float = EDGE_TOL
    at_once: float = AT_ONCE
    t_clamp: float = T_CLAMP
    out_pd: float = OUT_PD_MV * 1e-3
    t_settle: float = T_SETTLE
    out_tol: float = OUT_TOL_MV * 1e-3
    min_window: float = MIN_WINDOW


# ---- crossings --------------------------------------------------------------------------------
def crossings(t: np.ndarray, y: np.ndarray, level: float) -> list[tuple[float, int]]:
    """Times where y crosses level, linearly interpolated, with +1 rising and -1 falling."""
    above = y >= level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        y0, y1 = y[i], y[i + 1]
        time = t[i] + (level - y0) * (t[i + 1] - t[i]) / (y1 - y0)
        found.append((float(time), 1 if above[i + 1] else -1))
    return found


def window(t: np.ndarray, start: float, stop: float) -> np.ndarray:
    return (t >= start) & (t <= stop)


# ---- checks -----------------------------------------------------------------------------------
def check(t, pd, rst, out, vdd, vdd18, limits: Limits | None = None) -> list[str]:
    """Every failed check as one line; raises MeasError when the trace cannot be judged."""
    lim = limits or Limits()
    t_end = float(t[-1])
    if vdd18[-1] < 0.5:
        raise MeasError(f"VDD18 ends at {vdd18[-1]:.3g} V: the supplies never came up")
    level = 0.5 * float(vdd18[-1])

    pd_edges = crossings(t, pd, level)
    rst_edges = crossings(t, rst, level)
    if not pd_edges or pd_edges[0][1] != 1:
        raise MeasError("PD does not rise with the supplies")
    for (_, a), (_, b) in zip(pd_edges, pd_edges[1:]):
        if a == b:
            raise MeasError("PD edges do not alternate")

    failures = []
    complete = restarts = settled = rises_after_count = 0
    interrupted = False
    last_complete = False

    for k, (start, direction) in enumerate(pd_edges):
        stop = pd_edges[k + 1][0] if k + 1 < len(pd_edges) else t_end
        open_ended = k + 1 == len(pd_edges)

        # PD high: rst high at once, OUT at ground
        if direction == 1:
            if last_complete:
                rises_after_count += 1
            last_complete = False
            sel = window(t, start + lim.at_once, stop)
            if sel.any() and rst[sel].min() < level:
                failures.append(f"rst not high within {lim.at_once * 1e6:g} us of PD rising at "
                                f"{start * 1e3:.4f} ms, or falls while PD is high")
            sel = window(t, start + lim.t_clamp, stop)
            if sel.any() and np.abs(out[sel]).max() > lim.out_pd:
                failures.append(f"OUT reaches {np.abs(out[sel]).max() * 1e3:.2f} mV while PD is "
                                f"high from {start * 1e3:.4f} ms")
            continue

        # PD low: one rst fall, 34 to 35 periods on
        early = start + COUNT_MIN * lim.period - lim.edge_tol
        late = start + COUNT_MAX * lim.period + lim.edge_tol
        inside = [(time, d) for time, d in rst_edges if start < time <= stop]
        falls = [time for time, d in inside if d == -1]
        if stop < early:
            if falls:
                failures.append(f"rst falls {(falls[0] - start) / lim.period:.2f} periods after "
                                f"PD falls at {start * 1e3:.4f} ms, before the count can end")
            interrupted = not open_ended
            last_complete = False
            continue
        if stop <= late:
            raise MeasError(f"PD low from {start * 1e3:.4f} ms for "
                            f"{(stop - start) / lim.period:.2f} periods: ends inside the window "
                            "in which rst is due to fall")
        ok = len(inside) == 1 and len(falls) == 1 and early <= falls[0] <= late
        if not ok:
            where = ", ".join(f"{'rise' if d == 1 else 'fall'} at "
                              f"{(time - start) / lim.period:.2f}" for time, d in inside) or "none"
            failures.append(f"PD falls at {start * 1e3:.4f} ms: rst edges in periods after it: "
                            f"{where}; expected one fall at {COUNT_MIN} to {COUNT_MAX}")
        complete += 1
        if interrupted:
            restarts += 1
        interrupted = False
        last_complete = True

        # OUT settled near VMID
        settle_from = start + lim.t_settle
        if stop - settle_from >= lim.min_window:
            settled += 1
            sel = window(t, settle_from, stop)
            error = np.abs(out[sel] - 0.5 * vdd[sel]).max()
            if error > lim.out_tol:
                failures.append(f"OUT is {error * 1e3:.2f} mV from VMID between "
                                f"{settle_from * 1e3:.4f} and {stop * 1e3:.4f} ms")

    if complete < 1:
        raise MeasError("the trace holds no complete count")
    if restarts < 1:
        raise MeasError("the trace holds no count restarted by a PD pulse")
    if settled < 1:
        raise MeasError(f"no PD-low stretch lasts {lim.t_settle * 1e3:g} ms plus "
                        f"{lim.min_window * 1e3:g} ms, so OUT's settling is not checked")
    if rises_after_count < 1:
        raise MeasError("PD never rises after a complete count")
    return failures


# ---- bench run --------------------------------------------------------------------------------
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
NGSPICE_ERRORS = re.compile(r"^\s*error\b|unable to open|mismatched xspice|simulation\(s\) aborted"
                            r"|no such vector", re.IGNORECASE | re.MULTILINE)


def flatten(deck: Path) -> str:
    """The deck with $ROOT includes inlined and $ROOT written out, for d_cosim's file name."""
    lines = []
    for line in deck.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(flatten(ROOT / match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def run_deck(deck: Path, folder: str) -> None:
    if not deck.is_file():
        raise MeasError(f"missing deck {deck}")
    flat = Path(folder) / deck.name
    flat.write_text(flatten(deck))
    log = Path(folder) / (deck.stem + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", flat.name], cwd=folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasError(f"ngspice exited with {result.returncode}; see {log}")
    match = NGSPICE_ERRORS.search(text)
    if match:
        raise MeasError(f"ngspice: {match.group(0).strip()!r}; see {log}")


# ---- main -------------------------------------------------------------------------------------
def compute(args, folder: str) -> list[tuple[str, float]]:
    if args.deck:
        run_deck(Path(args.deck).resolve(), folder)
    t, (pd, rst, out, vdd, vdd18) = read_wrdata(os.path.join(folder, args.file), nvec=5)
    limits = Limits(t_settle=args.t_settle, out_tol=args.out_tol_mv * 1e-3)
    failures = check(t, pd, rst, out, vdd, vdd18, limits)
    for line in failures:
        print(f"{PROG}: {line}", file=sys.stderr)
    return [("failures", float(len(failures)))]


def main(argv=None) -> int:
    p = base_parser(PROG, "Failures of the sequencer bench's self-checks.")
    p.add_argument("--file", default="seq_tb.dat",
                   help="wrdata file: v(PD) v(RST) v(out) v(vdd) v(vdd18) (default seq_tb.dat)")
    p.add_argument("--deck", default=None,
                   help="run this deck with ngspice in the data folder first")
    p.add_argument("--t-settle", type=finite_float, default=T_SETTLE,
                   help="OUT is judged from this long after PD falls, s (default 5e-3)")
    p.add_argument("--out-tol-mv", type=finite_float, default=OUT_TOL_MV,
                   help="OUT's band around VMID after settling, +-mV (default 5)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
