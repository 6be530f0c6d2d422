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
N           = 80
PRE         = 32
K           = 32
FRAME       = 512
FRAME_MIN   = 448
EDGE_TOL    = 0.5e-6
AT_ONCE     = 1e-6
# synchroniser and prescaler latency around the nominal tick, in periods
SYNC        = 2
SLACK       = 5

# ---- reference clock --------------------------------------------------------------------------
# ref_clk is the prescaler's top bit: PRE / 2 periods high, PRE / 2 low, its first rise on the
# (SYNC + PRE / 2)th edge after PD falls
REF_HALF    = PRE // 2
REF_FIRST   = SYNC + REF_HALF

# ---- OUT --------------------------------------------------------------------------------------
T_CLAMP     = 50e-6
OUT_PD_MV   = 5.0
T_SETTLE    = 5e-3
OUT_TOL_MV  = 5.0
MIN_WINDOW  = 0.5e-3


@dataclass
class Limits:
    period: float = PERIOD
    count_min: float = N + 2
    count_max: float = N + 3
    edge_tol: float = EDGE_TOL
    at_once: float = AT_ONCE
    t_clamp: float = T_CLAMP
    out_pd: float = OUT_PD_MV * 1e-3
    t_settle: float = T_SETTLE
    out_tol: float = OUT_TOL_MV * 1e-3
    min_window: float = MIN_WINDOW
    ref_first_min: float = REF_FIRST - 1
    ref_first_max: float = REF_FIRST
    ref_half: float = REF_HALF


@dataclass
class Recovery:
    """Parameters of automatic recovery, counts in clock periods and ticks."""
    period: float = PERIOD
    m: int = N
    pre: int = PRE
    k: int = K
    frame: int = FRAME
    frame_min: int = FRAME_MIN

    @property
    def tick(self) -> float:
        return self.pre * self.period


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


def high_spans(t: np.ndarray, y: np.ndarray, level: float) -> list[tuple[float, float]]:
    """Intervals in which y is at or above level; an open end is the trace's end."""
    spans = []
    begin = float(t[0]) if y[0] >= level else None
    for time, direction in crossings(t, y, level):
        if direction == 1:
            begin = time
        elif begin is not None:
            spans.append((begin, time))
            begin = None
    if begin is not None:
        spans.append((begin, float(t[-1])))
    return spans


def is_high(t: np.ndarray, y: np.ndarray, level: float, when) -> np.ndarray:
    return np.interp(when, t, y) >= level


# ---- wake-up ----------------------------------------------------------------------------------
def check(t, pd, rst, out, vdd, vdd18, limits: Limits | None = None, ovl=None) -> list[str]:
    """Every failed wake-up check as one line; raises MeasError when the trace cannot be judged.

    After the wake-up's fall, further rst pulses in a PD-low stretch are recoveries, judged by
    check_recovery; OUT's settling is judged up to the first of them.
    """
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

        # PD high: rst high and ovl low at once, OUT at ground
        if direction == 1:
            if last_complete:
                rises_after_count += 1
            last_complete = False
            sel = window(t, start + lim.at_once, stop)
            if sel.any() and rst[sel].min() < level:
                failures.append(f"rst not high within {lim.at_once * 1e6:g} us of PD rising at "
                                f"{start * 1e3:.4f} ms, or falls while PD is high")
            if ovl is not None and sel.any() and ovl[sel].max() >= level:
                failures.append(f"ovl not low within {lim.at_once * 1e6:g} us of PD rising at "
                                f"{start * 1e3:.4f} ms, or rises while PD is high")
            sel = window(t, start + lim.t_clamp, stop)
            if sel.any() and np.abs(out[sel]).max() > lim.out_pd:
                failures.append(f"OUT reaches {np.abs(out[sel]).max() * 1e3:.2f} mV while PD is "
                                f"high from {start * 1e3:.4f} ms")
            continue

        # PD low: rst's first edge a fall, count_min to count_max periods on
        early = start + lim.count_min * lim.period - lim.edge_tol
        late = start + lim.count_max * lim.period + lim.edge_tol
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
        ok = bool(inside) and inside[0][1] == -1 and early <= inside[0][0] <= late
        if not ok:
            where = ", ".join(f"{'rise' if d == 1 else 'fall'} at "
                              f"{(time - start) / lim.period:.2f}" for time, d in inside[:3])
            failures.append(f"PD falls at {start * 1e3:.4f} ms: rst edges in periods after it: "
                            f"{where or 'none'}; expected a fall at {lim.count_min:g} to "
                            f"{lim.count_max:g} first")
        complete += 1
        if interrupted:
            restarts += 1
        interrupted = False
        last_complete = True

        # OUT settled near VMID, up to the first recovery
        settle_from = start + lim.t_settle
        settle_to = inside[1][0] if ok and len(inside) > 1 else stop
        if settle_to - settle_from >= lim.min_window:
            settled += 1
            sel = window(t, settle_from, settle_to)
            error = np.abs(out[sel] - 0.5 * vdd[sel]).max()
            if error > lim.out_tol:
                failures.append(f"OUT is {error * 1e3:.2f} mV from VMID between "
                                f"{settle_from * 1e3:.4f} and {settle_to * 1e3:.4f} ms")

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


