# ==============================================================================================
# tests/test_meas_decks.py: stored test inputs match their decks' output
# ==============================================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.common import read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
DECKS = sorted(CASES.glob("*.sp"))
NGSPICE = shutil.which("ngspice")


def written_files(deck: Path) -> list[str]:
    return re.findall(r"^\s*wrdata\s+(\S+)", deck.read_text(), flags=re.M | re.I)


def test_every_stored_input_has_its_deck():
    made = {name for deck in DECKS for name in written_files(deck)}
    stored = {p.name for p in CASES.glob("*.dat")}
    assert stored == made


@pytest.mark.parametrize("deck", DECKS, ids=[d.stem for d in DECKS])
def test_deck_header_names_its_outputs(deck):
    title = deck.read_text().splitlines()[0]
    assert title.startswith(f"* {deck.name} writes ")
    for name in written_files(deck):
        assert name in title


@pytest.mark.parametrize("deck", DECKS, ids=[d.stem for d in DECKS])
def test_deck_reproduces_its_data(tmp_path, deck):
    assert NGSPICE is not None, "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(deck, tmp_path / deck.name)
    r = subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path, capture_output=True,
                       text=True, check=False, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    for name in written_files(deck):
        complex_values = name.startswith("pm_")
        t_new, v_new = read_wrdata(str(tmp_path / name), complex_values=complex_values)
        t_old, v_old = read_wrdata(str(CASES / name), complex_values=complex_values)
        np.testing.assert_allclose(t_new, t_old, rtol=1e-7, atol=0)
        assert len(v_new) == len(v_old)
        for a, b in zip(v_new, v_old):
            scale = float(np.max(np.abs(b)))
            np.testing.assert_allclose(a, b, rtol=1e-6, atol=1e-9 * scale)
