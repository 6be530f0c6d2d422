# ==============================================================================================
# model/fit.py: channel model fitted to its transistor blocks
# ==============================================================================================
# Runs from a signoff command bench whose cell lists core, fbnet, bias and swdrv: the corner comes
# from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDD18.

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.common import MeasError, read_wrdata  # noqa: E402

PROG = "model.fit"
DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "channel.osdi"

# ---- testbench drive of the block runs ------------------------------------------------------
BENCH_LOAD_F  = 2e-12         # front.inc's CLOAD + CSAMP
RS_SWEEP_V    = 0.3           # OUT swept this far either side of AZ
RS_FIT_V      = 0.2           # Rs law fitted over this span (OUT's swing budget is 150 mV)
RS_AC_HZ      = 1e-5          # where the Rs sweep has no DC solution: conductance here and at
RS_AC_TOL     = 0.01          # a tenth of it, the two within 1 %
WELL_STEP_V   = 0.02          # summing node stepped below VDD
AZ_STEP_V     = 0.01          # S4 stepped either side
SWING_SPAN_V  = 0.03          # INN swept this far either side of VDD
CLAMP_TEST_A  = 1e-6          # into OUT in power-down
OL_FIT_TOP    = 3.0           # open-loop fit ends this far below unity gain

# every parameter of channel_va, all written on the .model line
PARAM_NAMES = (
    "cin_p", "cin_n", "cf", "cp_p", "cp_n", "cs_vdd", "cs_vss",
    "rs_g", "rs_it", "rs_vt", "rs_is", "rs_vs", "i_az", "g_well", "g_pin", "g_az",
    "a0", "gm1", "cc", "cc_rst", "k_aux", "r_out", "out_lo", "out_hi",
    "vmid_ratio", "r_clamp", "i_active", "i_pd", "logic_th", "logic_width",
)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class FitError(Exception):
    """A block run or a fit that cannot be made."""


class NoDCSolution(FitError):
    """ngspice found no operating point and fell back to a transient one."""


# ==============================================================================================
# corner and deck runs
# ==============================================================================================

def corner() -> dict:
    """Files and supplies of the corner, from signoff's environment."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD18"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise FitError("not set: " + ", ".join(missing)
                       + " (run from a signoff command bench whose cell lists core, fbnet, bias, swdrv, ovl)")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[k]):
            raise FitError(f"{k} names no file: {os.environ[k]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd18 = float(os.environ["SIGNOFF_VDD18"])
    except ValueError:
        raise FitError("SIGNOFF_VDD or SIGNOFF_VDD18 is not a number") from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": vdd, "vdd18": vdd18}


def check_osdi() -> None:
    """The compiled model exists and is no older than its source."""
    if not OSDI.is_file():
        raise FitError(f"{OSDI} is missing: run make model")
    source = ROOT / "model" / "channel.va"
    if source.stat().st_mtime > OSDI.stat().st_mtime:
        raise FitError(f"{OSDI} is older than {source}: run make model")


def fill(text: str, fields: dict) -> str:
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise FitError(f"deck field(s) not filled: {', '.join(sorted(set(left)))}")
    return text


def run_deck(work: Path, name: str, fields: dict, corner_: dict, outputs: list[str],
             cells: bool = True, pre: str = "", dc_solved: bool = False) -> None:
    """Write WORK/NAME.sp (header, cells, model/decks/NAME.inc filled in) and run ngspice on it.

    dc_solved: the deck reads femtoampere currents from operating points, so ngspice's fallback
    to a transient operating point (whose currents are those of a circuit still charging) fails.
    """
    body = fill((DECKS / f"{name}.inc").read_text(), dict(fields, ROOT=ROOT))
    lines = [f"{name}: block run of model.fit", pre,
             f".include {corner_['header']}"]
    if cells:
        lines.append(f".include {corner_['netlist']}")
    lines += [body, ".end", ""]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines))
    (work / ".spiceinit").write_text(SPICEINIT)
    for out in outputs:
        (work / out).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / f"{name}.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    text = (work / f"{name}.log").read_text(errors="replace")
    errors = [ln for ln in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", ln)]
    if proc.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {proc.returncode}"
        raise FitError(f"{name}: ngspice failed ({first}); log in {work / (name + '.log')}")
    if dc_solved and "Transient op started" in text:
        raise NoDCSolution(f"{name}: no DC solution (ngspice fell back to a transient operating "
                       f"point); log in {work / (name + '.log')}")
    for out in outputs:
        if not (work / out).is_file():
            raise FitError(f"{name}: ngspice wrote no {out}; log in {work / (name + '.log')}")


def read_values(path: Path, names: list[str]) -> dict:
    """name = number lines written by a deck's echo."""
    values = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                raise FitError(f"{path.name}: {m.group(1)} is not a number: {m.group(2)!r}") from None
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise FitError(f"{path.name}: no value for {', '.join(missing)}")
    return values


