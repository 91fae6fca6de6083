"""The dac benches' measurements, read from the files that their ngspice runs write.

Two benches, one DC sweep each. dac_coarse walks the coarse code 0..63 with F = 0 and
writes dac_coarse.txt; dac_fine walks the fine code 0..255 with the coarse code at 0 (so
that i(vop) is the fine ladder's current alone), then the coarse code 63 with F = 0, and
writes dac_fine.txt and dac_ends.txt, the coarse codes 0 and 63 that give the coarse LSB
the fine full scale is measured in. Each file is written from a plot of its own, its
code the scale (`setplot new`, `setscale coarse_code` or `fine_code`), with

    set wr_singlescale
    set wr_vecnames
    wrdata dac_coarse.txt i(vop) i(von)

which ngspice 45 writes as a header line of vector names (the scale's, e.g. `coarse_code`,
then `i(vop)` and `i(von)`) and one row per code: the code and the two currents in A, each
as `%.8e`. i(vop) is the current that the DAC sinks from OUTP.

The decks walk their codes in Gray order, one bit a point (architecture section 5), and
write each point's code as read back from the code pins, so the rows come in the order
walked. Each file must hold that header and exactly one row of three finite numbers per
code, each code a whole number (within 1e-6) of the sweep's, none missing and none
repeated: dac_coarse.txt 0..63; dac_fine.txt 0..255; dac_ends.txt 0 and 63. The rows are
sorted by code before anything is measured. Of the coarse sweep's I(OUTP), N = 64 codes,
it measures, with the LSB as the endpoint average:

    LSB   = (I(N-1) - I(0)) / (N-1)          coarse_lsb_na
    FS    = I(N-1) - I(0)                    coarse_fs_ua
    DNL_k = (I(k) - I(k-1)) / LSB - 1        coarse_dnl_lsb = max |DNL_k|, k = 1..N-1
                                             coarse_dnl_code = that k (the lowest on a tie)

Of the fine sweep's I(OUTP), with the steps S_k = I(k) - I(k-1), k = 1..255, and the
coarse LSB of the ends, (I_ends(63) - I_ends(0)) / 63, it measures

    count of S_k <= 0 (as read, no band)     fine_nonpositive_steps: the fine code is not
                                             monotonic where a step does not rise
    min S_k                                  fine_min_step_na (negative when falling)
                                             fine_min_step_code = that k (the lowest on a tie)
    (I(255) - I(0)) / 255                    fine_lsb_na
    (I(255) - I(0)) / coarse LSB             fine_fs_coarse_lsb: how many coarse LSBs the
                                             fine ladder spans on OUTP
    S_128 / fine LSB                         fine_msb_step_lsb: the 127 to 128 step, which
                                             the ladder's first split alone sets

A full scale that is zero or negative fails, in any file: the DAC sank no current, or the
sense is swapped. Every file is read and checked before any line is printed, so a run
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
    """One file of a dac bench: its codes, its vectors and the prefix of its names."""
    name: str                  # coarse, fine, ends
    codes: tuple[int, ...]     # the codes of its rows, in order
    vectors: tuple[str, ...]   # vector names after the scale's, as the header writes them
    output: str                # the vector measured: the current sunk from OUTP

    def runs(self) -> str:
        """The codes in words, for messages."""
        if self.codes == tuple(range(len(self.codes))):
            return f"codes 0..{self.codes[-1]}"
        return "codes " + ", ".join(str(c) for c in self.codes)


COARSE = Part("coarse", tuple(range(64)), ("i(vop)", "i(von)"), "i(vop)")
FINE = Part("fine", tuple(range(256)), ("i(vop)", "i(von)"), "i(vop)")
ENDS = Part("ends", (0, 63), ("i(vop)", "i(von)"), "i(vop)")


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_text(path: Path, bench: str = "the bench") -> str:
    """A bench's output file as text; MeasureError when it is missing or unreadable."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (did {bench}'s wrdata run?)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read: {exc}") from None


def number(path: Path, n: int, word: str) -> float:
    """A field of line n of a bench's file as a finite number; MeasureError otherwise."""
    try:
        x = float(word)
    except ValueError:
        raise MeasureError(f"{path}: line {n}: '{word}' is not a number") from None
    if not math.isfinite(x):
        raise MeasureError(f"{path}: line {n}: '{word}' is not a finite number")
    return x


