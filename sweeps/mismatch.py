# ==============================================================================================
# sweeps/mismatch.py: spread of func and wake over mismatch samples
# ==============================================================================================

from __future__ import annotations

import argparse
import math
import re
import shutil
import statistics
from pathlib import Path

from sweeps.simlog import (SweepError, corners, describe_passives, main_guard,
                           netlist_sentence, number, parse_sim_output, read_config, read_logged,
                           run_logged, short_paths, table, write_document)

PROGRAM     = "sweeps.mismatch"
TARGET      = "make mismatch"
LOG_FIGURE  = re.compile(r"^[ \t]*([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)
DECK_SEED   = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)

# signoff prints a spread with five significant digits and its sigma with three
SPREAD_RTOL = 2e-4
SIGMA_RTOL  = 6e-3


# ---- arguments -------------------------------------------------------------------------------

def figure_argument(text: str) -> tuple[str, str]:
    bench, _, pattern = text.partition("=")
    if not bench or not pattern:
        raise argparse.ArgumentTypeError(f"'{text}' is not BENCH=FIGURE or BENCH=PREFIX*")
    return bench, pattern


def parse_arguments() -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("step", choices=["run", "doc"])
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--figure", type=figure_argument, action="append", required=True,
                        help="BENCH=FIGURE, or BENCH=PREFIX* for every figure so named")
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=float, default=7200.0)
    arguments = parser.parse_args()
    if arguments.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")
    return arguments


def bench_names(arguments: argparse.Namespace) -> list[str]:
    names = []
    for bench, _ in arguments.figure:
        if bench not in names:
            names.append(bench)
    return names


# ---- run -------------------------------------------------------------------------------------

def run(arguments: argparse.Namespace) -> None:
    shutil.rmtree(arguments.record, ignore_errors=True)
    for bench in bench_names(arguments):
        stem = arguments.record / bench
        command = ["signoff", "sim", str(arguments.config), bench, "--corner", arguments.corner,
                   "--samples", str(arguments.samples), "-j", str(arguments.jobs),
                   "--out", str(stem)]
        run_logged(command, stem, arguments.timeout)


# ---- reading ---------------------------------------------------------------------------------

def matches(name: str, pattern: str) -> bool:
    return name.startswith(pattern[:-1]) if pattern.endswith("*") else name == pattern