def wrdata(path: Path, complex_values: bool = False):
    try:
        return read_wrdata(str(path), nvec=1, complex_values=complex_values)
    except MeasError as exc:
        raise FitError(str(exc)) from None


# ==============================================================================================
# fits
# ==============================================================================================

def fit_rs(v: np.ndarray, i: np.ndarray) -> dict:
    """Rs law I = it tanh(V/vt) + is sinh(V/vs), less a leakage at AZ, over |V| <= RS_FIT_V.

    The tanh term is the junctions' compression, the sinh term the channels' growth; both
    amplitudes are held non-negative so the law rises everywhere. Least squares over a grid of
    the two voltage scales.
    """
    sel = np.abs(v) <= RS_FIT_V + 1e-9
    v, i = v[sel], i[sel]
    if len(v) < 8:
        raise FitError(f"Rs sweep holds {len(v)} points within {RS_FIT_V} V")
    scale = float(np.max(np.abs(i)))
    if scale <= 0:
        raise FitError("Rs sweep: no current")
    grid = np.geomspace(0.02, 2.0, 60)
    best = None
    for vt in grid:
        for vs in grid:
            basis = np.stack([np.tanh(v / vt), np.sinh(v / vs), np.ones_like(v)], axis=1)
            coef, *_ = np.linalg.lstsq(basis / scale, i / scale, rcond=None)
            if coef[0] < 0 or coef[1] < 0:
                for drop in (0, 1):
                    keep = [k for k in range(3) if k != drop]
                    c2, *_ = np.linalg.lstsq(basis[:, keep] / scale, i / scale, rcond=None)
                    if c2[0] >= 0:
                        coef = np.zeros(3)
                        coef[keep] = c2
                        break
                else:
                    continue
            err = float(np.sqrt(np.mean((basis @ coef - i) ** 2)))
            if best is None or err < best[0]:
                best = (err, vt, vs, coef)
    if best is None:
        raise FitError("Rs law: no rising fit")
    err, vt, vs, (it, is_, c) = best
    if it <= 0 and is_ <= 0:
        raise FitError("Rs law: no rising fit")
    return {"rs_g": 0.0, "rs_it": float(it), "rs_vt": float(vt), "rs_is": float(is_),
            "rs_vs": float(vs), "i_az": float(-c), "rs_fit_rms_pct": 100.0 * err / scale}


def rs_small_signal(work: Path, corner_: dict) -> dict:
    """Rs as a linear law from its conductance at zero volts, ladder pinned (fbnet_rs_ac.inc).

    The tanh and sinh terms get no amplitude; their voltage scales are left at RS_SWEEP_V, where
    they do nothing.
    """
    vdd = corner_["vdd"]
    run_deck(work, "fbnet_rs_ac", {"VDD": vdd, "VDD18": corner_["vdd18"], "VCM": vdd / 2,
                                   "F_LO": RS_AC_HZ / 10, "F_HI": RS_AC_HZ},
             corner_, ["fbnet_rs_ac.txt"], dc_solved=True)
    got = read_values(work / "fbnet_rs_ac.txt", ["i_az0", "g_lo", "g_hi"])
    g_lo, g_hi = got["g_lo"], got["g_hi"]
    if g_lo <= 0 or abs(g_hi - g_lo) > RS_AC_TOL * g_lo:
        raise FitError(f"Rs at zero volts: {g_lo:.3g} S at {RS_AC_HZ / 10:g} Hz and {g_hi:.3g} S "
                       f"at {RS_AC_HZ:g} Hz differ: the ladder's capacitances still count")
    return {"rs_g": g_lo, "rs_it": 0.0, "rs_vt": RS_SWEEP_V, "rs_is": 0.0, "rs_vs": RS_SWEEP_V,
            "i_az": -got["i_az0"], "rs_fit_rms_pct": float("nan")}


