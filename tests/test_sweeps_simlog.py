# ==============================================================================================
# tests/test_sweeps_simlog.py: logged runs and their records
# ==============================================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sweeps.simlog import SweepError, read_logged, run_logged  # noqa: E402


def test_run_is_recorded(tmp_path):
    stem = tmp_path / "bench" / "corner"
    command = [sys.executable, "-c", "import sys; print('x = 1'); sys.exit(3)"]
    run_logged(command, stem, timeout=60)
    status, stdout, stderr = read_logged(stem)
    assert status["exit"] == 3 and not status["timed_out"]
    assert status["command"] == command
    assert stdout == "x = 1\n" and stderr == ""


def test_time_out_ends_the_run_and_is_recorded(tmp_path):
    stem = tmp_path / "slow"
    command = [sys.executable, "-c", "import time; time.sleep(30)"]
    run_logged(command, stem, timeout=0.5)
    status, _, _ = read_logged(stem)
    assert status["timed_out"] and status["exit"] != 0
    assert status["seconds"] < 20


def test_missing_tool_fails(tmp_path):
    with pytest.raises(SweepError):
        run_logged(["no-such-tool-here"], tmp_path / "none", timeout=5)
