# ==============================================================================================
# tests/test_model_va.py: compiled model against its own equations
# ==============================================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# ---- parameters of a test channel (not a fit) ----
PARAMS = {"cin_p": 20e-12, "cin_n": 20e-12, "cf": 0.2e-12, "cp_p": 1e-12, "cp_n": 2e-12,
          "a0": 3e4, "gm1": 1e-7, "cc": 0.35e-12, "r_out": 6e6, "out_lo": 0.01, "out_hi": 0.01,
          "vmid_ratio": 0.5, "logic_th": 0.9, "logic_width": 0.01,
          "rs_it": 3e-15, "rs_vt": 0.3, "rs_is": 1e-19, "rs_vs": 0.03, "i_az": 1e-16,
          "g_well": 4e-15}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("va") / "channel.osdi"
    proc = subprocess.run(["openvaf", str(ROOT / "model" / "channel.va"), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 0 and out.is_file(), proc.stdout + proc.stderr
    return out


def lead_gains(osdi, folder, params):
    """|OUT| at 10 Hz for 1 V on LEADP alone, then on LEADN alone."""
    model = " ".join(f"{k}={v:g}" for k, v in params.items())
    deck = folder / "gain.sp"
    deck.write_text(f"""model gain test
.control
pre_osdi {osdi}
.endc
VDD vdd 0 0.7
VPD pd 0 0
VRST rst 0 0
VP lp 0 dc 0.35 ac 1
VN ln 0 dc 0.35 ac 0
CL out 0 2p
N1 vdd 0 lp ln out pd rst chm
.model chm channel_va {model}
.control
ac lin 1 10 10
print mag(v(out))
alter VP acmag=0
alter VN acmag=1
ac lin 1 10 10
print mag(v(out))
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    values = [float(x) for x in re.findall(r"mag\(v\(out\)\)\s*=\s*(\S+)", proc.stdout)]
    assert proc.returncode == 0 and len(values) == 2, proc.stdout + proc.stderr
    return values


def test_lead_gains_follow_the_capacitors(osdi, tmp_path):
    g_p, g_n = lead_gains(osdi, tmp_path, PARAMS)
    p = PARAMS
    # loop: beta times the integrator's gain at 10 Hz (the output's load pole is far above)
    a = p["a0"] / (1 + 2j * math.pi * 10 * p["a0"] * p["cc"] / p["gm1"])
    loop = a * p["cf"] / (p["cin_n"] + p["cf"] + p["cp_n"])
    closed = abs(loop / (1 + loop))
    # LEADN: inverting, Cin/Cf; LEADP: Cin's divider on INP times the non-inverting gain
    want_n = p["cin_n"] / p["cf"] * closed
    want_p = (p["cin_p"] / (p["cin_p"] + p["cf"] + p["cp_p"])
              * (1 + (p["cin_n"] + p["cp_n"]) / p["cf"]) * closed)
    assert g_n == pytest.approx(want_n, rel=0.002)
    assert g_p == pytest.approx(want_p, rel=0.002)


@pytest.mark.parametrize("name, value", [("cp_p", 5e-12), ("cp_n", 5e-12), ("cin_p", 10e-12),
                                         ("cf", 0.4e-12), ("i_az", 0.0)])
def test_each_capacitor_where_it_belongs(osdi, tmp_path, name, value):
    params = dict(PARAMS, **{name: value})
    g_p, g_n = lead_gains(osdi, tmp_path, params)
    p = params
    a = p["a0"] / (1 + 2j * math.pi * 10 * p["a0"] * p["cc"] / p["gm1"])
    loop = a * p["cf"] / (p["cin_n"] + p["cf"] + p["cp_n"])
    closed = abs(loop / (1 + loop))
    want_p = (p["cin_p"] / (p["cin_p"] + p["cf"] + p["cp_p"])
              * (1 + (p["cin_n"] + p["cp_n"]) / p["cf"]) * closed)
    assert g_p == pytest.approx(want_p, rel=0.002)
    assert g_n == pytest.approx(p["cin_n"] / p["cf"] * closed, rel=0.002)
