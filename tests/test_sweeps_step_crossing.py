# ==============================================================================================
# tests/test_sweeps_step_crossing.py: halved decks, configuration copy, record to document
# ==============================================================================================

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sweeps.simlog import SweepError  # noqa: E402
from sweeps.step_crossing import (halved_deck, max_step, prepare, redirected_config,  # noqa: E402
                                  spice_value)

CASE   = ROOT / "tests" / "cases" / "sweeps" / "step_crossing"
CONFIG = Path("tests/cases/sweeps/step_crossing/step.toml")
BENCH_ARGS = ["--bench", "rc", "--bench", "rc_fine", "--corner", "typ", "--corner", "slow"]


def deck(*body: str) -> str:
    return "\n".join(["rc: a title that says tran 1u 1m 0 1u", *body, ".end"]) + "\n"


def sweep(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "sweeps.step_crossing", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# ---- decks -----------------------------------------------------------------------------------

@pytest.mark.parametrize("token, value", [("50u", 50e-6), ("2e4", 2e4), ("1meg", 1e6),
                                          ("100us", 100e-6), ("0.5m", 0.5e-3), ("3", 3.0)])
def test_spice_values(token, value):
    assert spice_value(token) == pytest.approx(value, rel=1e-12)


def test_control_tran_line_is_halved_and_measures_are_not_tran_lines():
    text = deck(".control", "* tran 1u 2 0 1u in a comment", "tran 10u 225m 0 50u uic",
                "meas tran v_end find v(out) at=225m", ".endc")
    copy, old, new = halved_deck(text, "r.sp")
    assert (old, new) == ("50u", "25u")
    lines = copy.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert "tran 10u 225m 0 25u uic" in lines
    assert "meas tran v_end find v(out) at=225m" in lines
    assert max_step(lines, "r.sp") == ("25u", pytest.approx(25e-6))


def test_dot_tran_with_continuation():
    text = deck(".tran 1u 2", "+ 0 2e-4")
    copy, old, new = halved_deck(text, "r.sp")
    assert (old, new) == ("2e-4", "100u")
    assert ".tran 1u 2 0 100u" in copy.splitlines()
    assert "+ 0 2e-4" not in copy


@pytest.mark.parametrize("body, message", [
    ([".control", "meas tran x find v(out) at=1m", ".endc"], "no tran line"),
    (["tran 10u 2"], "gives no max step"),
    (["tran 10u 2 0 uic"], "gives no max step"),
    (["tran 10u 2 0 20u", "tran 10u 4 0 20u"], "2 tran lines"),
    (["tran 10u 2 0 {tmax}"], "is not a number"),
])
def test_decks_that_cannot_be_halved_fail(body, message):
    with pytest.raises(SweepError, match=message):
        halved_deck(deck(*body), "r.sp")


# ---- configuration copy ----------------------------------------------------------------------

def test_copy_points_only_the_named_benches_at_the_halved_decks(tmp_path):
    copy = prepare(ROOT / CONFIG, ["rc"], tmp_path, ROOT)
    original = tomllib.loads((ROOT / CONFIG).read_text())
    changed = tomllib.loads(copy.read_text())
    decks = {b["name"]: b["deck"] for b in changed["bench"]}
    assert decks["rc"] == str(tmp_path.resolve() / "decks" / "rc.sp")
    assert decks["rc_fine"] == "tests/cases/sweeps/step_crossing/benches/rc_fine.sp"
    changed["bench"][0]["deck"] = original["bench"][0]["deck"]
    assert changed == original
    assert "tran 10u 5m 0 200u" in (tmp_path / "decks" / "rc.sp").read_text().splitlines()


def test_bench_missing_from_the_configuration_is_an_error(tmp_path):
    work = tmp_path / "work"
    result = sweep("run", "--config", str(CONFIG), "--bench", "rc", "--bench", "ripple",
                   "--work", str(work))
    assert result.returncode == 1
    assert "bench ripple is not in" in result.stderr
    assert not work.exists()


def test_bench_of_an_include_or_without_deck_is_an_error(tmp_path):
    (tmp_path / "limits.toml").write_text('[[bench]]\nname = "inc"\ndeck = "x.sp"\n')
    (tmp_path / "c.toml").write_text('include = "limits.toml"\n[[bench]]\nname = "cmd"\n'
                                     'command = "true"\n')
    with pytest.raises(SweepError, match="defined in a file that"):
        prepare(tmp_path / "c.toml", ["inc"], tmp_path / "w", tmp_path)
    with pytest.raises(SweepError, match="has no deck"):
        prepare(tmp_path / "c.toml", ["cmd"], tmp_path / "w", tmp_path)


def test_rewrite_that_would_touch_more_than_the_deck_is_refused():
    text = '[[bench]]\nname = "a"\ndeck = "a.sp"\n[[bench]]\nname = "b"\npost = "x"\n'
    with pytest.raises(SweepError, match="no single deck line"):
        redirected_config(text, {"b": "b2.sp"}, Path("c.toml"))
    assert 'deck = "a2.sp"' in redirected_config(text, {"a": "a2.sp"}, Path("c.toml"))


# ---- record to document ----------------------------------------------------------------------

@pytest.fixture
def work(tmp_path):
    # the halved decks and copy as the run step writes them, with signoff sim's stored output
    folder = tmp_path / "work"
    prepare(ROOT / CONFIG, ["rc", "rc_fine"], folder, ROOT)
    for name in ("base", "half"):
        for ext in ("out", "err", "json"):
            shutil.copy(CASE / "record" / f"{name}.{ext}", folder / f"{name}.{ext}")
    return folder


def test_known_record_gives_known_document(work):
    doc = work / "step-crossing.md"
    result = sweep("doc", "--config", str(CONFIG), *BENCH_ARGS, "--work", str(work),
                   "--doc", str(doc))
    assert result.returncode == 0, result.stderr
    lines = doc.read_text().splitlines()
    assert lines[0].startswith("# ")
    assert "generated by sweeps/step_crossing.py" in lines[0] and "make step-crossing" in lines[0]
    assert "| rc | tests/cases/sweeps/step_crossing/benches/rc.sp | 400u | 200u | " \
           "end, charge, peak, charge_slow |" in lines

    # typ, then slow; moves are half step less own step, margins the smaller distance
    typ, slow = lines.index("### 3.1 typ"), lines.index("### 3.2 slow")
    assert typ < lines.index("| end | rc.v_end_mv | >= 690 mV | 695.56 | 695.36 | -0.2 | 5.36 "
                             "| yes |") < slow
    assert typ < lines.index("| charge | rc.v_tau_mv | 400 to 460 mV | 440.11 | 442.15 | 2.04 "
                             "| 17.85 | no |") < slow
    assert "| fine_charge | rc_fine.v_tau_mv | 400 to 460 mV | 442.36 | 442.36 | 0 | 17.64 " \
           "| yes |" in lines
    assert lines.index("| end | rc.v_end_mv | >= 690 mV | 645.88 | 645.69 | -0.19 | -44.31 "
                       "| no: a run misses the row |") > slow
    assert "| charge | rc.v_tau_mv | 400 to 460 mV | 408.67 | 410.57 | 1.9 | 8.67 | no |" in lines

    # a row of one corner is compared there alone; an absent figure is listed
    assert "| charge_slow | rc.v_tau_mv | >= 380 mV | 408.67 | 410.57 | 1.9 | 28.67 | yes |" \
        in lines[slow:]
    assert not any(line.startswith("| charge_slow") for line in lines[typ:slow])
    assert "| peak | rc.v_peak_mv | <= 800 mV | absent | absent |  |  | not compared |" in lines
    assert "- rc at typ, half step: printed no v_peak_mv" in lines
    assert "4 failures" in result.stdout
    assert "The signoff sim call at the decks' own step took 1 s and the call at half the step " \
           "1 s." in lines


def test_deck_changed_since_the_run_is_refused(work):
    halved = work / "decks" / "rc.sp"
    halved.write_text(halved.read_text().replace("200u", "100u"))
    result = sweep("doc", "--config", str(CONFIG), *BENCH_ARGS, "--work", str(work),
                   "--doc", str(work / "d.md"))
    assert result.returncode == 1
    assert "the deck changed since the run" in result.stderr
    assert not (work / "d.md").exists()


def test_garbled_record_is_refused(work):
    (work / "half.json").write_text('{"command": ["signoff"], "exit": "one"}')
    result = sweep("doc", "--config", str(CONFIG), *BENCH_ARGS, "--work", str(work),
                   "--doc", str(work / "d.md"))
    assert result.returncode == 1 and "no command, exit status or run time" in result.stderr