def sample_figures(folder: Path, names: list[str]) -> tuple[dict[str, str], str]:
    """The named figures that one sample's deck and post script printed, and its seed."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise SweepError(f"sample {folder}: no run.log")
    printed: dict[str, set[str]] = {}
    for log in logs:
        if log.is_file():
            for match in LOG_FIGURE.finditer(log.read_text(errors="replace")):
                printed.setdefault(match.group(1), set()).add(match.group(2))
    figures = {}
    for name in names:
        values = printed.get(name, set())
        if not values:
            raise SweepError(f"sample {folder}: figure {name} is absent")
        if len(values) > 1:
            raise SweepError(f"sample {folder}: figure {name} printed as {sorted(values)}")
        figures[name] = values.pop()
        number(figures[name], f"sample {folder}, {name}")
    try:
        seed = DECK_SEED.search((folder / "run.sp").read_text())
    except OSError as error:
        raise SweepError(f"sample {folder}: {error}") from None
    if not seed:
        raise SweepError(f"sample {folder}: its deck sets no seed")
    return figures, seed.group(1)


def read_bench(arguments: argparse.Namespace, bench: str) -> dict:
    stem = arguments.record / bench
    status, stdout, stderr = read_logged(stem)
    command = " ".join(status["command"])
    if status["timed_out"]:
        raise SweepError(f"{command}: timed out after {status['seconds']:g} s")
    if status["exit"] not in (0, 1):
        tail = " / ".join(stderr.strip().splitlines()[-3:])
        raise SweepError(f"{command}: exit status {status['exit']}"
                         + (f": {tail}" if tail else ""))

    output = parse_sim_output(stdout, bench)
    if output.unread:
        raise SweepError(f"{stem}.out: unread line '{output.unread[0]}'")
    corner = arguments.corner
    nominal = [run for run in output.runs if run.where == corner]
    if len(nominal) != 1 or nominal[0].failure:
        reason = nominal[0].failure if nominal else "no figures printed"
        raise SweepError(f"{bench} at {corner}, nominal run: {reason}")
    spread = output.spreads.get(corner)
    if spread is None:
        raise SweepError(f"{bench} at {corner}: no mismatch spread printed")

    names = []
    for figure_bench, pattern in arguments.figure:
        if figure_bench != bench:
            continue
        found = [name for name in nominal[0].figures if matches(name, pattern)]
        if not found:
            raise SweepError(f"{bench} at {corner}: figure {pattern} is absent")
        names += [name for name in found if name not in names]

    folders = stem / "spec" / bench
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    present = []
    if folders.is_dir():
        for folder in folders.iterdir():
            match = pattern.match(folder.name)
            if match:
                present.append(int(match.group(1)))
    present.sort()
    wanted = list(range(1, arguments.samples + 1))
    if present != wanted:
        missing = sorted(set(wanted) - set(present))
        extra = sorted(set(present) - set(wanted))
        raise SweepError(f"{bench} at {corner}: samples missing {missing}, unexpected {extra}")

    samples = [sample_figures(folders / f"{corner}_sample_{k}", names) for k in wanted]
    statistics_of = {}
    for name in names:
        values = [number(figures[name], name) for figures, _ in samples]
        lowest, highest = min(values), max(values)
        sigma = statistics.stdev(values)
        if name not in spread:
            raise SweepError(f"{bench} at {corner}: no spread of {name} printed")
        printed = [number(text, f"spread of {name}") for text in spread[name]]
        if not (math.isclose(lowest, printed[0], rel_tol=SPREAD_RTOL, abs_tol=1e-12)
                and math.isclose(highest, printed[1], rel_tol=SPREAD_RTOL, abs_tol=1e-12)
                and math.isclose(sigma, printed[2], rel_tol=SIGMA_RTOL, abs_tol=1e-12)):
            raise SweepError(f"{bench} at {corner}, {name}: the samples give {lowest:.5g}.."
                             f"{highest:.5g} (sigma {sigma:.3g}), signoff printed "
                             f"{spread[name][0]}..{spread[name][1]} (sigma {spread[name][2]})")
        low_text = next(f[name] for f, _ in samples if number(f[name], name) == lowest)
        high_text = next(f[name] for f, _ in samples if number(f[name], name) == highest)
        statistics_of[name] = [nominal[0].figures[name], low_text, high_text,
                               f"{statistics.fmean(values):.4g}", f"{sigma:.3g}"]

    others = [run.where for run in output.runs if run.where != corner]
    others += [where for where in output.spreads if where != corner and where not in others]
    return {"bench": bench, "status": status, "names": names, "samples": samples,
            "statistics": statistics_of, "verdicts": output.verdicts, "others": others,
            "netlists": output.netlists}


def cores(command: list[str]) -> str:
    return command[command.index("-j") + 1] if "-j" in command[:-1] else "signoff's default"


# ---- document --------------------------------------------------------------------------------

def document(arguments: argparse.Namespace) -> list[str]:
    root = arguments.root
    setting = corners(read_config(arguments.config, root)).get(arguments.corner)
    if setting is None:
        raise SweepError(f"corner {arguments.corner} is not in {arguments.config}")
    benches = [read_bench(arguments, bench) for bench in bench_names(arguments)]

    config = short_paths(str(arguments.config.resolve()), root)
    passives = describe_passives(setting)
    where = (f"{arguments.corner} ({setting['process']}, {setting['vdd']:.2f} V, "
             f"{setting['temp']:g} C, res and cap {passives})")
    count = arguments.samples

    spread_rows = [[b["bench"], name] + b["statistics"][name] for b in benches
                   for name in b["names"]]

    seeds = [[seed for _, seed in b["samples"]] for b in benches]
    same_seed = all(column == seeds[0] for column in seeds)
    seed_header = ["Seed"] if same_seed else [f"Seed ({b['bench']})" for b in benches]
    sample_rows = []
    for k in range(count):
        row = [str(k + 1)] + ([seeds[0][k]] if same_seed else [column[k] for column in seeds])
        for b in benches:
            row += [b["samples"][k][0][name] for name in b["names"]]
        sample_rows.append(row)
    sample_header = ["Sample"] + seed_header + [f"{b['bench']} {name}" for b in benches
                                                for name in b["names"]]

    run_rows = [[b["bench"], f"`{short_paths(' '.join(b['status']['command']), root)}`",
                 cores(b["status"]["command"]), str(b["status"]["exit"]),
                 f"{b['status']['seconds']:.0f}"] for b in benches]

    names = " and ".join(b["bench"] for b in benches)
    lines = [f"# Mismatch spread at {arguments.corner} (generated by sweeps/mismatch.py "
             f"through {TARGET}; do not edit)", "",
             f"The benches {names} were run by `signoff sim {config}` at {where}, over "
             f"{count} fixed-seed mismatch samples and once without mismatch (the nominal run). "
             + netlist_sentence([b["netlists"] for b in benches]), "",
             "## 1. Spread", "",
             f"The spread of each figure over the {count} samples is given below. The nominal run "
             "is not among the samples, and sigma is the sample standard deviation (n - 1).", ""]
    lines += table(["Bench", "Figure", "Nominal", "Min", "Max", "Mean", "Sigma"], spread_rows)
    lines += ["", "## 2. Samples", "",
              "The figures of each sample follow, as its deck and post script printed them, with "
              "the seed that signoff set in its deck.", ""]
    lines += table(sample_header, sample_rows)
    lines += ["", "## 3. Runs", "",
              "Each bench was run once by the command below, one bench after the other.", ""]
    lines += table(["Bench", "Command", "Cores", "Exit status", "Run time (s)"], run_rows)
    for b in benches:
        if b["others"]:
            lines += ["", f"The same call also ran {b['bench']} at "
                      f"{', '.join(b['others'])}, for rows with conditions of their own. Those "
                      "runs are not part of the spread above."]
    lines += ["", "The rows were judged by signoff sim in these calls as follows.", ""]
    for b in benches:
        lines += [f"- {b['bench']}, row {v.row}: {v.verdict}: {short_paths(v.detail, root)}"
                  for v in b["verdicts"]]
    return lines


# ---- main ------------------------------------------------------------------------------------

def main() -> None:
    arguments = parse_arguments()
    if arguments.step == "run":
        run(arguments)
        return
    if arguments.doc is None:
        raise SweepError("the doc step needs --doc")
    write_document(arguments.doc, document(arguments))
    print(f"{PROGRAM}: wrote {arguments.doc}")


if __name__ == "__main__":
    main_guard(main, PROGRAM)
