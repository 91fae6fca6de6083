"""The dac bench's measurements, read from the files that its ngspice run writes.

The bench sweeps the code with one `dc` and writes each part of the DAC with

    set wr_singlescale
    set wr_vecnames
    wrdata dac_coarse.txt i(vop) i(von)

which ngspice 45 writes as a header line of vector names (the sweep's, e.g. `v-sweep`,
then `i(vop)` and `i(von)`) and one row per sweep point: the code and the two currents in
A, each as `%.8e`. i(vop) is the current that the DAC sinks from OUTP.

For each part (today the coarse code, 0..63) the file must hold that header, exactly one
row of three finite numbers per code, and the codes 0, 1, ..., N-1 in order (within
1e-6). Of I(OUTP) it measures, with the LSB as the endpoint average:

    LSB   = (I(N-1) - I(0)) / (N-1)          <part>_lsb_na
    FS    = I(N-1) - I(0)                    <part>_fs_ua
    DNL_k = (I(k) - I(k-1)) / LSB - 1        <part>_dnl_lsb = max |DNL_k|, k = 1..N-1
                                             <part>_dnl_code = that k (the lowest on a tie)

A full scale that is zero or negative fails: the DAC sank no current, or the sense is
swapped. Every part is read and checked before any line is printed, so a run that fails
prints no `name = number` line at all, a message on stderr, and exits with status 2.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODE_TOL = 1e-6   # a code's distance from its integer; the sweep is written as %.8e
TIE_LSB = 1e-6    # DNLs closer than this are a tie: the file's 9 digits resolve no finer


class MeasureError(Exception):
    """A file that cannot be measured: missing, empty, garbled or of the wrong sweep."""


@dataclass(frozen=True)
class Part:
    """One sweep of the DAC: what its wrdata file holds and the prefix of its names."""
    name: str                  # coarse, fine
    codes: int                 # points of the sweep: codes 0..codes-1
    vectors: tuple[str, ...]   # vector names after the sweep's, as the header writes them
    output: str                # the vector measured: the current sunk from OUTP


COARSE = Part("coarse", 64, ("i(vop)", "i(von)"), "i(vop)")


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_sweep(path: Path, part: Part) -> list[float]:
    """The measured current of each code 0..codes-1, in A, from one wrdata file."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (did the bench's wrdata run?)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read: {exc}") from None
    lines = text.splitlines()
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    want = " ".join(part.vectors)
    if all(_is_number(w) for w in header):
        raise MeasureError(f"{path}: line 1: no header of vector names (expected the sweep, "
                           f"then {want}: set wr_vecnames)")
    if len(header) != 1 + len(part.vectors) or tuple(header[1:]) != part.vectors:
        raise MeasureError(f"{path}: line 1: header '{' '.join(header)}', expected the sweep, "
                           f"then {want} (set wr_singlescale)")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {n}: {len(words)} fields, expected {len(header)} "
                               f"({' '.join(header)})")
        row = []
        for word in words:
            try:
                x = float(word)
            except ValueError:
                raise MeasureError(f"{path}: line {n}: '{word}' is not a number") from None
            if not math.isfinite(x):
                raise MeasureError(f"{path}: line {n}: '{word}' is not a finite number")
            row.append(x)
        rows.append(row)
    if len(rows) != part.codes:
        raise MeasureError(f"{path}: {len(rows)} points, expected {part.codes} "
                           f"(codes 0..{part.codes - 1})")
    for k, row in enumerate(rows):
        if abs(row[0] - k) > CODE_TOL:
            raise MeasureError(f"{path}: line {k + 2}: code {row[0]:.8g} where {k} is expected "
                               f"(codes must run 0, 1, ..., {part.codes - 1})")
    col = 1 + part.vectors.index(part.output)
    return [row[col] for row in rows]


def linearity(path: Path, part: Part, current: list[float]) -> list[tuple[str, str]]:
    """The part's `name = number` lines: largest |DNL|, its code, LSB and full scale."""
    fs = current[-1] - current[0]
    if not fs > 0:
        raise MeasureError(f"{path}: full scale {part.output}(code {part.codes - 1}) - "
                           f"{part.output}(code 0) = {fs:.6g} A is not positive: the DAC sinks "
                           f"no current from OUTP, or the sense of {part.output} is swapped")
    lsb = fs / (part.codes - 1)
    dnl = {k: abs((current[k] - current[k - 1]) / lsb - 1) for k in range(1, part.codes)}
    dnl_max = max(dnl.values())
    dnl_code = min(k for k, d in dnl.items() if d >= dnl_max - TIE_LSB)
    p = part.name
    return [(f"{p}_dnl_lsb", f"{dnl_max:.6g}"), (f"{p}_lsb_na", f"{lsb * 1e9:.6g}"),
            (f"{p}_fs_ua", f"{fs * 1e6:.6g}"), (f"{p}_dnl_code", f"{dnl_code:d}")]


def measure_dac(files: list[tuple[Part, Path]]) -> list[str]:
    """Every part's lines; a MeasureError from any part leaves nothing to print."""
    lines = []
    for part, path in files:
        lines += [f"{name} = {value}" for name, value in
                  linearity(path, part, read_sweep(path, part))]
    return lines


def run_dac(coarse: Path) -> int:
    """python -m neptrim measure dac: print the lines, or an error and nothing else."""
    try:
        lines = measure_dac([(COARSE, coarse)])
    except MeasureError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
