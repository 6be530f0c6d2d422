# ==============================================================================================
# tests/test_seq_check.py: the sequencer bench's checker
# ==============================================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import seqcheck  # noqa: E402
from meas.common import MeasError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq"
# the hand-made wake-up traces were written for a count of N = 32
LEGACY = seqcheck.Limits(count_min=34, count_max=35)


def figures(capsys, argv):
    rc = seqcheck.main(argv)
    out, err = capsys.readouterr()
    found = dict(line.split(" = ") for line in out.splitlines())
    return rc, found, err


@pytest.fixture(scope="module")
def variants():
    t, vectors = read_wrdata(str(CASES / "seq_variants.dat"), nvec=10)
    names = ["pd", "vdd", "vdd18", "rok", "rea", "rsw", "rnr", "out", "opd", "ooff"]
    return t, dict(zip(names, vectors))


def judge(variants, rst="rok", out="out", out_values=None):
    t, v = variants
    values = v[out] if out_values is None else out_values
    return seqcheck.check(t, v["pd"], v[rst], values, v["vdd"], v["vdd18"], LEGACY)


# ---- known answers ----------------------------------------------------------------------------
def test_crossings_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 0.0])
    assert seqcheck.crossings(t, y, 0.25) == [(0.25, 1), (2.75, -1)]


def test_correct_variant_passes(variants):
    assert judge(variants) == []


def test_one_period_early_fails_both_counts(variants):
    failures = judge(variants, rst="rea")
    assert len(failures) == 2
    assert all("fall at 33.50" in line for line in failures)


def test_swapped_polarity_fails(variants):
    failures = judge(variants, rst="rsw")
    assert len(failures) == 5
    assert sum("rise at 34.50" in line for line in failures) == 2


def test_count_not_restarted_by_pulse_fails(variants):
    failures = judge(variants, rst="rnr")
    assert len(failures) == 1
    assert "fall at 13.50" in failures[0]


def test_out_not_clamped_under_pd_fails(variants):
    failures = judge(variants, out="opd")
    assert len(failures) == 1
    assert "350.00 mV while PD is high" in failures[0]


def test_out_off_vmid_fails_either_side(variants):
    t, v = variants
    above = judge(variants, out="ooff")
    # mirrored about VMID wherever OUT is up, so 10 mV below it after reset
    below = judge(variants, out_values=np.where(v["ooff"] > 0.1, v["vdd"] - v["ooff"], v["ooff"]))
    for failures in (above, below):
        assert len(failures) == 1
        assert "10.00 mV from VMID" in failures[0]


def test_out_band_is_a_limit_not_a_constant(variants):
    t, v = variants
    wide = seqcheck.Limits(count_min=34, count_max=35, out_tol=12e-3)
    assert seqcheck.check(t, v["pd"], v["rok"], v["ooff"], v["vdd"], v["vdd18"], wide) == []


# ---- traces that cannot be judged -------------------------------------------------------------
def test_missing_file_fails(capsys, tmp_path):
    rc, found, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and found == {}
    assert "missing file" in err


def test_wrong_vector_count_fails(capsys):
    rc, found, err = figures(capsys, ["--dir", str(CASES), "--file", "seq_ok.dat"])
    assert rc == 1 and found == {}
    assert "columns" in err


def test_trace_without_restart_fails():
    t, vectors = read_wrdata(str(CASES / "seq_short.dat"), nvec=5)
    pd, rst, out, vdd, vdd18 = vectors
    with pytest.raises(MeasError, match="no count restarted"):
        seqcheck.check(t, pd, rst, out, vdd, vdd18, LEGACY)


def test_supplies_never_up_fails(variants):
    t, v = variants
    with pytest.raises(MeasError, match="never came up"):
        seqcheck.check(t, v["pd"], v["rok"], v["out"], v["vdd"], 0 * v["vdd18"], LEGACY)


# ---- bench run --------------------------------------------------------------------------------
def test_deck_is_flattened_with_root_written_out():
    text = seqcheck.flatten(ROOT / "benches" / "seq_tb.sp")
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/rtl/seq.vvp"]' in text


@pytest.mark.parametrize("line", [
    "/work/build/rtl/seq.vvp: Unable to open input file.",
    "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
    "Error: no such vector pd",
    "tran simulation(s) aborted",
])
def test_ngspice_failures_are_recognised(line):
    assert seqcheck.NGSPICE_ERRORS.search("Circuit: seq_tb\n" + line + "\n")
