# ==============================================================================================
# tests/test_iq_meas.py: iq's measurement lines on known loads
# ==============================================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "iq"
NGSPICE = shutil.which("ngspice")

# tests/cases/iq/standin.inc: 0.7 V across 8.75 Mohm from VDD, beside front.inc's 5 nA bias
LOAD_NA = 0.7 / 8.75e6 * 1e9
BIAS_NA = 5.0


def run_case(tmp_path, name):
    assert NGSPICE is not None, "ngspice is not on PATH"
    # the benches' own ngspice settings (one thread, HSPICE compatibility)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    r = subprocess.run([NGSPICE, "-b", str(CASES / name)], cwd=tmp_path, capture_output=True,
                       text=True, check=False, stdin=subprocess.DEVNULL, timeout=120)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout + r.stderr


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
    assert len(found) == 1, f"{name}: {found!r}"
    return float(found[0])


def test_known_load_is_measured_without_the_bench_bias(tmp_path):
    out = run_case(tmp_path, "known_load.sp")
    active = figure(out, "i_active_na")
    # 90 nA if the bias were added, 160 or 40 for a factor of 2, -80 for a sign
    assert active == pytest.approx(LOAD_NA, rel=1e-3)
    assert figure(out, "i_bench_bias_na") == pytest.approx(BIAS_NA, rel=1e-3)


def test_window_past_the_run_prints_no_figure(tmp_path):
    out = run_case(tmp_path, "window_outside.sp")
    assert not re.search(r"^i_active_na\s*=", out, flags=re.M)
    assert not re.search(r"^i_bench_bias_na\s*=", out, flags=re.M)
    assert "iq_meas: error: the run ends at 0.002 s" in out
