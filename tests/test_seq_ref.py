# ==============================================================================================
# tests/test_seq_ref.py: the sequencer bench's reference clock checks
# ==============================================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from meas import seqcheck  # noqa: E402
from meas.common import MeasError  # noqa: E402
from test_seq_recovery import PER, bench_edges, recovery, trace  # noqa: E402

HALF = seqcheck.REF_HALF * PER


def judge_ref(edges: dict, stop: float | None = None, failing: bool = False) -> tuple:
    t, v = trace(edges, stop)
    return seqcheck.check_ref(t, v["pd"], v["rst"], v["ovl"], v["ref"], v["vdd18"],
                              failing=failing)


def pd_edges(edges: dict, level: int) -> list:
    return [time for time, new in edges["pd"] if new == level]


def ref_edges_between(edges: dict, start: float, stop: float) -> list:
    return [pair for pair in edges["ref"] if start < pair[0] < stop]


@pytest.fixture
def edges():
    return bench_edges()


# ---- known answers ----------------------------------------------------------------------------
def test_bench_trace_passes_with_its_period_and_duty(edges):
    failures, figures = judge_ref(edges)
    assert failures == []
    assert figures["ref_period_us"] == pytest.approx(1e6 / 1024, abs=1e-3)
    assert figures["ref_high_pct"] == pytest.approx(50, abs=1e-3)


def test_bench_trace_first_rise_after_each_pd_fall(edges):
    for fall in pd_edges(edges, 0):
        first = min(time for time, _ in ref_edges_between(edges, fall, fall + 1))
        assert (first - fall) / PER == pytest.approx(17.5, abs=0.01)


# ---- period and duty --------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [-1, +1])
def test_one_edge_one_period_off_fails(edges, shift):
    fall = pd_edges(edges, 0)[0]
    pair = ref_edges_between(edges, fall + 200 * PER, fall + 240 * PER)[0]
    pair[0] += shift * PER
    failures, _ = judge_ref(edges)
    assert len(failures) == 1
    assert f"holds a level {seqcheck.REF_HALF + shift:.2f} periods" in failures[0]
    assert "2 such" in failures[0]


def test_duty_of_17_to_15_fails(edges):
    # every rise one period early, so high 17 and low 15 periods
    fall = pd_edges(edges, 0)[0]
    for pair in ref_edges_between(edges, fall + 20 * PER, pd_edges(edges, 1)[1]):
        if pair[1] == 1:
            pair[0] -= PER
    failures, _ = judge_ref(edges)
    assert len(failures) == 1
    assert "holds a level" in failures[0]


def test_first_rise_late_fails(edges):
    fall = pd_edges(edges, 0)[-1]
    for pair in ref_edges_between(edges, fall, fall + 1):
        pair[0] += 2 * PER
    failures, _ = judge_ref(edges)
    assert len(failures) == 1
    assert "rise at 19.50" in failures[0]


# ---- through resets, stopped by PD ------------------------------------------------------------
def test_ref_stopped_in_a_recovery_fails(edges):
    start = recovery(edges, 0)
    fall = pd_edges(edges, 0)[-1]
    edges["ref"] = [p for p in edges["ref"] if not start < p[0] < fall - 1e-6]
    failures, _ = judge_ref(edges)
    assert any("ref_clk stops at" in line for line in failures)


def test_ref_still_running_in_pd_fails(edges):
    rise = pd_edges(edges, 1)[-1]
    edges["ref"] += [[rise + 5 * PER, 1], [rise + 21 * PER, 0]]
    edges["ref"].sort()
    failures, _ = judge_ref(edges)
    assert any("ref_clk not low within 1 us of PD rising" in line for line in failures)


def test_ref_moving_in_a_short_pd_low_fails(edges):
    # PD low from 8.24 ms for 30 periods: a rise at 5 periods is early
    fall = pd_edges(edges, 0)[1]
    for pair in ref_edges_between(edges, fall, fall + 20 * PER):
        pair[0] -= 12.5 * PER
    failures, _ = judge_ref(edges)
    assert any("expected a rise at 17 to 18 first" in line for line in failures)


def test_trace_without_a_recovery_cannot_be_judged(edges):
    stop = recovery(edges, 0) - 10 * PER
    for name in edges:
        edges[name] = [p for p in edges[name] if p[0] < stop]
    with pytest.raises(MeasError, match="ref_in_recovery"):
        judge_ref(edges, stop)


def test_trace_failing_elsewhere_fails_rather_than_unjudged(edges):
    # a recovery that never ends leaves ref_clk no whole recovery to run through
    start = recovery(edges, 0)
    stop = pd_edges(edges, 1)[-1]
    for name in ("rst", "ovl"):
        edges[name] = [p for p in edges[name] if not start + 1e-6 < p[0] < stop - 1e-6]
    failures, _ = judge_ref(edges, failing=True)
    assert failures == ["not exercised: ref_in_recovery"]
    with pytest.raises(MeasError, match="ref_in_recovery"):
        judge_ref(edges)


def test_main_counts_a_recovery_that_never_ends(capsys, tmp_path):
    edges = bench_edges()
    start = recovery(edges, 0)
    stop = pd_edges(edges, 1)[-1]
    for name in ("rst", "ovl"):
        edges[name] = [p for p in edges[name] if not start + 1e-6 < p[0] < stop - 1e-6]
    t, v = trace(edges)
    columns = [t] + [v[name] for name in ("pd", "rst", "ovl", "out", "vdd", "vdd18", "arec",
                                          "loff", "ovh", "ovs", "ref")]
    np.savetxt(tmp_path / "seq_tb.dat", np.column_stack(columns), fmt="%.15e")
    rc = seqcheck.main(["--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc == 0, err
    assert float(dict(line.split(" = ") for line in out.splitlines())["failures"]) >= 2
    assert "not exercised: ref_in_recovery" in err
