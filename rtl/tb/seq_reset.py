#!/usr/bin/env python3
# ==============================================================================================
# rtl/tb/seq_reset.py: Icarus reset test on the RTL and the netlist
# ==============================================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PROG = "seq_reset"

# ---- sources ----------------------------------------------------------------------------------
TESTBENCH  = ROOT / "rtl" / "tb" / "seq_reset_tb.sv"
RTL        = ROOT / "rtl" / "seq.sv"
FLOW       = ROOT / "flow" / "seq_flow.py"
CELL_DIR   = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
# FUNCTIONAL picks the cells' zero-timing models; UNIT_DELAY gives each cell 1 ns.
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


class ResetError(Exception):
    pass


# ---- log parsing ------------------------------------------------------------------------------
TB_LINE = re.compile(r"^seq_reset_tb: (known_before_pd|samples|unknown_samples|unknown_outputs)"
                     r" = (\d+)\s*$")


def tb_figures(log_text: str) -> dict:
    """Counts that seq_reset_tb printed; fails unless the run started from X and finished."""
    found = {}
    for line in log_text.splitlines():
        match = TB_LINE.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise ResetError(f"{name} printed twice")
            found[name] = int(value)
    for name in ("known_before_pd", "samples", "unknown_samples", "unknown_outputs"):
        if name not in found:
            raise ResetError(f"testbench log has no {name}")
    if found["known_before_pd"] != 0:
        raise ResetError("an output was already known before PD rose, so the run did not start "
                         "from X")
    if found["samples"] < 1:
        raise ResetError("the testbench took no samples")
    if found["unknown_outputs"] != (1 if found["unknown_samples"] else 0):
        raise ResetError("unknown_outputs disagrees with unknown_samples")
    return found


# ---- runs -------------------------------------------------------------------------------------
def simulate(name: str, sources: list, defines: tuple, work: Path) -> dict:
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines,
                   "-s", "seq_reset_tb", "-o", str(image), *map(str, sources)]
    with open(log, "w") as handle:
        result = subprocess.run(compile_cmd, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise ResetError(f"{name}: iverilog exited with {result.returncode}; see {log}")
        handle.flush()
        result = subprocess.run(["vvp", "-n", str(image)], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ResetError(f"{name}: vvp exited with {result.returncode}; see {log}")
    return tb_figures(text)


def synthesise(work: Path) -> Path:
    flow_work = work / "synth"
    result = subprocess.run([sys.executable, str(FLOW), "--synth-only", "--work", str(flow_work)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetError(f"synthesis failed: {result.stderr.strip()}")
    netlist = Path(result.stdout.strip().splitlines()[-1]) if result.stdout.strip() else None
    if netlist is None or not netlist.is_file():
        raise ResetError("synthesis printed no netlist")
    return netlist


# ---- main -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=PROG, description="Icarus reset test of the sequencer")
    parser.add_argument("--work", type=Path, default=None,
                        help="work folder, emptied first (default: $SIGNOFF_DIR/reset or build/reset)")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = args.work or (Path(signoff_dir) / "reset" if signoff_dir else ROOT / "build" / "reset")

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetError(f"{tool} not found")
        if not os.environ.get("PDK_ROOT"):
            raise ResetError("$PDK_ROOT is not set")
        cells = [Path(os.environ["PDK_ROOT"]) / CELL_DIR / name for name in CELL_FILES]
        for path in cells:
            if not path.is_file():
                raise ResetError(f"missing cell models {path}")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        rtl = simulate("rtl", [TESTBENCH, RTL], (), work)
        netlist = synthesise(work)
        gates = simulate("netlist", [TESTBENCH, netlist, *cells], CELL_DEFINES, work)
    except (ResetError, OSError) as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1

    for name, figures in (("rtl", rtl), ("netlist", gates)):
        print(f"# {name}: {figures['unknown_samples']} of {figures['samples']} samples unknown")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
