# ==============================================================================================
# sweeps/crossings.py: block benches at the corner crossings
# ==============================================================================================

from __future__ import annotations

import argparse
import shutil
from pathlib import Path

from sweeps.simlog import (SweepError, corners, describe_passives, is_met, main_guard,
                           netlist_sentence, number, own_corner_names, parse_sim_output,
                           read_config, read_logged, run_logged, short_paths, table,
                           verdict_where, write_document)

PROGRAM = "sweeps.crossings"
TARGET  = "make crossings"


# ---- arguments -------------------------------------------------------------------------------

def bench_argument(text: str) -> tuple[str, list[str]]:
    name, _, blocks = text.partition("=")
    if not name or not blocks:
        raise argparse.ArgumentTypeError(f"'{text}' is not BENCH=BLOCK,BLOCK")
    return name, blocks.split(",")


def parse_arguments() -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("step", choices=["run", "doc"])
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--bench", type=bench_argument, action="append", required=True,
                        help="BENCH=BLOCK,BLOCK: a bench and the blocks it exercises")
    parser.add_argument("--also", action="append", default=[],
                        help="an included corner to run beside the configuration's own")
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=float, default=3600.0)
    return parser.parse_args()


def corner_list(arguments: argparse.Namespace) -> tuple[list[str], dict[str, dict], set[str]]:
    tables = read_config(arguments.config, arguments.root)
    known = corners(tables)
    own = own_corner_names(tables)
    if not own:
        raise SweepError(f"{arguments.config} defines no corner of its own")
    for name in arguments.also:
        if name not in known:
            raise SweepError(f"corner {name} is not in {arguments.config} or its includes")
    names = arguments.also + [name for name in own if name not in arguments.also]
    return names, known, set(own)


# ---- run -------------------------------------------------------------------------------------

def run(arguments: argparse.Namespace) -> None:
    names, _, _ = corner_list(arguments)
    shutil.rmtree(arguments.record, ignore_errors=True)
    for bench, _ in arguments.bench:
        for corner in names:
            stem = arguments.record / bench / corner
            command = ["signoff", "sim", str(arguments.config), bench, "--corner", corner,
                       "--samples", "0", "-j", str(arguments.jobs), "--out", str(stem)]
            run_logged(command, stem, arguments.timeout)


# ---- document --------------------------------------------------------------------------------

def condition(corner: dict, where: str) -> tuple[str, str]:
    """VDD and temperature of a run, with the overrides that its 'where' names."""
    vdd, temp = corner["vdd"], corner["temp"]
    for item in where.split()[1:]:
        key, _, value = item.partition("=")
        if key == "vdd":
            vdd = number(value, f"override in '{where}'")
        elif key == "temp":
            temp = number(value, f"override in '{where}'")
    return f"{vdd:.2f}", f"{temp:g}"


def abridged(detail: str, failures: list[str]) -> str:
    """A row's detail without the message of a failed run that is listed already."""
    for failure in failures:
        if detail.endswith(failure):
            return detail[: -len(failure)].rstrip(", ") + " (the failed run above)"
    return detail


def bench_section(index: int, bench: str, names: list[str], known: dict[str, dict],
                  record: Path, root: Path,
                  netlists: list[str]) -> tuple[list[str], list[str], float]:
    """The figures and verdicts of one bench, its list of failures and its total run time."""
    calls, figure_names, row_names = [], [], []
    seconds = 0.0
    for corner in names:
        status, stdout, stderr = read_logged(record / bench / corner)
        seconds += status["seconds"]
        output = parse_sim_output(stdout, bench)
        calls.append((corner, status, output, stderr))
        netlists.append(output.netlists)
        for run in output.runs:
            figure_names += [name for name in run.figures if name not in figure_names]
        row_names += [v.row for v in output.verdicts if v.row not in row_names]

    figure_rows, verdict_rows, failures = [], [], []
    for corner, status, output, stderr in calls:
        setting = known[corner]
        problems = []
        if status["timed_out"]:
            problems.append(f"signoff sim timed out after {status['seconds']:g} s")
        runs = [run for run in output.runs if run.where.split()[:1] == [corner]]
        problems += [f"unread line: `{line}`" for line in output.unread]
        problems += [f"run at '{run.where}', which is not this corner"
                     for run in output.runs if run not in runs]
        if not any(run.where == corner for run in runs):
            problems.append(f"no figure printed at {corner}")
            figure_rows.append([corner, setting["process"], *condition(setting, corner),
                                describe_passives(setting), "failed"]
                               + ["failed"] * len(figure_names))
        for run in sorted(runs, key=lambda run: run.where != corner):
            vdd, temp = condition(setting, run.where)
            row = [run.where, setting["process"], vdd, temp, describe_passives(setting)]
            if run.failure:
                problems.append(f"run at {run.where} failed: {short_paths(run.failure, root)}")
                figure_rows.append(row + ["failed"] + ["failed"] * len(figure_names))
                continue
            absent = [name for name in figure_names if name not in run.figures]
            problems += [f"run at {run.where} printed no {name}" for name in absent]
            figure_rows.append(row + ["ok"] + [run.figures.get(name, "absent")
                                               for name in figure_names])

        failed = [run.failure for run in runs if run.failure]
        verdicts = {v.row: v for v in output.verdicts}
        cells = []
        for name in row_names:
            verdict = verdicts.get(name)
            if verdict is None:
                problems.append(f"row {name}: no verdict printed")
                cells.append("not printed")
                continue
            cells.append(verdict.verdict)
            if verdict_where(verdict).split(" ")[0] not in ("", corner):
                problems.append(f"row {name}: verdict names another corner ({verdict.detail})")
            if not is_met(verdict):
                problems.append(f"row {name}, {verdict.verdict}: "
                                f"{short_paths(abridged(verdict.detail, failed), root)}")
        verdict_rows.append([corner] + cells)

        if problems:
            failures.append(f"- {bench} at {corner} (signoff sim exit status {status['exit']}):")
            failures += [f"  - {problem}" for problem in problems]
            failures += [f"  - stderr: `{short_paths(line, root)}`"
                         for line in stderr.splitlines()[-5:] if line.strip()]

    lines = [f"### 3.{index} {bench}", "",
             f"The figures that {bench} printed at each corner are listed below. A run that "
             "failed, or printed no figures, is marked failed."]
    overrides = sorted({" ".join(row[0].split()[1:]) for row in figure_rows
                        if len(row[0].split()) > 1})
    if overrides:
        lines[-1] += (f" A run named with a setting after its corner ({', '.join(overrides)}) "
                      "belongs to a row that has conditions of its own, taken at that corner.")
    lines.append("")
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Res/cap", "Run"]
                   + figure_names, figure_rows)
    lines += ["", f"The verdicts on the rows of {bench} are given below as signoff sim "
              "printed them.", ""]
    lines += table(["Corner"] + row_names, verdict_rows) if row_names \
        else ["No row of this bench was judged."]
    lines.append("")
    return lines, failures, seconds