def slope(x: np.ndarray, y: np.ndarray) -> float:
    return float(np.polyfit(x, y, 1)[0])


def fit_open_loop(f: np.ndarray, a: np.ndarray, load_f: float) -> dict:
    """A0, GBW and second pole of the core from its open-loop response.

    Least squares of 1/A = c0 + s/(2 pi GBW) + s^2 c2 from the first pole towards unity gain, the
    band around the channel's crossover where the closed-loop corner is set. A0 = 1/c0 is the
    gain of that band's two-pole fit: at the fast corner the core has a pole-zero pair below the
    first pole, and the fit takes the plateau above it. The band stops short of unity gain
    because the Miller zero and the higher poles bend the response there.
    """
    mag = np.abs(a)
    a_dc = float(mag[0])
    if np.angle(a[0], deg=True) < -10 or np.angle(a[0], deg=True) > 10:
        raise FitError(f"open loop: lowest sweep point {f[0]:.3g} Hz is not in the flat band "
                       f"(phase {np.angle(a[0], deg=True):.1f} deg)")
    below = np.flatnonzero(mag < a_dc / math.sqrt(2))
    unity = np.flatnonzero(mag < 1.0)
    if len(below) == 0 or len(unity) == 0:
        raise FitError("open loop: the sweep reaches neither the first pole nor unity gain")
    f1 = f[below[0]]
    fu = f[unity[0]]
    sel = (f >= f1) & (f <= fu / OL_FIT_TOP)
    if sel.sum() < 6:
        raise FitError("open loop: too few points between the first pole and unity gain")
    s = 2j * np.pi * f[sel]
    aa = a[sel]
    basis = np.stack([aa, aa * s, aa * s * s], axis=1)
    m = np.vstack([basis.real, basis.imag])
    b = np.concatenate([np.ones(len(aa)), np.zeros(len(aa))])
    (c0, c1, c2), *_ = np.linalg.lstsq(m, b, rcond=None)
    if c0 <= 0 or c1 <= 0 or c2 <= 0:
        raise FitError(f"open loop: fit gave non-physical coefficients ({c0:.3g}, {c1:.3g}, {c2:.3g})")
    a0 = 1.0 / c0
    gbw = 1.0 / (2 * math.pi * c1)
    # c0 + s (1/w1 + 1/w2)/A0 + s^2/(w1 w2 A0): w1 + w2 = c1/c2, w1 w2 = 1/(c2 A0)
    wsum = c1 / c2
    disc = wsum * wsum - 4.0 / (c2 * a0)
    if disc <= 0:
        raise FitError("open loop: fitted poles are complex")
    w2 = 0.5 * (wsum + math.sqrt(disc))
    return {"a0_ol": a0, "a_dc": a_dc, "gbw_hz": gbw, "f2_hz": w2 / (2 * math.pi),
            "r_out": 1.0 / (w2 * load_f), "f1_hz": float(f1), "fu_hz": float(fu)}


def clip_slope(vmid: float, lo: float, hi: float) -> float:
    """Small-signal slope of the model's output clip at VMID."""
    vc, vh = 0.5 * (hi + lo), 0.5 * (hi - lo)
    return 1.0 - math.tanh((vmid - vc) / vh) ** 2


def logic_width(v: np.ndarray, out: np.ndarray, vdd18: float) -> float:
    """tanh scale of a logic transfer from its 10 % and 90 % crossings."""
    lo, hi = 0.1 * vdd18, 0.9 * vdd18
    rising = out[-1] > out[0]
    y = out if rising else -out
    t_lo, t_hi = (lo, hi) if rising else (-hi, -lo)
    try:
        x_lo = float(np.interp(t_lo, y, v))
        x_hi = float(np.interp(t_hi, y, v))
    except ValueError:
        raise FitError("swdrv: transfer is not monotonic") from None
    if not (np.all(np.diff(y) >= -1e-6) and y[0] < t_lo and y[-1] > t_hi):
        raise FitError("swdrv: transfer does not cross 10 % and 90 % of vdd18 once")
    # 0.5 (1 + tanh(x/w)) runs from 10 % to 90 % over 2 atanh(0.8) w
    return abs(x_hi - x_lo) / (2 * math.atanh(0.8))


