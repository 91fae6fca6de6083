"""Compare the figures of two signoff runs of one configuration in two simulator modes.

The figures are every row of spec/values.csv and every `name = number` line of each bench
run's run.log and post.log, in spec and in faults. Each pair must agree within --rel relative
(1e-5) or within 1e-5 of its row's limit, whichever is looser, and must pass or fail the
row's limits alike. The rows come from each --limits file (a limits file or a signoff
configuration) and from the files it includes. Exit 0 when every figure agrees, 1 when one
differs, changes its verdict or is in one run only, and 2 when a run or a limits file cannot
be read.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
BENCH_FIGURE = re.compile(r"\w[\w-]*\.\w+")
OF_LIMIT = 1e-5


class CompareError(Exception):
    """A run or a limits file that cannot be read."""


class Row(NamedTuple):
    """A [[spec]] row's figure and limits."""
    name: str
    bench: str
    quantity: str
    min: float | None
    max: float | None
    unit: str
    per_value: bool

    def passes(self, x: float) -> bool:
        return (self.min is None or x >= self.min) and (self.max is None or x <= self.max)

    @property
    def limits(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        return ", ".join(f"at {word} {bar:.7g}{unit}" for word, bar
                         in (("least", self.min), ("most", self.max)) if bar is not None)

    @property
    def limit(self) -> float | None:
        """The smaller nonzero magnitude of min and max, 0 when the given ones are 0, None
        with neither."""
        bars = [abs(bar) for bar in (self.min, self.max) if bar is not None]
        return min((bar for bar in bars if bar), default=0.0) if bars else None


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


def spec_row(entry: dict, where: str) -> Row:
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CompareError(f"{where}: no name")
    where = f"{where} ({name})"
    figure = entry.get("figure")
    if figure is None:
        raise CompareError(f"{where}: no figure")
    if not isinstance(figure, str) or not BENCH_FIGURE.fullmatch(figure):
        raise CompareError(f"{where}: figure {figure!r} is not BENCH.NAME")
    bars = {}
    for side in ("min", "max"):
        bar = entry.get(side)
        if bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float))
                                or not math.isfinite(bar)):
            raise CompareError(f"{where}: {side} {bar!r} is not a number")
        bars[side] = None if bar is None else float(bar)
    bench, _, quantity = figure.partition(".")
    return Row(name, bench, quantity.lower(), bars["min"], bars["max"], str(entry.get("unit", "")),
               entry.get("statistic", "worst") == "worst")


def read_limits(paths: list[Path]) -> list[Row]:
    """The [[spec]] rows of limits files and signoff configurations, includes followed."""
    rows, read = [], set()

    def read_file(path: Path) -> None:
        if path.resolve() in read:
            return
        read.add(path.resolve())
        try:
            config = tomllib.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise CompareError(f"{path}: no such file") from None
        except OSError as exc:
            raise CompareError(f"{path}: cannot be read ({exc.strerror})") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
            raise CompareError(f"{path}: not valid TOML ({exc})") from None
        included = config.get("include", [])
        included = [included] if isinstance(included, str) else included
        if not isinstance(included, list) or not all(isinstance(i, str) for i in included):
            raise CompareError(f"{path}: include takes a file name or a list of them")
        entries = config.get("spec", [])
        if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
            raise CompareError(f"{path}: spec is not an array of tables ([[spec]])")
        rows.extend(spec_row(entry, f"{path}: [[spec]] {n}") for n, entry in enumerate(entries, 1))
        # paths from the project root
        for other in included:
            read_file(Path(other))

    for path in paths:
        read_file(Path(path))
    return rows


def rows_of(key: str, rows: list[Row]) -> tuple[list[Row], list[Row]]:
    """The rows that bound a figure, and those of them that judge it."""
    if key.startswith("values.csv "):
        name = key.removeprefix("values.csv ").split(" @ ")[0]
        bounding = [row for row in rows if row.name == name]
        return bounding, bounding
    folder, quantity = key.rsplit(" ", 1)
    bench = Path(folder).parts[-3]
    bounding = [row for row in rows if (row.bench, row.quantity) == (bench, quantity.lower())]
    # A sigma or mean row judges its statistic, not each sample's printed figure.
    return bounding, [row for row in bounding if row.per_value]


def absolute_bound(rows: list[Row]) -> tuple[float, str]:
    """OF_LIMIT of the rows' limit, and its unit. A limit of 0 gives 0."""
    # tightest bound of several rows
    limited = [row for row in rows if row.limit is not None]
    if not limited:
        return 0.0, ""
    row = min(limited, key=lambda row: row.limit)
    return OF_LIMIT * row.limit, row.unit


def verdict(row: Row, x: float) -> str:
    return "pass" if row.passes(x) else "fail"


def relative(a: float, b: float) -> float:
    scale = max(abs(a), abs(b))
    return 0.0 if scale == 0 else abs(a - b) / scale


def compare(a: dict[str, float], b: dict[str, float], rel: float,
            rows: list[Row] = ()) -> tuple[list[str], int]:
    """The report's lines and the number of figures that differ, change a verdict or stand in
    one run only."""
    lines = [f"ONLY {'A' if key in a else 'B'} {key}" for key in sorted(set(a) ^ set(b))]
    common = sorted(set(a) & set(b))
    diffs, verdicts = [], []
    for k in common:
        bounding, judging = rows_of(k, rows)
        bound, unit = absolute_bound(bounding)
        apart = abs(a[k] - b[k])
        if apart > max(rel * max(abs(a[k]), abs(b[k])), bound):
            unit = f" {unit}" if unit else ""
            said = f", {apart:.3g}{unit} apart, {bound:.3g}{unit} allowed" if bound else ""
            diffs.append((relative(a[k], b[k]), k, said))
        flipped = {row.limits: row for row in judging if row.passes(a[k]) != row.passes(b[k])}
        for limits, row in flipped.items():
            verdicts.append(f"VERDICT {k}: {a[k]:.10g} ({verdict(row, a[k])}) against "
                            f"{b[k]:.10g} ({verdict(row, b[k])}), {limits}")
    diffs.sort(key=lambda d: (-d[0], d[1]))
    lines += [f"DIFF {k}: {a[k]:.10g} against {b[k]:.10g} ({d:.3g} relative{said})"
              for d, k, said in diffs]
    lines += verdicts
    within = f"{rel:g} relative" + f" or {OF_LIMIT:g} of the row's limit" * bool(rows)
    lines.append(f"compare: {len(common) - len(diffs)} of {len(common)} figures in both runs "
                 f"agree within {within}; {len(diffs)} differ; {len(verdicts)} change a verdict; "
                 f"{len(set(a) ^ set(b))} in one run only")
    return lines, len(set(a) ^ set(b)) + len(diffs) + len(verdicts)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_a", type=Path)
    ap.add_argument("run_b", type=Path)
    ap.add_argument("--rel", type=float, default=1e-5, help="relative tolerance (1e-5)")
    ap.add_argument("--limits", type=Path, action="append", default=[], metavar="FILE",
                    help="a limits file or signoff configuration, its includes read too; "
                         "may be given more than once")
    args = ap.parse_args(argv)
    if not args.rel >= 0:
        ap.error("--rel takes a number of 0 or more")
    try:
        rows = read_limits(args.limits)
        a, b = read_run(args.run_a), read_run(args.run_b)
    except CompareError as exc:
        print(f"compare_figures: error: {exc}", file=sys.stderr)
        return 2
    lines, bad = compare(a, b, args.rel, rows)
    print("\n".join(lines))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