def read_sweep(path: Path, part: Part) -> list[float]:
    """The measured current of each of the part's codes, in A, from one wrdata file."""
    text = read_text(path)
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
        rows.append([number(path, n, word) for word in words])
    if len(rows) != len(part.codes):
        raise MeasureError(f"{path}: {len(rows)} points, expected {len(part.codes)} "
                           f"({part.runs()})")
    line_of = {}    # code: the line it was read on
    for n, row in enumerate(rows, start=2):
        code = round(row[0])
        if abs(row[0] - code) > CODE_TOL or code not in part.codes:
            raise MeasureError(f"{path}: line {n}: code {row[0]:.8g} is not one of the sweep's "
                               f"({part.runs()})")
        if code in line_of:
            raise MeasureError(f"{path}: line {n}: code {code} repeated (first on line "
                               f"{line_of[code]})")
        line_of[code] = n
    # as many rows as codes, each a code of the sweep and none twice: none is missing
    col = 1 + part.vectors.index(part.output)
    by_code = {round(row[0]): row[col] for row in rows}
    return [by_code[code] for code in part.codes]


def full_scale(path: Path, part: Part, current: list[float]) -> float:
    """I(last code) - I(first code) in A; zero or negative fails."""
    fs = current[-1] - current[0]
    if not fs > 0:
        raise MeasureError(f"{path}: full scale {part.output}(code {part.codes[-1]}) - "
                           f"{part.output}(code {part.codes[0]}) = {fs:.6g} A is not positive: "
                           f"the DAC sinks no current from OUTP, or the sense of {part.output} "
                           f"is swapped")
    return fs


def lsb_of(path: Path, part: Part, current: list[float]) -> float:
    """The endpoint LSB in A: the full scale over the codes it spans."""
    return full_scale(path, part, current) / (part.codes[-1] - part.codes[0])


def linearity(path: Path, part: Part, current: list[float]) -> list[tuple[str, str]]:
    """The coarse lines: largest |DNL|, its code, LSB and full scale."""
    lsb = lsb_of(path, part, current)
    fs = current[-1] - current[0]
    dnl = {k: abs((current[k] - current[k - 1]) / lsb - 1) for k in range(1, len(current))}
    dnl_max = max(dnl.values())
    dnl_code = min(k for k, d in dnl.items() if d >= dnl_max - TIE_LSB)
    p = part.name
    return [(f"{p}_dnl_lsb", f"{dnl_max:.6g}"), (f"{p}_lsb_na", f"{lsb * 1e9:.6g}"),
            (f"{p}_fs_ua", f"{fs * 1e6:.6g}"), (f"{p}_dnl_code", f"{dnl_code:d}")]


def monotonicity(path: Path, part: Part, current: list[float],
                 coarse_lsb: float) -> list[tuple[str, str]]:
    """The fine lines: steps that do not rise, the smallest step and its code, the LSB,
    the full scale in coarse LSBs (coarse_lsb, in A) and the 127 to 128 step."""
    lsb = lsb_of(path, part, current)
    fs = current[-1] - current[0]
    step = {k: current[k] - current[k - 1] for k in range(1, len(current))}
    nonpositive = sum(1 for s in step.values() if s <= 0)
    step_min = min(step.values())
    step_code = min(k for k, s in step.items() if s <= step_min + TIE_STEP_LSB * lsb)
    p = part.name
    mid = len(current) // 2     # the step that the first split alone sets (127 to 128)
    return [(f"{p}_nonpositive_steps", f"{nonpositive:d}"),
            (f"{p}_min_step_na", f"{step_min * 1e9:.6g}"),
            (f"{p}_min_step_code", f"{step_code:d}"), (f"{p}_lsb_na", f"{lsb * 1e9:.6g}"),
            (f"{p}_fs_coarse_lsb", f"{fs / coarse_lsb:.6g}"),
            (f"{p}_msb_step_lsb", f"{step[mid] / lsb:.6g}")]


def measure_coarse(coarse: Path) -> list[str]:
    """The dac_coarse bench's lines."""
    found = linearity(coarse, COARSE, read_sweep(coarse, COARSE))
    return [f"{name} = {value}" for name, value in found]


def measure_fine(fine: Path, ends: Path) -> list[str]:
    """The dac_fine bench's lines; both files are read and both full scales checked first,
    and a MeasureError from either leaves nothing to print."""
    i_fine = read_sweep(fine, FINE)
    i_ends = read_sweep(ends, ENDS)
    full_scale(fine, FINE, i_fine)
    coarse_lsb = lsb_of(ends, ENDS, i_ends)
    found = monotonicity(fine, FINE, i_fine, coarse_lsb)
    return [f"{name} = {value}" for name, value in found]


def run_dac(coarse: Path | None = None, fine: Path | None = None,
            ends: Path | None = None) -> int:
    """python -m neptrim measure dac: --coarse FILE, or --fine FILE --ends FILE; print the
    lines, or an error and nothing else."""
    try:
        lines = measure_coarse(coarse) if coarse is not None else measure_fine(fine, ends)
    except MeasureError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
