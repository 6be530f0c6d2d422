# ==============================================================================================
# sweeps/step_crossing.py: long transients again at half their largest step
# ==============================================================================================

from __future__ import annotations

import argparse
import re
import shutil
import tomllib
from pathlib import Path

from sweeps.simlog import (SweepError, main_guard, netlist_sentence, number, parse_sim_output,
                           read_config, read_logged, run_logged, short_paths, table,
                           write_document)

PROGRAM = "sweeps.step_crossing"
TARGET  = "make step-crossing"

SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")
SUFFIXES     = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "g": 1e9, "t": 1e12}
HEADER       = re.compile(r"^\s*\[")
BENCH_HEADER = re.compile(r"^\s*\[\[\s*bench\s*\]\]\s*(#.*)?$")
NAME_LINE    = re.compile(r'^\s*name\s*=\s*"([^"]*)"')
DECK_LINE    = re.compile(r'^(\s*deck\s*=\s*)"[^"]*"(.*)$', re.DOTALL)
RUNS         = ("base", "half")


# ---- decks -----------------------------------------------------------------------------------

def spice_value(token: str) -> float:
    """A SPICE number with its scale suffix (50u, 2e4, 1meg); units after it are ignored."""
    match = SPICE_NUMBER.match(token)
    if not match:
        raise ValueError(token)
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SUFFIXES.get(suffix[:1], 1.0)


def spice_text(value: float) -> str:
    """A value in seconds written with a SPICE scale suffix (25u, 1.25m)."""
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"),
                          (1.0, ""), (1e3, "k")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def statements(lines: list[str]) -> list[tuple[int, int, str]]:
    """(first line, last line, text) of each statement after the title, continuations joined."""
    found: list[tuple[int, int, str]] = []
    for index, line in enumerate(lines[1:], start=1):
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + text[1:].strip())
            continue
        found.append((index, index, text))
    return found


def tran_statement(lines: list[str], deck: str) -> tuple[int, int, list[str]]:
    trans = [(first, last, text.split()) for first, last, text in statements(lines)
             if text.split()[0].lower() in ("tran", ".tran")]
    if not trans:
        raise SweepError(f"{deck}: no tran line")
    if len(trans) > 1:
        where = ", ".join(str(first + 1) for first, _, _ in trans)
        raise SweepError(f"{deck}: {len(trans)} tran lines (lines {where}); a deck must hold one")
    return trans[0]


def max_step(lines: list[str], deck: str) -> tuple[str, float]:
    """The tran line's largest step, as written and in seconds."""
    first, _, tokens = tran_statement(lines, deck)
    if len(tokens) < 5 or tokens[4].lower() == "uic":
        raise SweepError(f"{deck}: line {first + 1}, '{' '.join(tokens)}', gives no max step")
    try:
        return tokens[4], spice_value(tokens[4])
    except ValueError:
        raise SweepError(f"{deck}: line {first + 1}: max step '{tokens[4]}' is not a "
                         "number") from None


def halved_deck(text: str, deck: str) -> tuple[str, str, str]:
    """The deck with its tran line's largest step halved: (text, old step, new step)."""
    lines = text.splitlines()
    old, seconds = max_step(lines, deck)
    first, last, tokens = tran_statement(lines, deck)
    new = spice_text(seconds / 2)
    tokens[4] = new
    indent = lines[first][: len(lines[first]) - len(lines[first].lstrip())]
    lines[first: last + 1] = [f"{indent}* largest step halved from {old} by {PROGRAM}",
                              indent + " ".join(tokens)]
    return "\n".join(lines) + "\n", old, new


# ---- configuration ---------------------------------------------------------------------------

def bench_table(tables: list[dict], config: Path, bench: str) -> dict:
    for index, part in enumerate(tables):
        for entry in part.get("bench", []):
            if entry.get("name") == bench:
                if index:
                    raise SweepError(f"bench {bench} is defined in a file that {config} "
                                     "includes; only the configuration's own benches can be "
                                     "pointed at a copy")
                if "deck" not in entry:
                    raise SweepError(f"bench {bench} of {config} has no deck")
                return entry
    raise SweepError(f"bench {bench} is not in {config} or its includes")