def miller_sizes(netlist: str) -> dict:
    """w and l of the MIMs from OUT to Y (Cc) and OUT to YC (Cc2).

    Read from the core's subcircuit (its extraction names them xota_y, xota_yc), else from the
    ota's (the schematic).
    """
    text = Path(netlist).read_text()
    for cell in ("core", "ota"):
        m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
        if m:
            sizes = mims_on_out(m.group(0))
            if sizes:
                break
    else:
        raise FitError("netlist holds no .subckt core or ota with MIMs on OUT")
    for key in ("cc", "cc2"):
        if key not in sizes:
            raise FitError(f"core netlist: no MIM from OUT to {'YC' if key == 'cc2' else 'Y'}")
    return sizes


def mims_on_out(body: str) -> dict:
    sizes = {}
    for line in body.splitlines():
        tok = line.split()
        if len(tok) < 4 or "cap_mim" not in line:
            continue
        nodes = {t.lower() for t in tok[1:3]}
        if "out" not in nodes:
            continue
        other = (nodes - {"out"}).pop()
        params = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
        if "w" not in params or "l" not in params:
            raise FitError(f"core MIM without w and l: {line.strip()}")
        key = "cc2" if other.endswith("yc") else "cc" if other.endswith("y") else None
        if key is None:
            continue
        if key in sizes:
            raise FitError(f"core netlist holds more than one {key} MIM")
        sizes[key] = (float(params["w"]), float(params["l"]))
    return sizes


# ==============================================================================================
# the fit
# ==============================================================================================

