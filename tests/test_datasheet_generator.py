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
    assert counts["AZ-VDD"] == 100 and counts["AZ-VSS"] == 100


def test_unit_mim_gives_50_ff():
    w, l = datasheet.mim_unit(ROOT / "cir" / "fbnet.sp")
    assert (w + datasheet.MIM_DW_UM) * (l + datasheet.MIM_DW_UM) * datasheet.MIM_FF_PER_UM2 \
        == pytest.approx(50.0)


def test_offset_row_read():
    offset = datasheet.read_offset(CASES / "mismatch_ok.md")
    assert offset == {"samples": 40, "nominal": -5.8643, "min": -19.1467, "max": 136.548,
                      "mean": 4.886, "sigma": 31.6}


def test_offset_row_garbled_fails():
    with pytest.raises(datasheet.DatasheetError, match="not numeric"):
        datasheet.read_offset(CASES / "mismatch_garbled.md")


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
