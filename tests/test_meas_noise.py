# ==============================================================================================
# tests/test_meas_noise.py: tests of meas.noise
# ==============================================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "meas"
K_B = 1.380649e-23
T_K = 300.15  # .temp 27


def figures(capsys, argv):
    rc = noise.main(argv)
    out, err = capsys.readouterr()
    return rc, dict((k, float(v)) for k, v in (line.split(" = ") for line in out.splitlines())), err


def write_density(path, freq, dens):
    with open(path, "w") as fh:
        for f, d in zip(freq, dens):
            fh.write(f" {f:.8e}  {d:.8e} \n")


def test_ngspice_white_plus_one_over_f2_known_answer(capsys):
    # tests/cases/meas/noise_rc.sp: S(f) = 4kT (R1 + R1^2/R2 + 1/(R2 (2 pi f C1)^2))
    r1, r2, c1 = 10e3, 1e6, 160e-9
    power = 4 * K_B * T_K * ((r1 + r1 ** 2 / r2) * (250 - 0.5)
                             + (1 / 0.5 - 1 / 250) / (r2 * (2 * math.pi * c1) ** 2))
    rc, fig, err = figures(capsys, ["--dir", str(CASES), "--file", "noise_rc.dat"])
    assert rc == 0, err
    assert fig["irn_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.01)


def test_white_noise_exact_with_band_edges_between_points():
    f = np.logspace(-1, 4, 36)  # 7 points a decade: neither 0.5 nor 250 Hz is a point
    fig = dict(noise.measure(f, np.full_like(f, 10e-9)))
    assert fig["irn_uvrms"] == pytest.approx(10e-9 * math.sqrt(249.5) * 1e6, rel=1e-9)


@pytest.mark.parametrize("exponent", [-1.0, -2.0, -0.5, 1.0])
def test_power_law_noise_is_integrated_exactly(exponent):
    # S(f) = S0 (f/1 Hz)^exponent, sampled at 3 points a decade
    f = np.logspace(-1, 4, 16)
    s0 = 1e-14
    dens = np.sqrt(s0 * f ** exponent)
    u = exponent + 1
    expect = s0 * math.log(250 / 0.5) if u == 0 else s0 * (250 ** u - 0.5 ** u) / u
    fig = dict(noise.measure(f, dens))
    assert fig["irn_uvrms"] == pytest.approx(math.sqrt(expect) * 1e6, rel=1e-9)


def test_band_edges_are_not_swapped_or_shifted():
    # a 1/f^2 density: the low edge dominates, so a wrong edge shows at once
    f = np.logspace(-1, 4, 51)
    dens = 1e-7 / f
    p = noise.integrate_powerlaw(f, dens ** 2, 0.5, 250)
    assert p == pytest.approx(1e-14 * (1 / 0.5 - 1 / 250), rel=1e-9)
    assert noise.integrate_powerlaw(f, dens ** 2, 1.0, 250) < 0.51 * p


def test_sweep_starting_above_band_fails(tmp_path, capsys):
    f = np.logspace(0, 4, 41)
    write_density(tmp_path / "noise.dat", f, np.full_like(f, 1e-8))
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert "does not cover 0.5-250 Hz" in err


def test_sweep_ending_below_band_fails():
    f = np.logspace(-1, 2.3, 34)
    with pytest.raises(MeasError, match="does not cover"):
        noise.measure(f, np.full_like(f, 1e-8))


def test_sweep_ending_within_print_rounding_of_the_edge_passes():
    f = np.array([0.5, 10.0, 249.9999999])
    fig = dict(noise.measure(f, np.full(3, 1e-8)))
    assert fig["irn_uvrms"] == pytest.approx(1e-8 * math.sqrt(249.5) * 1e6, rel=1e-6)


def test_zero_density_fails():
    f = np.logspace(-1, 4, 51)
    d = np.full_like(f, 1e-8)
    d[20] = 0.0
    with pytest.raises(MeasError, match="not positive"):
        noise.measure(f, d)


def test_missing_file_fails(tmp_path, capsys):
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert err.startswith("meas.noise: error: missing file") and err.count("\n") == 1


def test_garbled_file_fails(tmp_path, capsys):
    lines = (CASES / "noise_rc.dat").read_text().splitlines()
    lines[12] = lines[12].replace("e", "#", 1)
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert "line 13: not numeric" in err


def test_integrated_totals_plot_instead_of_spectrum_fails(tmp_path, capsys):
    # "wrdata noise.dat inoise_total" left in the integrated-noise plot writes one row:
    # onoise_total (that plot's scale), inoise_total (ngspice 45 output of a 1 k, 1 uF RC)
    (tmp_path / "noise.dat").write_text(" 6.23321460e-08  7.14035163e-07 \n")
    rc, fig, err = figures(capsys, ["--dir", str(tmp_path)])
    assert rc == 1 and fig == {}
    assert "1 data rows" in err


def test_name_option_names_the_figure(capsys):
    rc, fig, err = figures(capsys, ["--dir", str(CASES), "--file", "noise_rc.dat",
                                    "--name", "irn_devices_uvrms"])
    assert rc == 0, err
    assert list(fig) == ["irn_devices_uvrms"]
    rc, default, _ = figures(capsys, ["--dir", str(CASES), "--file", "noise_rc.dat"])
    assert default["irn_uvrms"] == fig["irn_devices_uvrms"]


def test_name_that_is_not_an_identifier_is_refused(capsys):
    with pytest.raises(SystemExit) as exc:
        noise.main(["--dir", str(CASES), "--file", "noise_rc.dat", "--name", "irn uvrms"])
    assert exc.value.code == 2
    assert "not a plain identifier" in capsys.readouterr().err