def fit(work: Path, corner_: dict) -> tuple[dict, dict]:
    """Runs the blocks and returns (model parameters, side figures)."""
    vdd, vdd18 = corner_["vdd"], corner_["vdd18"]
    vcm = vdd / 2
    side = {}

    # ---- fbnet: capacitors, reset switches, Rs and the summing node ----
    run_deck(work, "fbnet", {"VDD": vdd, "VDD18": vdd18, "VCM": vcm}, corner_, ["fbnet_caps.txt"])
    caps = read_values(work / "fbnet_caps.txt",
                       ["cin_p", "cin_n", "cnode_p", "cnode_n", "cf_n", "cs_vdd", "cs_vss"])
    run_deck(work, "fbnet_sw", {"VDD": vdd, "VDD18": vdd18, "VCM": vcm,
                                "WELL_LO": vdd - WELL_STEP_V,
                                "AZ_LO": vcm - AZ_STEP_V, "AZ_HI": vcm + AZ_STEP_V},
             corner_, ["fbnet_well.dat", "fbnet_pin.dat", "fbnet_az.dat"], dc_solved=True)
    v_p, (i_p,) = wrdata(work / "fbnet_pin.dat")
    v_a, (i_a,) = wrdata(work / "fbnet_az.dat")
    g_pin = abs(slope(v_p, i_p))
    g_az = abs(slope(v_a, i_a))
    if g_pin <= 0 or g_az <= 0:
        raise FitError("reset switches: no conductance measured")
    try:
        run_deck(work, "fbnet_rs", {"VDD": vdd, "VDD18": vdd18, "VCM": vcm,
                                    "RS_LO": vcm - RS_SWEEP_V, "RS_HI": vcm + RS_SWEEP_V},
                 corner_, ["fbnet_rs.dat"], dc_solved=True)
        v_out, (i_rs,) = wrdata(work / "fbnet_rs.dat")
        rs = fit_rs(v_out - vcm, i_rs)
        side["rs_curve_fitted"] = 1.0
    except NoDCSolution:
        # the slow corner: no curve, only the conductance at zero volts
        rs = rs_small_signal(work, corner_)
        side["rs_curve_fitted"] = 0.0
    v_w, (i_w,) = wrdata(work / "fbnet_well.dat")
    g_well = abs(slope(v_w, i_w))
    cf = caps["cf_n"]
    junction_p = caps["cnode_p"] - caps["cin_p"] - cf
    junction_n = caps["cnode_n"] - caps["cin_n"] - cf
    rms = rs.pop("rs_fit_rms_pct")
    if math.isfinite(rms):
        side["rs_fit_rms_pct"] = rms
    side["rs_ohm_at_0v"] = 1.0 / (rs["rs_g"] + rs["rs_it"] / rs["rs_vt"] + rs["rs_is"] / rs["rs_vs"])

    # ---- core's Miller capacitors, as drawn ----
    sizes = miller_sizes(corner_["netlist"])
    run_deck(work, "mim", {"CC_W": sizes["cc"][0], "CC_L": sizes["cc"][1],
                           "CC2_W": sizes["cc2"][0], "CC2_L": sizes["cc2"][1]},
             corner_, ["mim_caps.txt"], cells=False)
    mim = read_values(work / "mim_caps.txt", ["cc", "cc2"])

    # ---- core: open loop, aux pair, wells, swing ----
    fields = {"CIN": 0.5 * (caps["cin_p"] + caps["cin_n"]), "CF": cf, "VCM": vcm, "VDD": vdd,
              "SWING_LO": vdd - SWING_SPAN_V, "SWING_HI": vdd + SWING_SPAN_V}
    run_deck(work, "core_ol", fields, corner_, ["core_ol.dat", "core_aux.dat"])
    f_ol, (a_ol,) = wrdata(work / "core_ol.dat", complex_values=True)
    f_az, (a_az,) = wrdata(work / "core_aux.dat", complex_values=True)
    ol = fit_open_loop(f_ol, a_ol, BENCH_LOAD_F + cf)
    # same poles from AZ and from the wells: the ratio at the aux sweep's lowest point
    a_ol_at = np.interp(f_az[0], f_ol, a_ol.real) + 1j * np.interp(f_az[0], f_ol, a_ol.imag)
    k_aux = float(-(a_az[0] / a_ol_at).real)
    if k_aux <= 0:
        raise FitError(f"aux pair: OUT moves with AZ (ratio {k_aux:.3g}), expected against it")

    run_deck(work, "core_cl", fields, corner_, ["core_cp.txt"])
    cp = read_values(work / "core_cp.txt", ["cp_p", "cp_n", "gw_p", "gw_n"])
    if cp["gw_p"] < 0 or cp["gw_n"] < 0:
        raise FitError(f"core wells: negative conductance ({cp['gw_p']:.3g}, {cp['gw_n']:.3g} S) "
                       "at 10 mHz")

    run_deck(work, "core_dc", fields, corner_, ["core_dc.dat"])
    _, (v_swing,) = wrdata(work / "core_dc.dat")
    out_lo = float(v_swing.min())
    out_hi = float(vdd - v_swing.max())
    if not (0 <= out_lo < vcm and 0 <= out_hi < vdd - vcm):
        raise FitError(f"core swing limits {out_lo:.3g} V, VDD - {out_hi:.3g} V do not bracket VDD/2")

    # ---- channel: supply current, VMID, clamp ----
    run_deck(work, "channel_op", {"VCM": vcm, "VDD18": vdd18, "ICLAMP": CLAMP_TEST_A},
             corner_, ["channel_op.txt"], dc_solved=True)
    op = read_values(work / "channel_op.txt",
                     ["i_active", "vmid", "i_pd", "out_pd", "out_pd_test"])
    r_clamp = (op["out_pd_test"] - op["out_pd"]) / CLAMP_TEST_A
    if r_clamp <= 0:
        raise FitError("power-down clamp: OUT did not rise under the test current")
    vmid_ratio = op["vmid"] / vdd

    # ---- switch driver: logic transition ----
    run_deck(work, "swdrv", {"VDD18": vdd18, "VDD": vdd}, corner_, ["swdrv_dc.dat"])
    v_sw, (pd_t,) = wrdata(work / "swdrv_dc.dat")
    width = logic_width(v_sw, pd_t, vdd18)

    # ---- model parameters ----
    gain_slope = clip_slope(op["vmid"], out_lo, vdd - out_hi)
    cc = mim["cc"]
    gm1 = 2 * math.pi * ol["gbw_hz"] * cc / gain_slope
    params = {
        "cin_p": caps["cin_p"], "cin_n": caps["cin_n"], "cf": cf,
        "cp_p": cp["cp_p"] + junction_p, "cp_n": cp["cp_n"] + junction_n,
        "cs_vdd": caps["cs_vdd"], "cs_vss": caps["cs_vss"],
        "rs_g": rs["rs_g"], "rs_it": rs["rs_it"], "rs_vt": rs["rs_vt"], "rs_is": rs["rs_is"],
        "rs_vs": rs["rs_vs"],
        "i_az": rs["i_az"],
        "g_well": g_well + 0.5 * (cp["gw_p"] + cp["gw_n"]), "g_pin": g_pin, "g_az": g_az,
        "a0": ol["a0_ol"] / gain_slope, "gm1": gm1, "cc": cc, "cc_rst": mim["cc2"],
        "k_aux": k_aux, "r_out": ol["r_out"], "out_lo": out_lo, "out_hi": out_hi,
        "vmid_ratio": vmid_ratio, "r_clamp": r_clamp,
        "i_active": op["i_active"], "i_pd": op["i_pd"],
        "logic_th": vdd18 / 2, "logic_width": width,
    }
    if sorted(params) != sorted(PARAM_NAMES):
        raise FitError("fit and channel_va disagree on the parameters: "
                       + ", ".join(sorted(set(params) ^ set(PARAM_NAMES))))
    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} came out non-finite")
    for name in ("cp_p", "cp_n"):
        if params[name] < 0:
            raise FitError(f"{name} came out negative ({params[name]:.3g} F)")
    side.update({"core_a_dc_db": 20 * math.log10(ol["a_dc"]),
                 "core_a0_db": 20 * math.log10(ol["a0_ol"]), "core_gbw_hz": ol["gbw_hz"],
                 "core_f2_hz": ol["f2_hz"], "core_f1_hz": ol["f1_hz"]})
    return params, side