def redirected_config(text: str, decks: dict[str, str], config: Path) -> str:
    """The configuration's text with each named bench's deck line pointing at a new path."""
    lines = text.splitlines(keepends=True)
    starts = [i for i, line in enumerate(lines) if HEADER.match(line)] + [len(lines)]
    done = set()
    for start, end in zip(starts, starts[1:]):
        if not BENCH_HEADER.match(lines[start]):
            continue
        block = range(start + 1, end)
        names = [NAME_LINE.match(lines[i]).group(1) for i in block if NAME_LINE.match(lines[i])]
        if len(names) != 1 or names[0] not in decks:
            continue
        deck_lines = [i for i in block if DECK_LINE.match(lines[i])]
        if len(deck_lines) != 1:
            raise SweepError(f"{config}: bench {names[0]} has no single deck line to rewrite")
        i = deck_lines[0]
        match = DECK_LINE.match(lines[i])
        lines[i] = f'{match.group(1)}"{decks[names[0]]}"{match.group(2)}'
        done.add(names[0])
    missing = sorted(set(decks) - done)
    if missing:
        raise SweepError(f"{config}: no [[bench]] block found for {', '.join(missing)}")
    copy = "".join(lines)

    # the copy must read as the original but for those decks
    original, changed = tomllib.loads(text), tomllib.loads(copy)
    for entry in changed.get("bench", []):
        if entry.get("name") in decks:
            if entry.get("deck") != decks[entry["name"]]:
                raise SweepError(f"{config}: bench {entry['name']}'s deck was not rewritten")
            entry["deck"] = next(b["deck"] for b in original["bench"]
                                 if b.get("name") == entry["name"])
    if changed != original:
        raise SweepError(f"{config}: rewriting the deck lines changed more than the decks")
    return copy


def relative_to_root(path: Path, root: Path) -> str:
    try:
        return str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path.resolve())


def plan(config: Path, benches: list[str], work: Path,
         root: Path) -> tuple[dict[str, str], str, dict[str, tuple[str, str, str]]]:
    """The halved decks' texts, the configuration copy's text and each bench's deck and steps.

    Reads everything and writes nothing, so that a bench or deck at fault stops the sweep
    before any run.
    """
    tables = read_config(config, root)
    entries = {bench: bench_table(tables, config, bench) for bench in benches}
    copies, steps, texts = {}, {}, {}
    for bench, entry in entries.items():
        try:
            original = (root / entry["deck"]).read_text()
        except OSError as error:
            raise SweepError(f"bench {bench}: {error}") from None
        texts[bench], old, new = halved_deck(original, entry["deck"])
        copies[bench] = relative_to_root(work / "decks" / f"{bench}.sp", root)
        steps[bench] = (entry["deck"], old, new)
    copy_text = redirected_config(config.read_text(), copies, config)
    header = (f"# {config} with the largest tran step of {', '.join(benches)} halved "
              f"(written by {PROGRAM})\n")
    return texts, header + copy_text, steps


def prepare(config: Path, benches: list[str], work: Path, root: Path) -> Path:
    """Writes the halved decks and the configuration that runs them; returns the copy."""
    texts, copy_text, _ = plan(config, benches, work, root)
    (work / "decks").mkdir(parents=True, exist_ok=True)
    for bench, text in texts.items():
        (work / "decks" / f"{bench}.sp").write_text(text)
    copy = work / config.name
    copy.write_text(copy_text)
    return copy


# ---- run -------------------------------------------------------------------------------------

def parse_arguments() -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("step", choices=["run", "doc"])
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner to run at (default typ); may be repeated")
    parser.add_argument("--work", type=Path, required=True,
                        help="folder for the halved decks, the configuration copy and the records")
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=float, default=None,
                        help="seconds for each signoff sim call (default: none)")
    arguments = parser.parse_args()
    arguments.corner = arguments.corner or ["typ"]
    return arguments


def run(arguments: argparse.Namespace) -> None:
    known = {c["name"] for part in read_config(arguments.config, arguments.root)
             for c in part.get("corner", [])}
    for corner in arguments.corner:
        if corner not in known:
            raise SweepError(f"corner {corner} is not in {arguments.config} or its includes")
    plan(arguments.config, arguments.bench, arguments.work, arguments.root)
    shutil.rmtree(arguments.work, ignore_errors=True)
    copy = prepare(arguments.config, arguments.bench, arguments.work, arguments.root)
    for name, config in zip(RUNS, (arguments.config, copy)):
        stem = arguments.work / name
        command = ["signoff", "sim", str(config), *arguments.bench,
                   "--corner", ",".join(arguments.corner), "--samples", "0",
                   "-j", str(arguments.jobs), "--out", str(stem)]
        run_logged(command, stem, arguments.timeout)


