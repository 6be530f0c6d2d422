# ==============================================================================================
# sweeps/simlog.py: runs signoff sim and reads what it prints
# ==============================================================================================

from __future__ import annotations

import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class SweepError(Exception):
    """A record that is missing, garbled or incomplete: no document is written."""


# ---- printed lines ---------------------------------------------------------------------------

FIGURE   = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=(\S+)$")
SPREAD   = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")
ROW      = re.compile(r"^row ([A-Za-z0-9_]+), (.*)$")
AT_WHERE = re.compile(r" at (\S+(?: [A-Za-z0-9_]+=\S+)*)$")
TRAILER  = "Not a sign-off."


@dataclass
class Run:
    """One run of a bench as signoff sim reported it: figures, or the reason it failed."""
    where:   str
    figures: dict[str, str] = field(default_factory=dict)
    failure: str = ""


@dataclass
class Verdict:
    row:     str
    verdict: str
    detail:  str


@dataclass
class SimOutput:
    runs:     list[Run] = field(default_factory=list)
    spreads:  dict[str, dict[str, tuple[str, str, str]]] = field(default_factory=dict)
    verdicts: list[Verdict] = field(default_factory=list)
    unread:   list[str] = field(default_factory=list)
    netlists: str = ""


def split_items(text: str) -> list[str]:
    return [item.strip() for item in text.split(", ")]


def parse_sim_output(text: str, bench: str) -> SimOutput:
    """Sorts what signoff sim printed for one bench; lines it cannot place go to unread."""
    output = SimOutput()
    prefix = bench + " "
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip():
            continue
        if line.startswith(TRAILER):
            output.netlists = line[len(TRAILER):].partition("; runs in")[0].strip()
            continue

        match = ROW.match(line)
        if match:
            verdict, _, detail = match.group(2).partition(": ")
            output.verdicts.append(Verdict(match.group(1), verdict.strip(), detail.strip()))
            continue

        if not line.startswith(prefix) or ": " not in line:
            output.unread.append(line)
            continue
        where, _, rest = line[len(prefix):].partition(": ")
        items = split_items(rest)

        if where.endswith(" mismatch"):
            spread = {}
            for item in items:
                match = SPREAD.match(item)
                if not match:
                    output.unread.append(line)
                    break
                spread[match.group(1)] = match.group(2, 3, 4)
            else:
                output.spreads[where[: -len(" mismatch")]] = spread
            continue

        figures = [FIGURE.match(item) for item in items]
        if all(figures):
            output.runs.append(Run(where, {m.group(1): m.group(2) for m in figures}))
        else:
            output.runs.append(Run(where, failure=rest.strip()))
    return output


def verdict_where(verdict: Verdict) -> str:
    """The corner (and any override) that a row line names at its end, or an empty string."""
    match = AT_WHERE.search(verdict.detail)
    return match.group(1) if match else ""


def netlist_sentence(statements: list[str]) -> str:
    """What signoff sim said of the netlists it simulated, each distinct statement once."""
    distinct = [text for i, text in enumerate(statements) if text and text not in statements[:i]]
    if not distinct:
        return "signoff sim did not state which netlists it simulated."
    return "signoff sim stated the netlists as: " + "; ".join(
        f"\"{text.rstrip('.')}\"" for text in distinct) + "."


def is_met(verdict: Verdict) -> bool:
    return verdict.verdict.startswith("met")


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{what}: '{text}' is not finite")
    return value


def short_paths(text: str, root: Path) -> str:
    """Paths under the project's root, made relative so that a document reads the same anywhere."""
    return text.replace(str(root.resolve()) + os.sep, "")


# ---- configuration ---------------------------------------------------------------------------

def read_config(path: Path, root: Path) -> list[dict]:
    """The configuration and every file it includes, the given file first."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [config]
    for name in included:
        tables += read_config(root / name, root)
    return tables


def corners(tables: list[dict]) -> dict[str, dict]:
    found = {}
    for table in tables:
        for corner in table.get("corner", []):
            found[corner["name"]] = corner
    return found


def own_corner_names(tables: list[dict]) -> list[str]:
    return [corner["name"] for corner in tables[0].get("corner", [])]


def describe_passives(corner: dict) -> str:
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


# ---- running ---------------------------------------------------------------------------------

def run_logged(command: list[str], stem: Path, timeout: float) -> dict:
    """Runs a command from the project's root and keeps stdout, stderr and its status beside stem.

    The command gets its own process group, so that a time-out ends ngspice too.
    """
    stem.parent.mkdir(parents=True, exist_ok=True)
    status = {"command": command, "exit": None, "seconds": None, "timed_out": False}
    start = time.monotonic()
    with open(f"{stem}.out", "w") as out, open(f"{stem}.err", "w") as err:
        try:
            process = subprocess.Popen(command, stdout=out, stderr=err, start_new_session=True)
        except OSError as error:
            raise SweepError(f"{command[0]}: {error}") from None
        try:
            status["exit"] = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            status["exit"] = process.wait()
            status["timed_out"] = True
    status["seconds"] = round(time.monotonic() - start, 1)
    Path(f"{stem}.json").write_text(json.dumps(status, indent=1) + "\n")
    print(f"{' '.join(command)}: exit {status['exit']}, {status['seconds']} s"
          + (", timed out" if status["timed_out"] else ""), flush=True)
    return status


def read_logged(stem: Path) -> tuple[dict, str, str]:
    """The status, stdout and stderr that run_logged kept; a missing or garbled one is an error."""
    try:
        status = json.loads(Path(f"{stem}.json").read_text())
        stdout = Path(f"{stem}.out").read_text()
        stderr = Path(f"{stem}.err").read_text()
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"record {stem}: {error}") from None
    if not isinstance(status, dict) or not isinstance(status.get("exit"), int) \
            or not isinstance(status.get("seconds"), (int, float)) \
            or not isinstance(status.get("command"), list):
        raise SweepError(f"record {stem}.json: no command, exit status or run time")
    return status, stdout, stderr


# ---- writing ---------------------------------------------------------------------------------

def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def write_document(path: Path, lines: list[str]) -> None:
    """Writes the whole document at once, so that a failed sweep leaves the old one untouched."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join(lines).rstrip() + "\n")
    temporary.replace(path)


def main_guard(function, program: str) -> None:
    try:
        function()
    except SweepError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
