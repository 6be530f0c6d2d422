# ==============================================================================================
# tests/test_datasheet_generator.py: inputs read by doc/datasheet.py
# ==============================================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_fbnet_unit_counts():
    counts = datasheet.count_mim_units(ROOT / "cir" / "fbnet.sp")
    assert counts["INN-LEADN"] == 400 and counts["INP-LEADP"] == 400
    assert counts["INN-OUT"] == 4 and counts["INP-VSS"] == 4
    assert counts["AZ-VDD"] == 180 and counts["AZ-VSS"] == 180


def test_unit_mim_gives_50_ff():
    w, l = datasheet.mim_unit(ROOT / "cir" / "fbnet.sp")
    assert (w + datasheet.MIM_DW_UM) * (l + datasheet.MIM_DW_UM) * datasheet.MIM_FF_PER_UM2 \
        == pytest.approx(50.0)


def wake_run(root, values, nominal=0.7, missing=None, garbled=None):
    for k, v in enumerate(values):
        d = root / "spec" / "wake" / f"slow_sample_{k}"
        d.mkdir(parents=True)
        if k != missing:
            text = "fast" if k == garbled else f"{v}"
            (d / "run.log").write_text(f"out_minus_vmid_10ms_mv = {text}\n")
    d = root / "spec" / "wake" / "slow"
    d.mkdir(parents=True)
    (d / "run.log").write_text(f"out_minus_vmid_10ms_mv = {nominal}\n")


def test_offset_from_wake_samples(tmp_path):
    wake_run(tmp_path, [3.0, -1.0, 2.0, 10.0])
    offset = datasheet.read_offset(tmp_path, 4)
    assert offset["samples"] == 4 and offset["nominal"] == 0.7
    assert offset["min"] == -1.0 and offset["max"] == 10.0
    assert offset["mean"] == pytest.approx(3.5)
    assert offset["sigma"] == pytest.approx(((0.25 + 20.25 + 2.25 + 42.25) / 3) ** 0.5)


def test_offset_sample_count_and_garbled_log_fail(tmp_path):
    wake_run(tmp_path / "a", [1.0, 2.0])
    with pytest.raises(datasheet.DatasheetError, match="2 slow samples, expected 3"):
        datasheet.read_offset(tmp_path / "a", 3)
    wake_run(tmp_path / "b", [1.0, 2.0], garbled=1)
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_offset(tmp_path / "b", 2)
    wake_run(tmp_path / "c", [1.0, 2.0], missing=0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_offset(tmp_path / "c", 2)


def test_missing_input_is_named(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=str(tmp_path / "ecg.dat")):
        datasheet.need(tmp_path / "ecg.dat")


def test_figure_from_log_needs_exactly_one_line(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("t_wake_ms = 1.5\nt_start_ms = 0.08\n")
    assert datasheet.figure_from_log(log, "t_wake_ms") == 1.5
    log.write_text("t_wake_ms = 1.5\nt_wake_ms = 2.5\n")
    with pytest.raises(datasheet.DatasheetError, match="2 lines"):
        datasheet.figure_from_log(log, "t_wake_ms")
    log.write_text("t_wake_ms = fast\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.figure_from_log(log, "t_wake_ms")


def test_generated_block_must_be_marked_once():
    begin = datasheet.BEGIN.format(name="x")
    end = datasheet.END.format(name="x")
    text = f"a\n{begin}\nold\n{end}\nb\n"
    assert datasheet.replace_block(text, "x", "new") == f"a\n{begin}\nnew\n{end}\nb\n"
    with pytest.raises(datasheet.DatasheetError, match="exactly once"):
        datasheet.replace_block(text + text, "x", "new")
