# ==============================================================================================
# tests/test_shot_noise.py: junction shot-noise sources on a stand-in
# ==============================================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402
from meas.common import read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
NGSPICE = shutil.which("ngspice")
Q_E = 1.602176634e-19
K_B = 1.380649e-23
T_K = 343.15       # .temp 70 in both cases
R_NODE = 1e6       # standin.inc: every net to ground
R_DEVICES = 10.0   # standin.inc: RW, weight 1

# standin.inc's weights: the input wells' sources go to VDD, AZ's to ground, so each reaches OUT
# with its net's weight; every Rs junction source sits across two nets (GJR1A across OUT, which
# the B source holds, and m1), reaching OUT with the difference of their weights
WELL_GAINS = [1, 2]
AZ_GAIN = 3
RS_GAINS = [1, 3 - 1, 3 - 1, 3 - 1]
# the Rs wells' sources go from m1 and m2 to ground
RSW_GAINS = [1, 1]


def run_case(tmp_path, name):
    assert NGSPICE is not None, "ngspice is not on PATH"
    # the benches' own ngspice settings (one thread, HSPICE compatibility)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    r = subprocess.run([NGSPICE, "-b", str(CASES / name)], cwd=tmp_path, capture_output=True,
                       text=True, check=False, stdin=subprocess.DEVNULL, timeout=120)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout + r.stderr


def expected_psd(well, az, rs, rsw):
    devices = 4 * K_B * T_K * R_DEVICES
    shot = R_NODE ** 2 * 2 * Q_E * (well * sum(g * g for g in WELL_GAINS)
                                    + az * AZ_GAIN ** 2
                                    + rs * sum(g * g for g in RS_GAINS)
                                    + rsw * sum(g * g for g in RSW_GAINS))
    return devices, devices + shot


def test_known_currents_give_their_noise(tmp_path):
    out = run_case(tmp_path, "known_currents.sp")
    for name, value in (("jshot_well_fa", 1000), ("jshot_az_fa", 250), ("jshot_rs_fa", 1000),
                        ("jshot_rsw_fa", 1000)):
        assert float(re.search(rf"^{name} = (\S+)", out, flags=re.M).group(1)) == value
    devices, total = expected_psd(1e-12, 0.25e-12, 1e-12, 1e-12)
    # the shot noise is 30 times the devices' here: a factor of 2 in any source shows
    assert total - devices > 30 * devices
    f, (dens,) = read_wrdata(str(tmp_path / "noise.dat"), nvec=1)
    assert f[0] == pytest.approx(0.1) and f[-1] == pytest.approx(1e4)
    for d in dens:
        assert d ** 2 == pytest.approx(total, rel=1e-5)
    _, (dens_dev,) = read_wrdata(str(tmp_path / "noise_devices.dat"), nvec=1)
    for d in dens_dev:
        assert d ** 2 == pytest.approx(devices, rel=1e-5)
    fig = dict(noise.measure(f, dens))
    assert fig["irn_uvrms"] == pytest.approx(math.sqrt(total * 249.5) * 1e6, rel=1e-5)


@pytest.mark.parametrize("dropped", ["well", "az", "rs", "rsw"])
def test_each_node_group_is_visible_in_the_total(dropped):
    currents = {"well": 1e-12, "az": 0.25e-12, "rs": 1e-12, "rsw": 1e-12}
    _, full = expected_psd(**currents)
    currents[dropped] = 0.0
    _, less = expected_psd(**currents)
    assert less < 0.93 * full


def test_negative_current_runs_no_noise(tmp_path, capsys):
    out = run_case(tmp_path, "negative_current.sp")
    assert "shot_noise: error: a shot-equivalent current is not positive" in out
    assert not (tmp_path / "noise.dat").exists()
    assert not (tmp_path / "noise_devices.dat").exists()
    assert noise.main(["--dir", str(tmp_path)]) == 1
    assert "missing file" in capsys.readouterr().err
