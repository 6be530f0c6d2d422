# ==============================================================================================
# tests/test_model_fit.py: tests of model.fit
# ==============================================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# ---- open loop ----
def two_pole(f, a0, gbw, f2):
    f1 = gbw / a0
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def test_open_loop_known_answer():
    f = np.logspace(-2, 7, 181)
    got = fit.fit_open_loop(f, two_pole(f, 2.5e4, 48e3, 12e3), 2.2e-12)
    assert got["a0_ol"] == pytest.approx(2.5e4, rel=1e-3)
    assert got["gbw_hz"] == pytest.approx(48e3, rel=0.01)
    assert got["f2_hz"] == pytest.approx(12e3, rel=0.02)
    assert got["r_out"] == pytest.approx(1 / (2 * math.pi * 12e3 * 2.2e-12), rel=0.02)


def test_open_loop_doubled_gbw_is_seen():
    f = np.logspace(-2, 7, 181)
    one = fit.fit_open_loop(f, two_pole(f, 2.5e4, 48e3, 12e3), 2.2e-12)
    two = fit.fit_open_loop(f, two_pole(f, 2.5e4, 96e3, 12e3), 2.2e-12)
    assert two["gbw_hz"] / one["gbw_hz"] == pytest.approx(2.0, rel=0.02)


def test_open_loop_starting_past_the_pole_fails():
    f = np.logspace(2, 7, 101)
    with pytest.raises(fit.FitError, match="flat band"):
        fit.fit_open_loop(f, two_pole(f, 2.5e4, 48e3, 12e3), 2.2e-12)


# ---- Rs law ----
def test_rs_law_compressing_known_curve():
    v = np.linspace(-0.3, 0.3, 121)
    i = 3e-13 * np.tanh(v / 0.3) - 4e-15
    got = fit.fit_rs(v, i)
    assert got["i_az"] == pytest.approx(4e-15, rel=0.05)
    law = got["rs_it"] * np.tanh(v / got["rs_vt"]) + got["rs_is"] * np.sinh(v / got["rs_vs"])
    sel = np.abs(v) <= fit.RS_FIT_V
    assert np.max(np.abs(law[sel] - (i[sel] + 4e-15))) < 0.01 * 3e-13


def test_rs_law_growing_known_curve():
    v = np.linspace(-0.3, 0.3, 121)
    i = 1e-15 * np.sinh(v / 0.15)
    got = fit.fit_rs(v, i)
    law = got["rs_it"] * np.tanh(v / got["rs_vt"]) + got["rs_is"] * np.sinh(v / got["rs_vs"])
    sel = np.abs(v) <= fit.RS_FIT_V
    assert np.max(np.abs(law[sel] - i[sel])) < 0.01 * np.max(np.abs(i[sel]))


def test_rs_law_with_the_sign_swapped_fails():
    v = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(fit.FitError, match="rising"):
        fit.fit_rs(v, -1e-15 * np.sinh(v / 0.15))


# ---- logic transition ----
def test_logic_width_known_answer():
    v = np.linspace(0, 1.8, 901)
    out = 1.8 * 0.5 * (1 + np.tanh((v - 0.8) / 0.01))
    assert fit.logic_width(v, out, 1.8) == pytest.approx(0.01, rel=0.02)
    assert fit.logic_width(v, 1.8 - out, 1.8) == pytest.approx(0.01, rel=0.02)


def test_logic_width_of_a_stuck_output_fails():
    v = np.linspace(0, 1.8, 901)
    with pytest.raises(fit.FitError):
        fit.logic_width(v, np.full_like(v, 1.8), 1.8)


# ---- netlist reading, environment, include ----
def test_miller_sizes_from_netlist():
    got = fit.miller_sizes(str(CASES / "core_mim.spice"))
    assert got == {"cc": (12.0, 13.0), "cc2": (50.0, 50.0)}


def test_miller_sizes_missing_cc2_fails():
    with pytest.raises(fit.FitError, match="YC"):
        fit.miller_sizes(str(CASES / "core_no_cc2.spice"))


def test_corner_without_signoff_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD18"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(fit.FitError, match="not set"):
        fit.corner()


def test_unfilled_deck_field_fails():
    with pytest.raises(fit.FitError, match="@VDD@"):
        fit.fill("V1 a 0 @VDD@ @CIN@", {"CIN": 1e-12})


def test_include_interface(tmp_path):
    path = tmp_path / "channel_fit.inc"
    fit.write_include(path, {"cin_p": 2e-11, "a0": 2.5e4},
                      {"vdd": 0.7, "vdd18": 1.8, "netlist": "cells.spice"})
    text = path.read_text()
    assert ".subckt channel_fit VDD VSS LEADP LEADN OUT PD RST" in text
    assert "N1 VDD VSS LEADP LEADN OUT PD RST channel_va_fitted" in text
    assert ".model channel_va_fitted channel_va" in text
    assert f"pre_osdi {fit.OSDI}" in text
    assert "+ cin_p" in text and "+ a0" in text


def test_fit_writes_every_model_parameter():
    va = (ROOT / "model" / "channel.va").read_text()
    declared = re.findall(r"^\s*parameter\s+real\s+(\w+)", va, re.M)
    assert declared and sorted(declared) == sorted(fit.PARAM_NAMES)
