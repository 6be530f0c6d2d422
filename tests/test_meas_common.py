# ==============================================================================================
# tests/test_meas_common.py: wrdata reading and shared command-line behaviour
# ==============================================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.common import MeasError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"


def test_repeated_scale_layout_from_ngspice():
    t, vecs = read_wrdata(str(CASES / "settle_slowfirst.dat"))
    assert len(vecs) == 3
    assert t[0] == 0.0 and np.all(np.diff(t) > 0)


def test_single_scale_with_names_matches_repeated_layout():
    t1, v1 = read_wrdata(str(CASES / "settle_slowfirst.dat"), nvec=3)
    t2, v2 = read_wrdata(str(CASES / "settle_single.dat"), nvec=3)
    np.testing.assert_array_equal(t1, t2)
    for a, b in zip(v1, v2):
        np.testing.assert_array_equal(a, b)


def test_complex_vectors_from_ngspice():
    f, (v, i) = read_wrdata(str(CASES / "pm_fwd_v.dat"), nvec=2, complex_values=True)
    assert np.iscomplexobj(v) and np.iscomplexobj(i)
    # voltage injection of 1 V: |v(x)| is below 1 and the branch current is finite
    assert f[0] == 1.0 and np.all(np.abs(v) < 1.0)


def test_wrong_vector_count_is_refused():
    with pytest.raises(MeasError, match="columns, expected"):
        read_wrdata(str(CASES / "settle_slowfirst.dat"), nvec=2)


def test_missing_file(tmp_path):
    with pytest.raises(MeasError, match="missing file"):
        read_wrdata(str(tmp_path / "none.dat"))


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("\n\n", "no data rows"),
    (" 1.0 2.0\n 2.0 3.0 4.0\n", "line 2: 3 columns"),
    (" 1.0 2.0\n 2.0 x3.0\n", "line 2: not numeric"),
    (" 1.0 2.0\n 2.0 nan\n", "non-finite"),
    (" 1.0 2.0\n 2.0 inf\n", "non-finite"),
    (" 1.0 2.0\n", "1 data rows"),
    (" 1.0 2.0\n 1.0 3.0\n", "not strictly increasing"),
    (" 2.0 2.0\n 1.0 3.0\n", "not strictly increasing"),
])
def test_garbled_text_is_refused(tmp_path, text, message):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(MeasError, match=message):
        read_wrdata(str(p), nvec=1)


def test_binary_file_is_refused(tmp_path):
    p = tmp_path / "bad.dat"
    p.write_bytes(bytes(range(256)))
    with pytest.raises(MeasError):
        read_wrdata(str(p), nvec=1)


def test_signoff_dir_is_the_default_folder(tmp_path):
    (tmp_path / "ac_gain.dat").write_text((CASES / "f3db_bp.dat").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.f3db"], cwd=ROOT, env=env,
                       capture_output=True, text=True, check=False)
    assert r.returncode == 0, r.stderr
    names = [line.split(" = ")[0] for line in r.stdout.splitlines()]
    assert names == ["gain_10hz_db", "gain_100hz_db", "f3db_hz"]
    assert r.stderr == ""


def test_no_folder_given_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "meas.noise"], cwd=ROOT, env=env,
                       capture_output=True, text=True, check=False)
    assert r.returncode == 1
    assert r.stdout == ""
    assert r.stderr.strip() == "meas.noise: error: no data folder: set SIGNOFF_DIR or pass --dir"


@pytest.mark.parametrize("module, extra", [
    ("meas.f3db", []),
    ("meas.noise", []),
    ("meas.settle", ["--t-pd", "1e-3"]),
    ("meas.sinefit", ["--freq", "10", "--t0", "0.2", "--t1", "0.5"]),
    ("meas.pm", []),
])
def test_every_module_fails_cleanly_on_an_empty_folder(tmp_path, module, extra):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", module, *extra], cwd=ROOT, env=env,
                       capture_output=True, text=True, check=False)
    assert r.returncode == 1
    assert r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{module}: error: missing file")