# ---- recovery ---------------------------------------------------------------------------------
def frame_hits(t, ovs, level: float, frame_end: float, rec: Recovery) -> int:
    """Ticks of the frame ending at frame_end in which OVS was read high."""
    samples = frame_end - (np.arange(rec.frame) * rec.pre + SYNC) * rec.period
    return int(is_high(t, ovs, level, samples).sum())


def check_recovery(t, pd, rst, ovl, arec, loff, ovh, ovs, vdd18, limits: Limits | None = None,
                   rec: Recovery | None = None) -> list[str]:
    """Every failed recovery check as one line; raises MeasError when a case is not exercised.

    Within each PD-low stretch, after the wake-up's fall, a recovery (rst and ovl rising together)
    must last M periods, must start only with AREC high and LOFF low, and must be explained by
    OVH high for K - 1 ticks or more, or by a soft frame with at least FRAME_MIN ticks of OVS
    high. OVH high for K ticks and a soft frame at FRAME_MIN must start one.
    """
    lim = limits or Limits()
    rec = rec or Recovery()
    per = rec.period
    level = 0.5 * float(vdd18[-1])
    t_end = float(t[-1])

    pd_edges = crossings(t, pd, level)
    rst_edges = crossings(t, rst, level)
    ovl_edges = crossings(t, ovl, level)
    arec_edges = crossings(t, arec, level)
    loff_edges = crossings(t, loff, level)
    ovh_spans = high_spans(t, ovh, level)
    ovs_spans = high_spans(t, ovs, level)
    pd_rises = [time for time, d in pd_edges if d == 1]

    def near(time, edges, direction):
        return any(abs(time - e) <= lim.at_once for e, d in edges if d == direction)

    def enabled(when):
        return bool(is_high(t, arec, level, when)) and not bool(is_high(t, loff, level, when))

    failures = []
    seen = dict(hard_short=0, hard_trip=0, soft_short=0, soft_trip=0, arec_low=0, loff_high=0,
                pd_in_recovery=0, complete=0)

    # ovl moves only with rst, or falls with PD
    for time, d in ovl_edges:
        if d == 1 and not near(time, rst_edges, 1):
            failures.append(f"ovl rises at {time * 1e3:.4f} ms without rst")
        if d == -1 and not (near(time, rst_edges, -1) or near(time, pd_edges, 1)):
            failures.append(f"ovl falls at {time * 1e3:.4f} ms without rst or PD")
    for time in pd_rises:
        if is_high(t, ovl, level, time - lim.at_once):
            seen["pd_in_recovery"] += 1

    for k, (start, direction) in enumerate(pd_edges):
        if direction != -1:
            continue
        stop = pd_edges[k + 1][0] if k + 1 < len(pd_edges) else t_end
        inside = [(time, d) for time, d in rst_edges if start < time <= stop]
        if not inside or inside[0][1] != -1:
            continue

        # run intervals: from each rst fall to the next rise, or to the stretch's end
        for i, (run_start, d) in enumerate(inside):
            if d != -1:
                continue
            rise = inside[i + 1][0] if i + 1 < len(inside) else None
            run_stop = rise if rise is not None else stop

            # restarts: the rst fall and every enable after it
            restarts = [run_start]
            for time, _ in sorted(arec_edges + loff_edges):
                if run_start < time < run_stop and enabled(time + 2 * lim.at_once) \
                        and not enabled(time - 2 * lim.at_once):
                    restarts.append(time)

            # a recovery at rise: length, enable and reason
            if rise is not None:
                if not near(rise, ovl_edges, 1):
                    failures.append(f"rst rises at {rise * 1e3:.4f} ms without ovl")
                fall = inside[i + 2][0] if i + 2 < len(inside) else None
                if fall is not None:
                    length = (fall - rise) / per
                    if abs(fall - rise - rec.m * per) > lim.edge_tol:
                        failures.append(f"recovery at {rise * 1e3:.4f} ms lasts {length:.2f} "
                                        f"periods, not {rec.m}")
                    if not near(fall, ovl_edges, -1):
                        failures.append(f"ovl does not fall with rst at {fall * 1e3:.4f} ms")
                    seen["complete"] += 1
                elif stop - rise > rec.m * per + lim.edge_tol:
                    failures.append(f"recovery at {rise * 1e3:.4f} ms does not end within "
                                    f"{rec.m} periods")
                if not enabled(rise - SYNC * per):
                    failures.append(f"recovery at {rise * 1e3:.4f} ms with AREC low or LOFF "
                                    "high")
                else:
                    since = max(r for r in restarts if r < rise)
                    hard_ok = any(u <= rise - per and v >= rise - (SYNC + 1) * per and
                                  rise - max(u, since) >= (rec.k - 1) * rec.tick
                                  for u, v in ovh_spans)
                    frames = (rise - since) / (rec.frame * rec.tick)
                    soft_ok = (round(frames) >= 1 and
                               abs(rise - since - round(frames) * rec.frame * rec.tick)
                               <= SLACK * per and
                               frame_hits(t, ovs, level, rise, rec) >= rec.frame_min)
                    if hard_ok:
                        seen["hard_trip"] += 1
                    elif soft_ok:
                        seen["soft_trip"] += 1
                    else:
                        failures.append(f"recovery at {rise * 1e3:.4f} ms: OVH not high for "
                                        f"{rec.k - 1} ticks and no frame with {rec.frame_min} "
                                        "ticks of OVS high")

            # must-trip: per enabled segment
            bounds = restarts + [run_stop]
            for seg_start, seg_stop in zip(bounds, bounds[1:]):
                if not enabled(seg_start + (SYNC + 1) * per):
                    continue
                cut = [time for time, _ in arec_edges + loff_edges
                       if seg_start + 2 * lim.at_once < time < seg_stop]
                seg_end = min(cut) if cut else seg_stop
                for u, v in ovh_spans:
                    h0, h1 = max(u, seg_start), min(v, seg_end)
                    if h1 - h0 >= rec.k * rec.pre * per + (SLACK - 1) * per:
                        due = h0 + (rec.k * rec.pre + SLACK - 1) * per
                        if rise is None or rise > due:
                            failures.append(f"OVH high for {rec.k} ticks from "
                                            f"{h0 * 1e3:.4f} ms without a recovery")
                    elif (rec.k - 1.5) * rec.tick <= h1 - h0 < (rec.k - 1) * rec.tick \
                            and v <= seg_end and (rise is None or rise > v):
                        seen["hard_short"] += 1
                frame_end = seg_start + rec.frame * rec.tick
                while frame_end + SLACK * per < seg_end:
                    hits = frame_hits(t, ovs, level, frame_end, rec)
                    if hits >= rec.frame_min:
                        if rise is None or rise > frame_end + SLACK * per:
                            failures.append(f"{hits} of {rec.frame} ticks of OVS high in the "
                                            f"frame ending at {frame_end * 1e3:.4f} ms without "
                                            "a recovery")
                        break
                    if hits >= rec.frame_min - 8:
                        seen["soft_short"] += 1
                    frame_end += rec.frame * rec.tick

        # held off: AREC low or LOFF high with both flags high for a whole frame
        hold = rec.frame * rec.tick + 2 * SLACK * per
        for name, spans in (("arec_low", high_spans(t, -arec, -level)),
                            ("loff_high", high_spans(t, loff, level))):
            for u, v in spans:
                a, b = max(u, start), min(v, stop)
                flags = [max(a, max(p, q)) for p, pe in ovh_spans for q, qe in ovs_spans
                         if min(b, pe, qe) - max(a, p, q) >= hold]
                if flags:
                    seen[name] += 1

    # a trace that fails may never reach the later cases: it fails, rather than being unjudged
    missing = [name for name, count in seen.items() if count < 1]
    if missing and not failures:
        raise MeasError("the trace does not exercise: " + ", ".join(missing))
    if missing:
        failures.append("not exercised: " + ", ".join(missing))
    return failures