def write_include(path: Path, params: dict, corner_: dict) -> None:
    width = max(len(k) for k in params)
    lines = [
        "* " + "=" * 90,
        f"* {path.name}: channel model fitted at this corner (generated by model/fit.py)",
        "* " + "=" * 90,
        f"* vdd {corner_['vdd']:g} V, vdd18 {corner_['vdd18']:g} V; blocks from "
        f"{corner_['netlist']}",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        "",
        ".subckt channel_fit VDD VSS LEADP LEADN OUT PD RST",
        "N1 VDD VSS LEADP LEADN OUT PD RST channel_va_fitted",
        ".model channel_va_fitted channel_va",
    ]
    lines += [f"+ {k:<{width}} = {v:.9g}" for k, v in params.items()]
    lines += [".ends channel_fit", ""]
    path.write_text("\n".join(lines))


def signoff_dir() -> Path:
    """The run folder that signoff gives a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise FitError("SIGNOFF_DIR is not set or names no folder")
    return folder


def fit_into(out: Path, work: Path) -> tuple[dict, dict, dict]:
    """Fits at the corner signoff sets and writes the include: (corner, params, side figures)."""
    check_osdi()
    corner_ = corner()
    work.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    params, side = fit(work, corner_)
    write_include(out, params, corner_)
    return corner_, params, side


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog=PROG, description="Fit channel_va to the transistor blocks.")
    p.add_argument("--out", required=True, help="ngspice include to write (channel_fit.inc)")
    p.add_argument("--work", default=None, help="folder for the block runs (default: OUT's folder/fit)")
    p.add_argument("--quiet", action="store_true", help="print no parameters")
    args = p.parse_args(argv)
    out = Path(args.out).resolve()
    work = Path(args.work).resolve() if args.work else out.parent / "fit"
    try:
        _, params, side = fit_into(out, work)
    except FitError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    if not args.quiet:
        for name, value in list(params.items()) + list(side.items()):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