def document(arguments: argparse.Namespace) -> tuple[list[str], int]:
    names, known, own = corner_list(arguments)
    tables = read_config(arguments.config, arguments.root)
    root = arguments.root

    sections, failures, times, netlists = [], [], {}, []
    for index, (bench, _) in enumerate(arguments.bench, start=1):
        lines, bench_failures, seconds = bench_section(index, bench, names, known,
                                                       arguments.record, root, netlists)
        sections += lines
        failures += bench_failures
        times[bench] = seconds

    corner_rows = []
    for name in names:
        corner = known[name]
        vdd18 = corner.get("params", {}).get("vdd18")
        corner_rows.append([name, corner["process"], f"{corner['vdd']:.2f}",
                            f"{vdd18:.2f}" if vdd18 is not None else "not set",
                            f"{corner['temp']:g}", describe_passives(corner),
                            "crossing" if name in own else "included"])
    bench_rows = [[bench, ", ".join(blocks), str(len(names)), f"{times[bench]:.0f}"]
                  for bench, blocks in arguments.bench]

    config = short_paths(str(arguments.config.resolve()), root)
    lines = [f"# Corner crossings (generated by sweeps/crossings.py through {TARGET}; "
             "do not edit)", "",
             "Each block of the channel was simulated once, with its shortest bench, at the "
             "crossings of process, supply, temperature and passives that the specification's "
             f"ranges allow, by `signoff sim {config} BENCH --corner NAME --samples 0`, with "
             f"no mismatch. {netlist_sentence(netlists)}", "",
             "## 1. Corners", "",
             f"The crossings are defined in {config}. A corner of the configuration that it "
             "includes is run beside them where it completes a pair.", ""]
    lines += table(["Corner", "Process", "VDD (V)", "VDD18 (V)", "Temperature (C)", "Res/cap",
                    "Source"], corner_rows)
    lines += ["", "## 2. Benches", "",
              "Each bench exercises the blocks below. Its run time is the sum over its "
              "signoff sim calls, one for each corner.", ""]
    lines += table(["Bench", "Blocks", "Corners", "Run time (s)"], bench_rows)
    others = [bench["name"] for part in tables for bench in part.get("bench", [])
              if bench["name"] not in dict(arguments.bench)]
    if others:
        lines += ["", f"The other benches of the configuration ({', '.join(others)}) were not "
                  "run at the crossings."]
    lines += ["", "## 3. Figures and verdicts", ""] + sections
    lines += ["## 4. Failed runs and missed rows", ""]
    if failures:
        lines += ["Every call with a failed run, a missing figure or a row that was not met is "
                  "listed below, as signoff sim printed it.", ""] + failures
    else:
        lines.append("Every run printed its figures and every row was met.")
    calls = sum(line.startswith("- ") for line in failures)
    return lines, calls


# ---- main ------------------------------------------------------------------------------------

def main() -> None:
    arguments = parse_arguments()
    if arguments.step == "run":
        run(arguments)
        return
    if arguments.doc is None:
        raise SweepError("the doc step needs --doc")
    lines, calls = document(arguments)
    write_document(arguments.doc, lines)
    print(f"{PROGRAM}: wrote {arguments.doc}; {calls} calls with a failure or a missed row")


if __name__ == "__main__":
    main_guard(main, PROGRAM)