# ---- reference clock --------------------------------------------------------------------------
def check_ref(t, pd, rst, ovl, ref, vdd18, limits: Limits | None = None,
              failing: bool = False) -> tuple[list[str], dict]:
    """Every failed check of ref_clk as one line, and its period and high time; raises MeasError
    when a case is not exercised, unless failing says that the trace already fails elsewhere.

    While PD is low ref must rise ref_first_min to ref_first_max periods after PD falls, then
    toggle every ref_half periods up to PD's next rise, through the wake-up reset and every
    recovery alike. While PD is high it must be low within at_once of the rise.
    """
    lim = limits or Limits()
    per = lim.period
    level = 0.5 * float(vdd18[-1])
    t_end = float(t[-1])
    half = lim.ref_half * per

    pd_edges = crossings(t, pd, level)
    rst_edges = crossings(t, rst, level)
    ref_edges = crossings(t, ref, level)

    failures = []
    periods, highs = [], []
    seen = dict(ref_in_wake=0, ref_in_recovery=0, ref_stopped_by_pd=0)

    def full_period_inside(a, b, edges):
        rises = [time for time, d in edges if d == 1 and a < time < b]
        return any(r + 2 * half - lim.edge_tol <= b for r in rises)

    for k, (start, direction) in enumerate(pd_edges):
        stop = pd_edges[k + 1][0] if k + 1 < len(pd_edges) else t_end
        inside = [(time, d) for time, d in ref_edges if start < time <= stop]

        # PD high: low at once, and no edge after that
        if direction == 1:
            sel = window(t, start + lim.at_once, stop)
            if sel.any() and ref[sel].max() >= level:
                failures.append(f"ref_clk not low within {lim.at_once * 1e6:g} us of PD rising "
                                f"at {start * 1e3:.4f} ms, or rises while PD is high")
            elif k > 0 and any(d == 1 and pd_edges[k - 1][0] < time < start
                               for time, d in ref_edges):
                seen["ref_stopped_by_pd"] += 1
            continue

        # PD low: first rise, then an edge every half period up to PD's rise
        early = start + lim.ref_first_min * per - lim.edge_tol
        late = start + lim.ref_first_max * per + lim.edge_tol
        if stop < late:
            if inside:
                failures.append(f"ref_clk moves {(inside[0][0] - start) / per:.2f} periods "
                                f"after PD falls at {start * 1e3:.4f} ms, before it is due")
            continue
        if not inside or inside[0][1] != 1 or not early <= inside[0][0] <= late:
            where = ", ".join(f"{'rise' if d == 1 else 'fall'} at {(time - start) / per:.2f}"
                              for time, d in inside[:2])
            failures.append(f"PD falls at {start * 1e3:.4f} ms: ref_clk edges in periods after "
                            f"it: {where or 'none'}; expected a rise at {lim.ref_first_min:g} "
                            f"to {lim.ref_first_max:g} first")
            continue
        bad = [(a, b) for (a, _), (b, _) in zip(inside, inside[1:])
               if abs(b - a - half) > lim.edge_tol]
        if bad:
            a, b = bad[0]
            failures.append(f"ref_clk holds a level {(b - a) / per:.2f} periods from "
                            f"{a * 1e3:.4f} ms, not {lim.ref_half:g}; {len(bad)} such in the "
                            f"stretch from {start * 1e3:.4f} ms")
        if stop - inside[-1][0] > half + lim.edge_tol:
            failures.append(f"ref_clk stops at {inside[-1][0] * 1e3:.4f} ms, "
                            f"{(stop - inside[-1][0]) / per:.2f} periods before PD rises or "
                            "the trace ends")
        rises = [time for time, d in inside if d == 1]
        periods += [b - a for a, b in zip(rises, rises[1:])]
        highs += [b - a for (a, d), (b, _) in zip(inside, inside[1:]) if d == 1]

        # coverage: a whole ref period inside the wake-up reset and inside a recovery
        rst_in = [(time, d) for time, d in rst_edges if start < time <= stop]
        if rst_in and rst_in[0][1] == -1 and full_period_inside(start, rst_in[0][0], inside):
            seen["ref_in_wake"] += 1
        for u, v in high_spans(t, ovl, level):
            if start < u and v <= stop and full_period_inside(u, v, inside):
                seen["ref_in_recovery"] += 1

    figures = {}
    if periods:
        figures["ref_period_us"] = float(np.mean(periods)) * 1e6
        figures["ref_high_pct"] = 100 * float(np.mean(highs)) / float(np.mean(periods))
    missing = [name for name, count in seen.items() if count < 1]
    if missing and not (failures or failing):
        raise MeasError("the trace does not exercise: " + ", ".join(missing))
    if missing:
        failures.append("not exercised: " + ", ".join(missing))
    return failures, figures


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
    t, vectors = read_wrdata(os.path.join(folder, args.file), nvec=11)
    pd, rst, ovl, out, vdd, vdd18, arec, loff, ovh, ovs, ref = vectors
    limits = Limits(t_settle=args.t_settle, out_tol=args.out_tol_mv * 1e-3)
    failures = check(t, pd, rst, out, vdd, vdd18, limits, ovl=ovl)
    failures += check_recovery(t, pd, rst, ovl, arec, loff, ovh, ovs, vdd18, limits)
    ref_failures, ref_figures = check_ref(t, pd, rst, ovl, ref, vdd18, limits,
                                          failing=bool(failures))
    failures += ref_failures
    for line in failures:
        print(f"{PROG}: {line}", file=sys.stderr)
    return [("failures", float(len(failures)))] + sorted(ref_figures.items())


def main(argv=None) -> int:
    p = base_parser(PROG, "Failures of the sequencer bench's self-checks.")
    p.add_argument("--file", default="seq_tb.dat",
                   help="wrdata file: v(PD) v(RST) v(OVL) v(out) v(vdd) v(vdd18) v(AREC) v(LOFF) "
                        "v(OVH) v(OVS) v(REF) (default seq_tb.dat)")
    p.add_argument("--deck", default=None,
                   help="run this deck with ngspice in the data folder first")
    p.add_argument("--t-settle", type=finite_float, default=T_SETTLE,
                   help="OUT is judged from this long after PD falls, s (default 5e-3)")
    p.add_argument("--out-tol-mv", type=finite_float, default=OUT_TOL_MV,
                   help="OUT's band around VMID after settling, +-mV (default 5)")
    return run(PROG, p, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