# ---- document --------------------------------------------------------------------------------

def rows_of(tables: list[dict], bench: str) -> list[dict]:
    return [row for part in tables for row in part.get("spec", [])
            if row.get("figure", "").split(".", 1)[0] == bench
            and ("min" in row or "max" in row)]


def limits_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f">= {row['min']:g}{unit}" if "min" in row else f"<= {row['max']:g}{unit}"


def margin_to(row: dict, value: float) -> float:
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def compare(row: dict, base: float, half: float) -> tuple[float, float, str]:
    """Move, margin (the smaller of both runs') and whether the move is under a tenth of it."""
    move = half - base
    margin = min(margin_to(row, base), margin_to(row, half))
    if margin < 0:
        return move, margin, "no: a run misses the row"
    small = move == 0 or abs(move) < margin / 10
    return move, margin, "yes" if small else "no"


def read_run(work: Path, name: str, benches: list[str],
             root: Path) -> tuple[dict, list[str], str, float]:
    """Figures by bench and corner, the problems met, the netlist statement and the run time."""
    status, stdout, stderr = read_logged(work / name)
    command = short_paths(" ".join(status["command"]), root)
    problems = []
    if status["timed_out"]:
        problems.append(f"`{command}` timed out after {status['seconds']:g} s")
    elif status["exit"] not in (0, 1):
        problems.append(f"`{command}` exited with {status['exit']}")
        problems += [f"stderr: `{short_paths(line, root)}`"
                     for line in stderr.splitlines()[-5:] if line.strip()]
    outputs = {bench: parse_sim_output(stdout, bench) for bench in benches}
    unread = set.intersection(*(set(output.unread) for output in outputs.values()))
    problems += [f"unread line: `{short_paths(line, root)}`" for line in sorted(unread)]
    runs = {}
    for bench, output in outputs.items():
        for sim in output.runs:
            runs[(bench, sim.where)] = sim
    statement = next((output.netlists for output in outputs.values() if output.netlists), "")
    return runs, problems, statement, float(status["seconds"])


def figure_value(sim, figure: str) -> tuple[str, float | None]:
    """A figure of one run as printed, and its value (None for a failed or absent one)."""
    if sim is None:
        return "not run", None
    if sim.failure:
        return "failed", None
    if figure not in sim.figures:
        return "absent", None
    text = sim.figures[figure]
    return text, number(text, f"figure {figure}")


