#!/usr/bin/env python3
# ==============================================================================================
# flow/seq_flow.py: the sequencer through the stock OpenROAD flow
# ==============================================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROG = "seq_flow"

# ---- settings ---------------------------------------------------------------------------------
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "seq.sdc"
STA_TCL  = ROOT / "flow" / "sta.tcl"
LIB_DIR  = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS  = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STAGE_PATH = "{kind}/sky130hd/seq/base"


class FlowError(Exception):
    pass


# ---- report parsing ---------------------------------------------------------------------------
def route_violations(metrics_text: str) -> int:
    """DRC errors left by detailed routing plus nets that break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as exc:
        raise FlowError(f"route metrics are not JSON ({exc.msg})") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics have no count {key}")
        total += value
    return total


STA_LINE = re.compile(r"^seq_sta: (endpoints|setup_slack|hold_slack) = (\S+)\s*$")


def sta_figures(log_text: str) -> dict:
    """Endpoint count and worst setup and hold slack (ns) from one run of sta.tcl."""
    found = {}
    for line in log_text.splitlines():
        match = STA_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is {text}: nothing was timed")
        found[name] = value
    for name in ("endpoints", "setup_slack", "hold_slack"):
        if name not in found:
            raise FlowError(f"timing log has no {name}")
    if found["endpoints"] < 1:
        raise FlowError("no timing endpoints")
    return found


def worst(per_corner: dict) -> tuple:
    """Worst setup and worst hold slack over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    setup = min(figures["setup_slack"] for figures in per_corner.values())
    hold = min(figures["hold_slack"] for figures in per_corner.values())
    return setup, hold


# ---- tool runs --------------------------------------------------------------------------------
def run_logged(command: list, log: Path, env: dict, cwd: Path | None = None) -> str:
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")
    return text


def tool_env() -> dict:
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"${name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    env["SEQ_ROOT"] = str(ROOT)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_flow(work: Path, target: str, env: dict) -> None:
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", target]
    run_logged(command, work / f"make_{target}.log", env)


def synthesise(work: Path, env: dict) -> Path:
    run_flow(work, "synth", env)
    netlist = work / STAGE_PATH.format(kind="results") / "1_2_yosys.v"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise FlowError(f"synthesis left no netlist {netlist}")
    return netlist


def time_corner(work: Path, corner: str, env: dict) -> dict:
    results = work / STAGE_PATH.format(kind="results")
    lib = Path(env["PDK_ROOT"]) / LIB_DIR / CORNERS[corner]
    for path in (results / "6_final.odb", results / "6_final.spef", lib):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    sta_env = dict(env, SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"),
                   SEQ_SDC=str(SDC), SEQ_LIB=str(lib))
    log = work / f"sta_{corner}.log"
    text = run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_TCL)],
                      log, sta_env)
    return sta_figures(text)


# ---- main -------------------------------------------------------------------------------------
def default_work() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=PROG, description="sequencer through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, default=None,
                        help="flow folder, emptied first (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--synth-only", action="store_true",
                        help="stop after synthesis and print the netlist's path")
    args = parser.parse_args(argv)
    work = (args.work or default_work()).resolve()

    try:
        env = tool_env()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        if args.synth_only:
            print(synthesise(work, env))
            return 0

        run_flow(work, "finish", env)
        metrics = work / STAGE_PATH.format(kind="logs") / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"missing {metrics}")
        violations = route_violations(metrics.read_text())

        per_corner = {corner: time_corner(work, corner, env) for corner in CORNERS}
        setup, hold = worst(per_corner)
    except (FlowError, OSError) as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1

    for corner, figures in per_corner.items():
        print(f"# {corner}: setup {figures['setup_slack']:.4f} ns, hold {figures['hold_slack']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
