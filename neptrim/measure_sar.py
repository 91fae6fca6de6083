"""The sar bench's measurement, read from the file that its ngspice run writes.

The sar bench runs the two-level search in a transient, the SAR's Verilog in d_cosim on
the extracted trim block: 6 coarse bits C5..C0, then 8 fine bits F7..F0. Its amplifier
drives each output from a source at VCM +- 64 * vos_inj behind Ro = 100 kOhm, so that

    V(OUTP) - V(OUTN) = 128 * vos_inj - Ro * (I(OUTP) - I(OUTN))

with I(OUTP) the current the DAC sinks from OUTP. After the search the deck writes, with
`set wr_singlescale`, `set wr_vecnames` and wrdata, sar_end.txt: a header line of names
and one row of values, each as ngspice 45 writes it,

    t_end vdiff_v c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 cmp done vdd_v

t_end in s, vdiff_v = V(OUTP) - V(OUTN) in V, then the voltages of the code pins, of the
comparator's output, of the SAR's done pin and of the supply, in V. It prints

    residual_uv    |vdiff_v| / 128, in uV: the offset left at the comparator's input
    vdiff_mv       vdiff_v in mV, signed
    coarse_code    sum of c_k * 2^k, k = 0..5
    fine_code      sum of f_k * 2^k, k = 0..7
    cmp_final      1 when cmp is high, 0 when low

A pin reads 1 within 10 % of vdd of vdd, 0 within 10 % of vdd of ground (strictly); a
pin anywhere else is at neither rail and the file is not measured. The comparator's
output is read the same way: a comparator left between the rails after the search is
no state the codes can be trusted with, so it fails as a pin does.

Exit 2, the file cannot be measured: missing or empty; a header that is not those
names in that order; not exactly one row; a field that is not a finite number; vdd_v
not above 0; t_end not above 0; a code pin, done or cmp at neither rail.
Exit 1, the search failed: done low (the search did not finish); C = 0, C = 63, F = 0
or F = 255, a rail, where the range is spent. The SAR holds F at F_HOLD through the
coarse search, so a coarse trial kept inside the comparator's hysteresis band leaves
about F_HOLD fine LSB for the fine search, and F = 0 means a coarse decision wrong by
more than the hold.

Everything is read and checked before any line is printed, so a run that fails prints
no `name = number` line, a message on stderr, and its exit status.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError

GAIN = 128              # the bench amplifier's V(OUTP) - V(OUTN) per V of vos_inj
COARSE_BITS = 6
FINE_BITS = 8
RAIL_FRACTION = 0.1     # a pin within this fraction of vdd of a rail reads that rail
COARSE_PINS = tuple(f"c{k}" for k in range(COARSE_BITS))
FINE_PINS = tuple(f"f{k}" for k in range(FINE_BITS))
NAMES = ("t_end", "vdiff_v") + COARSE_PINS + FINE_PINS + ("cmp", "done", "vdd_v")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SearchError(Exception):
    """A search that ran and was read, but failed: not finished, or ended at a rail."""


@dataclass(frozen=True)
class SarEnd:
    """The sar bench's state after the search, as read from sar_end.txt."""
    t_end: float        # s
    vdiff: float        # V(OUTP) - V(OUTN), V
    coarse_code: int
    fine_code: int
    cmp: int            # 0 or 1
    done: int           # 0 or 1
    vdd: float          # V


def _number(path: Path, n: int, name: str, word: str) -> float:
    if NUMBER.match(word):
        x = float(word)
        if math.isfinite(x):
            return x
    try:
        x = float(word)
    except ValueError:
        x = None
    if x is not None and not math.isfinite(x):
        raise MeasureError(f"{path}: line {n}: {name} '{word}' is not a finite number")
    raise MeasureError(f"{path}: line {n}: {name} '{word}' is not a number")


