# ==============================================================================================
# tests/test_seq_recovery.py: the sequencer bench's recovery checks
# ==============================================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import seqcheck  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq"
PER   = 1 / 32768
RAMP  = 5e-9
VDD   = 0.7
VDD18 = 1.8
NAMES = ("pd", "rst", "ovl", "arec", "loff", "ovh", "ovs", "ref")


# ---- traces from edge lists -------------------------------------------------------------------
def bench_edges() -> dict:
    """Edges of seq_tb's run at typ: signal -> list of [time, level]."""
    edges = {name: [] for name in NAMES}
    for line in (CASES / "recovery_edges.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, time, level = line.split()
        edges[name].append([float(time), int(level)])
    return edges


def trace(edges: dict, stop: float | None = None) -> tuple:
    """Piecewise-linear trace of every signal, OUT at VMID while PD is low."""
    # ref_clk toggles to the run's end, so the trace ends within half of its period
    last = max(time for pairs in edges.values() for time, _ in pairs)
    t_end = stop if stop is not None else last + 8 * PER
    grid = {0.0, t_end}
    for pairs in edges.values():
        for time, _ in pairs:
            grid.update((time - RAMP, time + RAMP))
    for time, level in edges["pd"]:
        grid.add(time + 20e-6)
    t = np.array(sorted(x for x in grid if 0 <= x <= t_end))
    v = {}
    for name in NAMES:
        pairs = sorted(edges[name])
        level = 0 if not pairs else 1 - pairs[0][1]
        xs, ys = [0.0], [level * VDD18]
        for time, new in pairs:
            xs += [time - RAMP, time + RAMP]
            ys += [level * VDD18, new * VDD18]
            level = new
        v[name] = np.interp(t, xs, ys)
    # OUT follows PD within 20 us: ground while it is high, VMID while it is low
    xs, ys, level = [0.0], [0.0], 0
    for time, new in sorted(edges["pd"]):
        xs += [time, time + 20e-6]
        ys += [level, 0.0 if new else 0.5 * VDD]
        level = ys[-1]
    v["out"] = np.interp(t, xs, ys)
    v["vdd"] = np.full_like(t, VDD)
    v["vdd18"] = np.full_like(t, VDD18)
    return t, v


def judge(edges: dict, stop: float | None = None) -> list[str]:
    t, v = trace(edges, stop)
    wake = seqcheck.check(t, v["pd"], v["rst"], v["out"], v["vdd"], v["vdd18"], ovl=v["ovl"])
    return wake + seqcheck.check_recovery(t, v["pd"], v["rst"], v["ovl"], v["arec"], v["loff"],
                                          v["ovh"], v["ovs"], v["vdd18"])


def pulses(edges: dict, name: str) -> list:
    """Rising edges of name that have a fall after them, as (rise, fall) index pairs."""
    pairs = edges[name]
    return [(i, i + 1) for i in range(len(pairs) - 1) if pairs[i][1] == 1 and pairs[i + 1][1] == 0]


def recovery(edges: dict, index: int) -> float:
    """Start of the index-th recovery (ovl's rises, in order)."""
    return [time for time, level in edges["ovl"] if level == 1][index]


def move(edges: dict, names, old: float, new: float) -> None:
    for name in names:
        for pair in edges[name]:
            if abs(pair[0] - old) < 1e-9:
                pair[0] = new


def remove(edges: dict, names, start: float, stop: float) -> None:
    """Drop every edge of names between start and stop."""
    for name in names:
        edges[name] = [p for p in edges[name] if not start - 1e-9 <= p[0] <= stop + 1e-9]


def add_pulse(edges: dict, names, start: float, length: float) -> None:
    for name in names:
        edges[name] += [[start, 1], [start + length, 0]]
        edges[name].sort()


@pytest.fixture
def edges():
    return bench_edges()


# ---- known answers ----------------------------------------------------------------------------
def test_bench_trace_passes(edges):
    assert judge(edges) == []


def test_bench_trace_has_four_recoveries_of_m_periods(edges):
    rises = [time for time, level in edges["ovl"] if level == 1]
    assert len(rises) == 4
    falls = [time for time, level in edges["ovl"] if level == 0]
    assert (falls[0] - rises[0]) / PER == pytest.approx(seqcheck.N, abs=0.01)


def test_main_reads_eleven_vectors(capsys, tmp_path):
    t, v = trace(bench_edges())
    columns = [t] + [v[name] for name in ("pd", "rst", "ovl", "out", "vdd", "vdd18", "arec",
                                          "loff", "ovh", "ovs", "ref")]
    np.savetxt(tmp_path / "seq_tb.dat", np.column_stack(columns), fmt="%.15e")
    rc = seqcheck.main(["--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc == 0, err
    found = dict(line.split(" = ") for line in out.splitlines())
    assert found["failures"] == "0"
    assert float(found["ref_period_us"]) == pytest.approx(1e6 / 1024, abs=1e-3)
    assert float(found["ref_high_pct"]) == pytest.approx(50, abs=1e-3)


def test_main_rejects_the_ten_vector_trace(capsys, tmp_path):
    t, v = trace(bench_edges())
    columns = [t] + [v[name] for name in ("pd", "rst", "ovl", "out", "vdd", "vdd18", "arec",
                                          "loff", "ovh", "ovs")]
    np.savetxt(tmp_path / "seq_tb.dat", np.column_stack(columns), fmt="%.15e")
    rc = seqcheck.main(["--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc == 1 and out == ""
    assert "columns" in err


def test_frame_hits_counts_ticks():
    # OVS steps up at 50.5 ms; ticks every pre ms, each read 2 ms before the tick
    t = np.array([0.0, 0.0504, 0.0506, 1.0])
    ovs = np.array([0.0, 0.0, 1.8, 1.8])
    rec = seqcheck.Recovery(period=1e-3, pre=1, frame=100, frame_min=90)
    assert seqcheck.frame_hits(t, ovs, 0.9, 0.1, rec) == 48
    rec = seqcheck.Recovery(period=1e-3, pre=2, frame=100, frame_min=90)
    assert seqcheck.frame_hits(t, ovs, 0.9, 0.1, rec) == 24
    assert seqcheck.frame_hits(t, 1.8 - ovs, 0.9, 0.1, rec) == 76


# ---- recovery length ---------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [-1, +1])
def test_recovery_one_period_off_fails(edges, shift):
    start = recovery(edges, 0)
    end = start + seqcheck.N * PER
    fall = min(p[0] for p in edges["rst"] if p[0] > start + 1e-6)
    move(edges, ("rst", "ovl"), fall, end + shift * PER)
    failures = judge(edges)
    assert len(failures) == 1
    assert f"lasts {seqcheck.N + shift:.2f} periods" in failures[0]


def test_recovery_that_never_ends_fails(edges):
    start = recovery(edges, 0)
    stop = [p[0] for p in edges["pd"] if p[1] == 1][-1]
    remove(edges, ("rst", "ovl"), start + 1e-6, stop - 1e-6)
    failures = judge(edges)
    assert any(f"does not end within {seqcheck.N} periods" in line for line in failures)


def test_ovl_falling_before_rst_fails(edges):
    start = recovery(edges, 1)
    fall = start + seqcheck.N * PER
    for pair in edges["ovl"]:
        if abs(pair[0] - fall) < 1e-6:
            pair[0] = fall - 10 * PER
    failures = judge(edges)
    assert any("ovl falls at" in line for line in failures)
    assert any("ovl does not fall with rst" in line for line in failures)


def test_ovl_staying_up_after_pd_fails(edges):
    pd_rise = [p[0] for p in edges["pd"] if p[1] == 1][-1]
    move(edges, ("ovl",), [p[0] for p in edges["ovl"] if p[1] == 0][-1], pd_rise + 40 * PER)
    failures = judge(edges)
    assert any("ovl not low within 1 us of PD rising" in line for line in failures)


# ---- hard window: K - 1 ticks must not trip, K must -------------------------------------------
def test_trip_one_tick_short_fails(edges):
    (rise, fall), = pulses(edges, "ovh")[:1]
    end = edges["ovh"][fall][0]
    add_pulse(edges, ("rst", "ovl"), end - 0.5 * PER, seqcheck.N * PER)
    failures = judge(edges)
    assert any("OVH not high for 31 ticks" in line for line in failures)


def test_missing_hard_trip_fails(edges):
    start = recovery(edges, 0)
    remove(edges, ("rst", "ovl"), start - 1e-6, start + 65 * PER)
    failures = judge(edges)
    assert any("OVH high for 32 ticks" in line and "without a recovery" in line
               for line in failures)


# ---- soft frame: 447 of 512 must not trip, 448 must -------------------------------------------
def test_trip_at_447_fails(edges):
    first_frame_end = recovery(edges, 0) + seqcheck.N * PER + 512 * 32 * PER
    add_pulse(edges, ("rst", "ovl"), first_frame_end, seqcheck.N * PER)
    failures = judge(edges)
    assert any("no frame with 448 ticks of OVS high" in line for line in failures)


def test_missing_soft_trip_fails(edges):
    start = recovery(edges, 1)
    remove(edges, ("rst", "ovl"), start - 1e-6, start + 65 * PER)
    failures = judge(edges)
    assert any("448 of 512 ticks of OVS high" in line for line in failures)


# ---- hold-offs and PD ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, where", [("arec", "AREC"), ("loff", "LOFF")])
def test_recovery_while_held_off_fails(edges, name, where):
    low, high = [p[0] for p in edges[name]][-2:]
    add_pulse(edges, ("rst", "ovl"), 0.5 * (low + high), seqcheck.N * PER)
    failures = judge(edges)
    assert any("with AREC low or LOFF high" in line for line in failures)


def test_trace_without_arec_low_fails(edges):
    # AREC never falls: the flags then owe a recovery, and the AREC case is not exercised
    edges["arec"] = edges["arec"][:1]
    failures = judge(edges)
    assert any("without a recovery" in line for line in failures)
    assert failures[-1] == "not exercised: arec_low"


def test_truncated_trace_cannot_be_judged(edges):
    stop = recovery(edges, 1) + 70 * PER
    for name in NAMES:
        edges[name] = [p for p in edges[name] if p[0] < stop]
    with pytest.raises(MeasError, match="does not exercise"):
        judge(edges, stop)
