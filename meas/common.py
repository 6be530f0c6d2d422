# ==============================================================================================
# meas/common.py: wrdata reading and command-line plumbing
# ==============================================================================================
# ngspice writes the scale before every vector unless wr_singlescale is set; both layouts and
# the optional wr_vecnames line are read.

from __future__ import annotations

import argparse
import math
import os
import sys
from typing import Callable, Iterable, Sequence

import numpy as np

#: Relative slack when checking that a sweep reaches a band edge: wrdata prints
#: nine significant digits, so a sweep that ends at 250 Hz may read 249.999999.
EDGE_RTOL = 1e-6


class MeasError(Exception):
    """A measurement that cannot be made: missing or bad data, or no answer."""


def read_wrdata(path: str, nvec: int | None = None, complex_values: bool = False,
                min_rows: int = 2) -> tuple[np.ndarray, list[np.ndarray]]:
    """Read one ``wrdata`` file.

    Returns ``(scale, [vector, ...])``.  ``nvec`` is the number of vectors the
    file must hold; ``None`` infers it from the column count (at least one).
    ``complex_values`` makes each vector two columns, returned as complex.
    The scale must be finite and strictly increasing and every value finite.
    """
    name = os.path.basename(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasError(f"missing file {path}") from None
    except UnicodeDecodeError:
        raise MeasError(f"{name}: not an ASCII wrdata file") from None
    except OSError as exc:
        raise MeasError(f"{name}: cannot read ({exc.strerror})") from None

    rows: list[list[float]] = []
    first_data_line = True
    for lineno, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            row = [float(tok) for tok in tokens]
        except ValueError:
            if first_data_line and not rows and not any(_is_number(t) for t in tokens):
                first_data_line = False  # the wr_vecnames line
                continue
            raise MeasError(f"{name}: line {lineno}: not numeric: {line.strip()[:60]!r}") from None
        first_data_line = False
        if rows and len(row) != len(rows[0]):
            raise MeasError(f"{name}: line {lineno}: {len(row)} columns, "
                            f"earlier lines have {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise MeasError(f"{name}: no data rows")
    data = np.asarray(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        r = int(np.argwhere(bad)[0][0])
        raise MeasError(f"{name}: non-finite value (NaN or Inf) in data row {r + 1}")
    if data.shape[0] < min_rows:
        raise MeasError(f"{name}: {data.shape[0]} data rows, need at least {min_rows}")

    width = 2 if complex_values else 1
    ncol = data.shape[1]
    repeated = _repeated_layout(data, width, nvec)
    if repeated is not None:
        n = repeated
        scale = data[:, 0]
        starts = [k * (1 + width) + 1 for k in range(n)]
    else:
        if nvec is None:
            if ncol < 1 + width or (ncol - 1) % width:
                raise MeasError(f"{name}: {ncol} columns do not fit the scale "
                                f"plus {'complex' if complex_values else 'real'} vectors")
            n = (ncol - 1) // width
        else:
            n = nvec
            if ncol != 1 + n * width:
                kind = "complex" if complex_values else "real"
                raise MeasError(f"{name}: {ncol} columns, expected {n * (1 + width)} "
                                f"(scale before each of {n} {kind} vector(s)) "
                                f"or {1 + n * width} (wr_singlescale)")
        scale = data[:, 0]
        starts = [1 + k * width for k in range(n)]

    if np.any(np.diff(scale) <= 0):
        r = int(np.argmax(np.diff(scale) <= 0))
        raise MeasError(f"{name}: scale (first column) not strictly increasing at data row {r + 2}")
    if complex_values:
        vecs = [data[:, s] + 1j * data[:, s + 1] for s in starts]
    else:
        vecs = [data[:, s].copy() for s in starts]
    return scale.copy(), vecs


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _repeated_layout(data: np.ndarray, width: int, nvec: int | None) -> int | None:
    """Number of vectors if the columns are (scale, value...) repeated, else None."""
    ncol = data.shape[1]
    block = 1 + width
    if ncol % block:
        return None
    n = ncol // block
    if nvec is not None and n != nvec:
        return None
    if n == 1:
        return 1
    for k in range(1, n):
        if not np.array_equal(data[:, k * block], data[:, 0]):
            return None
    return n


def covers(x: np.ndarray, lo: float, hi: float) -> bool:
    """True when the sorted axis ``x`` spans ``[lo, hi]`` (within EDGE_RTOL)."""
    return x[0] <= lo * (1 + EDGE_RTOL) and x[-1] >= hi * (1 - EDGE_RTOL)


def resolve_dir(opt_dir: str | None) -> str:
    """The folder holding the bench data: ``--dir`` or ``$SIGNOFF_DIR``."""
    d = opt_dir if opt_dir else os.environ.get("SIGNOFF_DIR", "")
    if not d:
        raise MeasError("no data folder: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(d):
        raise MeasError(f"data folder {d} does not exist")
    return d


def finite_float(text: str) -> float:
    """argparse type: a finite real number."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def base_parser(prog: str, description: str) -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog=prog, description=description)
    p.add_argument("--dir", default=None,
                   help="folder holding the data files (default: $SIGNOFF_DIR)")
    return p


def run(prog: str, parser: argparse.ArgumentParser,
        compute: Callable[[argparse.Namespace, str], Sequence[tuple[str, float]]],
        argv: Iterable[str] | None = None) -> int:
    """Parse ``argv``, run ``compute(args, folder)`` and print its figures.

    Figures are printed only when all of them are finite; any MeasError or
    non-finite figure prints one line on stderr and returns 1.
    """
    args = parser.parse_args(None if argv is None else list(argv))
    try:
        folder = resolve_dir(args.dir)
        figures = list(compute(args, folder))
        for fig, value in figures:
            if not math.isfinite(value):
                raise MeasError(f"{fig} came out non-finite ({value})")
    except MeasError as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 1
    for fig, value in figures:
        print(f"{fig} = {value:.6g}")
    return 0