def document(arguments: argparse.Namespace) -> tuple[list[str], int]:
    root, work = arguments.root, arguments.work
    tables = read_config(arguments.config, root)
    copy = work / arguments.config.name
    copy_tables = read_config(copy, root)
    steps = {}
    for bench in arguments.bench:
        entry = bench_table(tables, arguments.config, bench)
        halved = bench_table(copy_tables, copy, bench)
        deck_text = (root / entry["deck"]).read_text()
        expected, old, new = halved_deck(deck_text, entry["deck"])
        try:
            written = (root / halved["deck"]).read_text()
        except OSError as error:
            raise SweepError(f"bench {bench}: {error}") from None
        if written != expected:
            raise SweepError(f"{halved['deck']} is not {entry['deck']} with its step halved: "
                             "the deck changed since the run")
        steps[bench] = (entry["deck"], old, new)

    records = {name: read_run(work, name, arguments.bench, root) for name in RUNS}
    failures = []
    for name, label in zip(RUNS, ("at the decks' own step", "at half the step")):
        failures += [f"- the run {label}: {problem}" for problem in records[name][1]]

    compared: dict[str, list[str]] = {bench: [] for bench in arguments.bench}
    sections, left_out = [], []
    for index, corner in enumerate(arguments.corner, start=1):
        rows = []
        for bench in arguments.bench:
            for row in rows_of(tables, bench):
                if "samples" in row or "at" in row or \
                        ("corners" in row and corner not in row["corners"]):
                    if row["name"] not in left_out:
                        left_out.append(row["name"])
                    continue
                figure = row["figure"].split(".", 1)[1]
                if row["name"] not in compared[bench]:
                    compared[bench].append(row["name"])
                base_run = records["base"][0].get((bench, corner))
                half_run = records["half"][0].get((bench, corner))
                base_text, base = figure_value(base_run, figure)
                half_text, half = figure_value(half_run, figure)
                if base is None or half is None:
                    for label, sim, text in (("own step", base_run, base_text),
                                             ("half step", half_run, half_text)):
                        where = f"- {bench} at {corner}, {label}: "
                        if sim is None:
                            failures.append(where + "no run printed")
                        elif sim.failure:
                            failures.append(where + short_paths(sim.failure, root))
                        elif text == "absent":
                            failures.append(where + f"printed no {figure}")
                    rows.append([row["name"], row["figure"], limits_text(row), base_text,
                                 half_text, "", "", "not compared"])
                    continue
                move, margin, verdict = compare(row, base, half)
                rows.append([row["name"], row["figure"], limits_text(row), base_text, half_text,
                             f"{move:.4g}", f"{margin:.4g}", verdict])
        sections += [f"### 3.{index} {corner}", ""]
        if rows:
            sections += [f"The rows of the benches at {corner} are compared below.", ""]
            sections += table(["Row", "Figure", "Limits", "Own step", "Half step", "Move",
                               "Margin", "Move under a tenth of the margin"], rows)
        else:
            sections.append(f"No row of these benches is judged at {corner}.")
        sections.append("")
    failures = list(dict.fromkeys(failures))

    config = short_paths(str(arguments.config.resolve()), root)
    netlists = [records[name][2] for name in RUNS]
    corners = ",".join(arguments.corner)
    named = " and ".join(arguments.corner) if len(arguments.corner) < 3 \
        else ", ".join(arguments.corner[:-1]) + " and " + arguments.corner[-1]
    bench_rows = [[bench, deck, old, new, ", ".join(compared[bench]) or "none"]
                  for bench, (deck, old, new) in steps.items()]
    lines = [f"# Step crossing (generated by sweeps/step_crossing.py through {TARGET}; "
             "do not edit)", "",
             f"The long transient benches were run twice at {named}, with no mismatch: once as "
             f"they stand, by `signoff sim {config} BENCH --corner {corners} --samples 0`, and "
             "once from copies of their decks whose tran line has half the largest step, "
             "through a copy of the configuration that points these benches at the copies. "
             f"{netlist_sentence(netlists)}", "",
             "## 1. Benches", "",
             "The benches, the largest steps of their tran lines and the rows that read their "
             "figures are listed below.", ""]
    lines += table(["Bench", "Deck", "Largest step", "Halved", "Rows"], bench_rows)
    lines += ["", f"The signoff sim call at the decks' own step took {records['base'][3]:.0f} s "
              f"and the call at half the step {records['half'][3]:.0f} s."]
    lines += ["", "## 2. Reading the tables", "",
              "Each row of the configuration and its include whose figure a bench prints is "
              "compared at each corner. The move is the figure at half the step less the figure "
              "at the deck's own step. The margin is the smaller of the two runs' distances to "
              "the nearer limit, in the row's unit. A move of under a tenth of the margin shows "
              "that the figure has stopped moving with the step; a move of exactly zero counts "
              "as under it."]
    if left_out:
        lines += ["", "Rows judged over mismatch samples, under conditions of their own or at "
                  f"other corners are not compared ({', '.join(left_out)})."]
    lines += ["", "## 3. Figures", ""] + sections
    lines += ["## 4. Failed runs", ""]
    if failures:
        lines += ["Every failure met in the two runs is listed below."] + [""] + failures
    else:
        lines.append("Every run printed every figure of its rows.")
    return lines, len(failures)


# ---- main ------------------------------------------------------------------------------------

def main() -> None:
    arguments = parse_arguments()
    if arguments.step == "run":
        run(arguments)
        return
    if arguments.doc is None:
        raise SweepError("the doc step needs --doc")
    lines, failures = document(arguments)
    write_document(arguments.doc, lines)
    print(f"{PROGRAM}: wrote {arguments.doc}; {failures} failures")


if __name__ == "__main__":
    main_guard(main, PROGRAM)
