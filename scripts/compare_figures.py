"""Compare the figures of two signoff runs of one configuration, e.g. SKY130 in ngspice's
HSPICE mode and in its Spectre mode (architecture section 2, Simulator note).

    python3 scripts/compare_figures.py RUN_A RUN_B [--rel 1e-6]

RUN_A and RUN_B are signoff run folders (build/signoff/trim_sky130 and another --out). Read
from each:
- spec/values.csv: every row's value at each corner and sample (row, where, value);
- every bench run's printed figures: each `name = number` line of its run.log and post.log
  (spec/BENCH/POINT/ and faults/FAULT/run/spec/BENCH/POINT/), a `meas` line's first number.

The two must hold the same figures, and each pair must agree within --rel relative
(|a - b| <= rel * max(|a|, |b|); two zeros agree). Prints one line per figure that differs,
largest relative difference first, then a count. Exit 0 when every figure agrees, 1 when
one differs or a figure is in one run only, 2 when a run cannot be read (a missing folder or
values.csv, a garbled row, no run folder, a figure printed twice in one log).
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class CompareError(Exception):
    """A run that cannot be read."""


def number(text: str, where: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise CompareError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise CompareError(f"{where}: '{text}' is not a finite number")
    return x


def read_values(run: Path) -> dict[str, float]:
    """{'values.csv ROW @ WHERE': value} of spec/values.csv."""
    path = run / "spec" / "values.csv"
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise CompareError(f"{path}: line 1: expected the header row,where,value,...")
    found = {}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(rows[0]):
            raise CompareError(f"{path}: line {n}: {len(row)} fields, expected {len(rows[0])}")
        key = f"values.csv {row[0]} @ {row[1]}"
        if key in found:
            raise CompareError(f"{path}: line {n}: {row[0]} at {row[1]} twice")
        found[key] = number(row[2], f"{path}: line {n}")
    if not found:
        raise CompareError(f"{path}: no row")
    return found


def read_printed(run: Path) -> dict[str, float]:
    """{'RELATIVE_FOLDER LOG NAME': value} of every bench run's printed figures."""
    found = {}
    folders = sorted({log.parent for log in run.glob("**/spec/*/*/run.log")})
    if not folders:
        raise CompareError(f"{run}: no bench run (spec/BENCH/POINT/run.log)")
    for folder in folders:
        for name in ("run.log", "post.log"):
            path = folder / name
            if not path.is_file():
                continue
            rel = path.relative_to(run)
            seen = set()
            for n, line in enumerate(path.read_text(encoding="utf-8", errors="replace")
                                     .splitlines(), start=1):
                m = FIGURE.match(line)
                if not m:
                    continue
                if m.group(1) in seen:
                    raise CompareError(f"{path}: line {n}: {m.group(1)} printed twice")
                seen.add(m.group(1))
                found[f"{rel} {m.group(1)}"] = number(m.group(2), f"{path}: line {n}")
    return found


def read_run(run: Path) -> dict[str, float]:
    run = Path(run)
    if not run.is_dir():
        raise CompareError(f"{run}: no such folder")
    return read_values(run) | read_printed(run)


def relative(a: float, b: float) -> float:
    scale = max(abs(a), abs(b))
    return 0.0 if scale == 0 else abs(a - b) / scale


def compare(a: dict[str, float], b: dict[str, float], rel: float) -> tuple[list[str], int]:
    """The report's lines and the number of figures that differ or stand in one run only."""
    lines, bad = [], 0
    for key in sorted(set(a) ^ set(b)):
        lines.append(f"ONLY {'A' if key in a else 'B'} {key}")
        bad += 1
    common = sorted(set(a) & set(b))
    diffs = sorted(((relative(a[k], b[k]), k) for k in common if relative(a[k], b[k]) > rel),
                   key=lambda d: (-d[0], d[1]))
    for d, k in diffs:
        lines.append(f"DIFF {k}: {a[k]:.10g} against {b[k]:.10g} ({d:.3g} relative)")
    bad += len(diffs)
    lines.append(f"compare: {len(common) - len(diffs)} of {len(common)} figures in both runs "
                 f"agree within {rel:g} relative; {len(diffs)} differ; "
                 f"{len(set(a) ^ set(b))} in one run only")
    return lines, bad


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_a", type=Path)
    ap.add_argument("run_b", type=Path)
    ap.add_argument("--rel", type=float, default=1e-6, help="relative tolerance (1e-6)")
    args = ap.parse_args(argv)
    if not args.rel >= 0:
        ap.error("--rel takes a number of 0 or more")
    try:
        a, b = read_run(args.run_a), read_run(args.run_b)
    except CompareError as exc:
        print(f"compare_figures: error: {exc}", file=sys.stderr)
        return 2
    lines, bad = compare(a, b, args.rel)
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