def read_row(path: Path) -> dict[str, float]:
    """{name: value} of the one row of sar_end.txt, every field a finite number."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (did the sar bench's wrdata run?)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read: {exc}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    lines = text.splitlines()
    header = tuple(lines[0].split())
    if header != NAMES:
        missing = [w for w in NAMES if w not in header]
        extra = [w for w in header if w not in NAMES]
        said = (f"; missing {' '.join(missing)}" if missing else "") + \
               (f"; not expected {' '.join(extra)}" if extra else "")
        if not said and len(header) != len(NAMES):
            said = f"; {len(header)} names, expected {len(NAMES)}"
        raise MeasureError(f"{path}: line 1: header '{' '.join(header)}', expected "
                           f"'{' '.join(NAMES)}'{said or '; out of order'} (set wr_vecnames, "
                           f"set wr_singlescale)")
    rows = lines[1:]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows after the header, expected exactly 1")
    words = rows[0].split()
    if len(words) != len(NAMES):
        raise MeasureError(f"{path}: line 2: {len(words)} fields, expected {len(NAMES)} "
                           f"({' '.join(NAMES)})")
    return {name: _number(path, 2, name, word) for name, word in zip(NAMES, words)}


def _rail(value: float, vdd: float) -> int | None:
    """1 within RAIL_FRACTION * vdd of vdd, 0 within it of ground, else None."""
    band = RAIL_FRACTION * vdd
    if abs(value) < band:
        return 0
    if abs(value - vdd) < band:
        return 1
    return None


def read_end(path: Path) -> SarEnd:
    """The state after the search; MeasureError when the file cannot be measured. The
    search's verdict (done, rails) is not applied here: see verdict()."""
    row = read_row(path)
    vdd = row["vdd_v"]
    if not vdd > 0:
        raise MeasureError(f"{path}: vdd_v = {vdd:.6g} V is not above 0")
    if not row["t_end"] > 0:
        raise MeasureError(f"{path}: t_end = {row['t_end']:.6g} s is not above 0: the "
                           f"transient did not run")
    bits, off = {}, []
    for name in COARSE_PINS + FINE_PINS + ("done", "cmp"):
        bits[name] = _rail(row[name], vdd)
        if bits[name] is None:
            what = "the comparator's output cmp" if name == "cmp" else f"pin {name}"
            off.append(f"{what} at {row[name]:.3g} V of {vdd:.3g} V is at neither rail")
    if off:
        raise MeasureError(f"{path}: " + "; ".join(off))
    return SarEnd(t_end=row["t_end"], vdiff=row["vdiff_v"],
                  coarse_code=sum(bits[p] << k for k, p in enumerate(COARSE_PINS)),
                  fine_code=sum(bits[p] << k for k, p in enumerate(FINE_PINS)),
                  cmp=bits["cmp"], done=bits["done"], vdd=vdd)


def verdict(path: Path, end: SarEnd) -> None:
    """SearchError when the search did not finish or ended at a rail."""
    if not end.done:
        raise SearchError(f"{path}: the search did not finish (done low at t_end = "
                          f"{end.t_end * 1e6:.6g} us)")
    rails = []
    if end.coarse_code in (0, (1 << COARSE_BITS) - 1):
        rails.append(f"C = {end.coarse_code}")
    if end.fine_code in (0, (1 << FINE_BITS) - 1):
        rails.append(f"F = {end.fine_code}")
    if rails:
        raise SearchError(f"{path}: the search ended at a rail ({', '.join(rails)}): "
                          f"the range is spent")


def measure_sar(path: Path) -> list[str]:
    """The sar bench's lines; MeasureError or SearchError leaves nothing to print."""
    end = read_end(path)
    verdict(path, end)
    found = [("residual_uv", f"{abs(end.vdiff) / GAIN * 1e6:.6g}"),
             ("vdiff_mv", f"{end.vdiff * 1e3:.6g}"),
             ("coarse_code", f"{end.coarse_code:d}"),
             ("fine_code", f"{end.fine_code:d}"),
             ("cmp_final", f"{end.cmp:d}")]
    return [f"{name} = {value}" for name, value in found]


def run_sar(path: Path) -> int:
    """python -m neptrim measure sar FILE: print the lines, or an error and nothing else;
    exit 1 for a search that failed, 2 for a file that cannot be measured."""
    try:
        lines = measure_sar(path)
    except MeasureError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    except SearchError as exc:
        print(f"neptrim: search failed: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
