"""The dac bench's measurements, read from the files that its ngspice run writes.

The bench sweeps the code with one `dc` and writes each part of the DAC with

    set wr_singlescale
    set wr_vecnames
    wrdata dac_coarse.txt i(vop) i(von)

which ngspice 45 writes as a header line of vector names (the sweep's, e.g. `v-sweep`,
then `i(vop)` and `i(von)`) and one row per sweep point: the code and the two currents in
A, each as `%.8e`. i(vop) is the current that the DAC sinks from OUTP. The fine sweep
(coarse code at 0, so that i(vop) is the fine ladder's current alone) is copied by `let`
into a plot of its own (`setplot new`, `setscale fine_code`) before the same wrdata, which
ngspice 45 then writes headed `fine_code i(vop) i(von)` (dac_fine.txt).

For each part (the coarse code, 0..63; the fine code, 0..255) the file must hold that
header, exactly one row of three finite numbers per code, and the codes 0, 1, ..., N-1 in
order (within 1e-6). Of the coarse part's I(OUTP) it measures, with the LSB as the
endpoint average:

    LSB   = (I(N-1) - I(0)) / (N-1)          coarse_lsb_na
    FS    = I(N-1) - I(0)                    coarse_fs_ua
    DNL_k = (I(k) - I(k-1)) / LSB - 1        coarse_dnl_lsb = max |DNL_k|, k = 1..N-1
                                             coarse_dnl_code = that k (the lowest on a tie)

The fine part is optional and needs the coarse one. Of its I(OUTP), with the steps
S_k = I(k) - I(k-1), k = 1..255, it measures

    count of S_k <= 0 (as read, no band)     fine_nonpositive_steps: the fine code is not
                                             monotonic where a step does not rise
    min S_k                                  fine_min_step_na (negative when falling)
                                             fine_min_step_code = that k (the lowest on a tie)
    (I(255) - I(0)) / 255                    fine_lsb_na
    (I(255) - I(0)) / coarse LSB             fine_fs_coarse_lsb: how many coarse LSBs the
                                             fine ladder spans on OUTP
    S_128 / fine LSB                         fine_msb_step_lsb: the 127 to 128 step, which
                                             the ladder's first split alone sets

A full scale that is zero or negative fails, in either part: the DAC sank no current, or
the sense is swapped. Every file is read and checked before any line is printed, so a run
that fails prints no `name = number` line at all, a message on stderr, and exits with
status 2.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODE_TOL = 1e-6   # a code's distance from its integer; the sweep is written as %.8e
TIE_LSB = 1e-6    # DNLs closer than this are a tie: the file's 9 digits resolve no finer
TIE_STEP_LSB = 1e-5  # fine steps closer than this are a tie: 9 digits of 4 values up to
                     # 255 LSB put up to 5e-6 LSB between two steps built equal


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
FINE = Part("fine", 256, ("i(vop)", "i(von)"), "i(vop)")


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


def full_scale(path: Path, part: Part, current: list[float]) -> float:
    """I(N-1) - I(0) in A; zero or negative fails."""
    fs = current[-1] - current[0]
    if not fs > 0:
        raise MeasureError(f"{path}: full scale {part.output}(code {part.codes - 1}) - "
                           f"{part.output}(code 0) = {fs:.6g} A is not positive: the DAC sinks "
                           f"no current from OUTP, or the sense of {part.output} is swapped")
    return fs


def linearity(path: Path, part: Part, current: list[float]) -> list[tuple[str, str]]:
    """The part's `name = number` lines: largest |DNL|, its code, LSB and full scale."""
    fs = full_scale(path, part, current)
    lsb = fs / (part.codes - 1)
    dnl = {k: abs((current[k] - current[k - 1]) / lsb - 1) for k in range(1, part.codes)}
    dnl_max = max(dnl.values())
    dnl_code = min(k for k, d in dnl.items() if d >= dnl_max - TIE_LSB)
    p = part.name
    return [(f"{p}_dnl_lsb", f"{dnl_max:.6g}"), (f"{p}_lsb_na", f"{lsb * 1e9:.6g}"),
            (f"{p}_fs_ua", f"{fs * 1e6:.6g}"), (f"{p}_dnl_code", f"{dnl_code:d}")]


def monotonicity(path: Path, part: Part, current: list[float],
                 coarse_lsb: float) -> list[tuple[str, str]]:
    """The fine part's lines: steps that do not rise, the smallest step and its code, the
    LSB, and the full scale in LSBs of the coarse part (coarse_lsb, in A)."""
    fs = full_scale(path, part, current)
    lsb = fs / (part.codes - 1)
    step = {k: current[k] - current[k - 1] for k in range(1, part.codes)}
    nonpositive = sum(1 for s in step.values() if s <= 0)
    step_min = min(step.values())
    step_code = min(k for k, s in step.items() if s <= step_min + TIE_STEP_LSB * lsb)
    p = part.name
    mid = part.codes // 2       # the step that the first split alone sets (127 to 128)
    return [(f"{p}_nonpositive_steps", f"{nonpositive:d}"),
            (f"{p}_min_step_na", f"{step_min * 1e9:.6g}"),
            (f"{p}_min_step_code", f"{step_code:d}"), (f"{p}_lsb_na", f"{lsb * 1e9:.6g}"),
            (f"{p}_fs_coarse_lsb", f"{fs / coarse_lsb:.6g}"),
            (f"{p}_msb_step_lsb", f"{step[mid] / lsb:.6g}")]


def measure_dac(coarse: Path, fine: Path | None = None) -> list[str]:
    """The coarse part's lines, then the fine part's when a fine file is given; both files
    are read first, and a MeasureError from either leaves nothing to print."""
    i_coarse = read_sweep(coarse, COARSE)
    i_fine = read_sweep(fine, FINE) if fine is not None else None
    found = linearity(coarse, COARSE, i_coarse)
    if i_fine is not None:
        coarse_lsb = (i_coarse[-1] - i_coarse[0]) / (COARSE.codes - 1)
        found += monotonicity(fine, FINE, i_fine, coarse_lsb)
    return [f"{name} = {value}" for name, value in found]


def run_dac(coarse: Path, fine: Path | None = None) -> int:
    """python -m neptrim measure dac: print the lines, or an error and nothing else."""
    try:
        lines = measure_dac(coarse, fine)
    except MeasureError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
