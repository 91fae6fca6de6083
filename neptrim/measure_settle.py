"""The settle bench's measurement, read from settle.txt.

The file holds a header `step kind edge_us v5_v v9_v settled_v` and a row for each code
step: kind coarse or fine, V(OUTP) - V(OUTN) 5 and 9 us after the step's edge, and its
settled value, an operating point at the same codes. The error of a step is v9 - settled.
It prints

    settle_coarse_mv, settle_fine_mv    the largest |error| of each kind, mV
    settle_coarse_step, settle_fine_step    the step that gave it (a name, not a number)
    settle_coarse_tau_us, settle_fine_tau_us    4 us / ln(|e5| / |e9|) of that step

A time constant is printed only where the error decays between the two reads (the same
sign, |e5| > |e9| and |e9| of at least 1 uV); otherwise a line says why it is not resolved.

Exit 2, the file cannot be measured: missing or empty; another header; a row of another
field count, an unknown kind, a repeated step or a field that is not a finite number; no
step of either kind.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import NamedTuple

from .measure import MeasureError, number, read_text

HEADER = ["step", "kind", "edge_us", "v5_v", "v9_v", "settled_v"]
KINDS = ("coarse", "fine")
READS_US = (5.0, 9.0)
# an error below this is not resolved by the deck's vntol of 1 uV
FLOOR_V = 1e-6


class Step(NamedTuple):
    name: str
    kind: str
    edge_us: float
    v5: float
    v9: float
    settled: float

    @property
    def error_v(self) -> float:
        return self.v9 - self.settled

    @property
    def early_error_v(self) -> float:
        return self.v5 - self.settled


def read_settle(path: Path) -> list[Step]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the settle deck reach its echo lines?)")
    rows = [ln.split() for ln in read_text(path, "the settle bench").splitlines() if ln.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    if rows[0] != HEADER:
        raise MeasureError(f"{path}: header {' '.join(rows[0])!r}, expected {' '.join(HEADER)!r}")
    steps, names = [], set()
    for n, row in enumerate(rows[1:], start=2):
        where = f"{path}:{n}"
        if len(row) != len(HEADER):
            raise MeasureError(f"{where}: {len(row)} fields, expected {len(HEADER)}")
        name, kind = row[0], row[1]
        if kind not in KINDS:
            raise MeasureError(f"{where}: kind '{kind}', expected coarse or fine")
        if name in names:
            raise MeasureError(f"{where}: step '{name}' twice")
        names.add(name)
        steps.append(Step(name, kind, *(number(path, n, x) for x in row[2:])))
    for kind in KINDS:
        if not any(s.kind == kind for s in steps):
            raise MeasureError(f"{path}: no {kind} step")
    return steps


def tau_us(step: Step) -> float | None:
    """The time constant of a step's error between the two reads, None where it does not
    decay between them."""
    e5, e9 = step.early_error_v, step.error_v
    if abs(e9) < FLOOR_V or e5 * e9 <= 0 or abs(e5) <= abs(e9):
        return None
    return (READS_US[1] - READS_US[0]) / math.log(abs(e5) / abs(e9))


def measure_settle(path: Path) -> list[str]:
    steps = read_settle(path)
    lines = []
    for kind in KINDS:
        worst = max((s for s in steps if s.kind == kind), key=lambda s: abs(s.error_v))
        lines.append(f"settle_{kind}_mv = {abs(worst.error_v) * 1e3:.6g}")
        lines.append(f"settle_{kind}_step: {worst.name}")
        tau = tau_us(worst)
        if tau is None:
            lines.append(f"settle_{kind}_tau: not resolved (errors {worst.early_error_v * 1e3:.4g} "
                         f"and {worst.error_v * 1e3:.4g} mV at 5 and 9 us)")
        else:
            lines.append(f"settle_{kind}_tau_us = {tau:.4g}")
    return lines


def run_settle(path: Path) -> int:
    """python -m neptrim measure settle FILE: print the lines, or an error and nothing
    else with exit 2."""
    try:
        lines = measure_settle(path)
    except MeasureError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
