"""The supply bench's measurement, read from the file that its ngspice run writes.

The supply bench (architecture section 2) holds the extracted trim block at vdd = 3.6 V,
drives V(OUTP) and V(OUTN) about VCM = vdd / 2 from ideal sources through 0 V ammeters and
feeds IREF from a rail of its own, so that the block's current is

    idd = I(VDD) + I(IREF) + I(OUTP) + I(OUTN)

each the current into the block (the DAC's share is the current that the outputs supply,
the amplifier's side of the steering). The deck writes supply.txt with `set wr_vecnames`,
`set wr_singlescale` and wrdata, every analysis appended (`set appendwrite`) under the one
header line: a first column of the analysis's scale (read and not used), then

    v(vd) v(cmp) v(vdd) i(vdd) i(vmi) i(vmp) i(vmn) i(vss) v(c0) .. v(c5) v(f0) .. v(f7)

v(vd) = V(OUTP) - V(OUTN), i(vdd) the supply source's current in ngspice's sense (negative
while it delivers), i(vmi), i(vmp) and i(vmn) the ammeters' currents into IREF, OUTP and
OUTN, i(vss) the current out of the block's VSS. A row is

- transit, and not read, when a code pin is at neither rail (within 1 mV of one: the
  bench's sources hold the pins at the rails, and a pin between is a code edge), or when
  15 mV < |vd| < 50 mV (the bench moving between its states);
- static when |vd| = 50 mV (OUTP and OUTN at VCM +- 25 mV, and swapped); the last row of
  each run of rows in one static state (code and sign) is its reading, the state settled
  (a DC sweep's point is a run of one; a transient holds each state for tens of us): its
  name is idd_CODE_SIGN_ua, CODE zero (C = 0, F = 0), mid (C = 32, F = 128), full
  (C = 63, F = 255) or cCfF,
  SIGN pos (vd > 0) or neg; CMP must be within 0.1 V of a rail;
- a band point when |vd| <= 15 mV: the sweep of V(OUTP) - V(OUTN) from +15 mV to -15 mV
  and back (DC sweeps continued from point to point, or a slow transient ramp). A band
  point counts as a resting state only when V(CMP) is within 0.1 V of a rail; the others
  are the comparator switching, whose largest current is printed apart as
  idd_edge_peak_ua, a design figure and not part of idd_ua (fourth review, U-8).

The band points, in the file's order, form one falling run (+15 mV to -15 mV) and one
rising run (-15 mV to +15 mV); each must span the whole band, step by at most 0.2 mV
(third review, T-6), and see CMP cross vdd / 2 exactly once, falling in the falling run
and rising in the rising run. Those crossings are the comparator's trip points inside
trim. It prints

    idd_ua             the largest of every static reading and every resting band point
    idd_CODE_SIGN_ua   each static reading
    idd_band_down_ua   the falling run's largest resting current
    idd_band_up_ua     the rising run's largest resting current
    trip_dn_mv, trip_up_mv, hysteresis_mv, offset_mv   the trip points seen in the band
    band_points, edge_points, max_step_mv              what the band held
    idd_edge_peak_ua   the largest current while CMP switches (only when edge_points > 0)
    idd_vss_ua         the current out of VSS at the row that gave idd_ua
    idd_worst_vd_mv    V(OUTP) - V(OUTN) at that row

Every static reading must equal the current out of VSS within 0.05 uA + 0.2 % (a second
reading of the same figure, through the other rail). Band points are not held to it: in
a transient, a point just after CMP's edge is within 0.1 V of a rail while CL and the
nodes' capacitances to ground still draw (0.3 uA at tt on SKY130), and it counts as the
issue's rule says.

Exit 2, the file cannot be measured: missing or empty; a header without those names; a
row whose field count differs or with a field that is not a finite number; vdd not above
0; no static reading at vd > 0 or at vd < 0; a static reading with CMP off the rails; a
band that is not one falling and one rising run across the whole band; a step over
0.2 mV; a run in which CMP does not cross vdd / 2 exactly once, in its sense; a counted
current that is not above 0; a static reading that disagrees with VSS's.
Everything is read and checked before any line is printed, so a run that fails prints no
`name = number` line, a message on stderr, and exit status 2.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, number, read_text

COARSE_PINS = tuple(f"v(c{k})" for k in range(6))
FINE_PINS = tuple(f"v(f{k})" for k in range(8))
NAMES = ("v(vd)", "v(cmp)", "v(vdd)", "i(vdd)", "i(vmi)", "i(vmp)", "i(vmn)",
         "i(vss)") + COARSE_PINS + FINE_PINS
VD_STATIC = 0.050        # V(OUTP) - V(OUTN) of a static reading, V
VD_BAND = 0.015          # the band's half width, V
VD_TOL = 1e-6            # V: how near a row's vd must be to those bounds
STEP_MAX = 0.2e-3        # V: the largest step of V(OUTP) - V(OUTN) in the band
STEP_TOL = 1e-9          # V
CMP_RAIL = 0.1           # V: CMP within this of a rail is a resting state
CODE_RAIL = 1e-3         # V: a code pin within this of a rail reads that rail; the bench's
                         # sources hold the pins there, and a pin between is an edge
VSS_ABS = 0.05e-6        # A: the VSS reading's allowance, absolute
VSS_REL = 2e-3           # and relative
CODE_NAMES = {(0, 0): "zero", (32, 128): "mid", (63, 255): "full"}


@dataclass(frozen=True)
class Row:
    """One row of supply.txt, in the bench's terms."""
    line: int
    vd: float           # V(OUTP) - V(OUTN), V
    cmp: float          # V
    vdd: float          # V
    idd: float          # current into the block, A
    ivss: float         # current out of VSS, A
    code: tuple[int, int] | None   # (C, F); None when a pin is at neither rail


def _bits(values: list[float], vdd: float) -> int | None:
    band = CODE_RAIL
    code = 0
    for k, v in enumerate(values):
        if abs(v - vdd) < band:
            code |= 1 << k
        elif not abs(v) < band:
            return None
    return code


def read_rows(path: Path) -> list[Row]:
    """Every row of supply.txt; MeasureError when the file cannot be read as the bench
    writes it."""
    lines = read_text(path, "the supply bench").splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    names = [w.lower() for w in header[1:]]
    missing = [w for w in NAMES if w not in names]
    if missing:
        raise MeasureError(f"{path}: line 1: the header lacks {' '.join(missing)} (set "
                           f"wr_vecnames, set wr_singlescale)")
    col = {w: names.index(w) + 1 for w in NAMES}
    rows = []
    for n, s in enumerate(lines[1:], start=2):
        words = s.split()
        if not words:
            raise MeasureError(f"{path}: line {n}: empty line")
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {n}: {len(words)} fields, expected "
                               f"{len(header)} as the header names")
        x = [number(path, n, w) for w in words]
        vdd = x[col["v(vdd)"]]
        if not vdd > 0:
            raise MeasureError(f"{path}: line {n}: v(vdd) = {vdd:.6g} V is not above 0")
        c = _bits([x[col[p]] for p in COARSE_PINS], vdd)
        f = _bits([x[col[p]] for p in FINE_PINS], vdd)
        idd = -x[col["i(vdd)"]] + x[col["i(vmi)"]] + x[col["i(vmp)"]] + x[col["i(vmn)"]]
        rows.append(Row(line=n, vd=x[col["v(vd)"]], cmp=x[col["v(cmp)"]], vdd=vdd, idd=idd,
                        ivss=x[col["i(vss)"]],
                        code=None if c is None or f is None else (c, f)))
    if not rows:
        raise MeasureError(f"{path}: no rows after the header")
    return rows


def _resting(r: Row) -> bool:
    return r.cmp <= CMP_RAIL or r.cmp >= r.vdd - CMP_RAIL


def _check_current(path: Path, r: Row) -> None:
    if not r.idd > 0:
        raise MeasureError(f"{path}: line {r.line}: the block's current {r.idd * 1e6:.6g} uA "
                           f"is not above 0")
    if abs(r.idd - r.ivss) > VSS_ABS + VSS_REL * abs(r.idd):
        raise MeasureError(f"{path}: line {r.line}: the current into the block, "
                           f"{r.idd * 1e6:.6g} uA, and out of VSS, {r.ivss * 1e6:.6g} uA, "
                           f"differ by more than {VSS_ABS * 1e6:g} uA + {VSS_REL:.1%}")


def _code_name(code: tuple[int, int]) -> str:
    return CODE_NAMES.get(code, f"c{code[0]}f{code[1]}")


def _runs(rows: list[Row]) -> list[list[Row]]:
    """The band points split into monotone runs: a run ends where the file leaves the
    band or V(OUTP) - V(OUTN) turns; a turning point ends one run and starts the next."""
    runs: list[list[Row]] = []
    cur: list[Row] = []
    sense = 0
    prev_line = None
    for r in rows:
        if cur and r.line != prev_line + 1:
            runs.append(cur)
            cur, sense = [], 0
        if len(cur) >= 1:
            d = r.vd - cur[-1].vd
            s = (d > 0) - (d < 0)
            if s and sense and s != sense:
                runs.append(cur)
                cur, sense = [cur[-1]], 0
            if s:
                sense = s
        cur.append(r)
        prev_line = r.line
    if cur:
        runs.append(cur)
    return runs


def _crossing(path: Path, run: list[Row], falling: bool) -> float:
    """vd where CMP crosses vdd / 2, linear between the two rows around it."""
    found = []
    for a, b in zip(run, run[1:]):
        mid = a.vdd / 2
        if (a.cmp - mid) * (b.cmp - mid) < 0 or (b.cmp == mid != a.cmp):
            found.append((a, b))
    what = "falling" if falling else "rising"
    if len(found) != 1:
        raise MeasureError(f"{path}: the {what} run (lines {run[0].line} to {run[-1].line}) "
                           f"sees CMP cross vdd / 2 {len(found)} times, expected once")
    a, b = found[0]
    if (b.cmp < a.cmp) != falling:
        raise MeasureError(f"{path}: the {what} run (lines {run[0].line} to {run[-1].line}): "
                           f"CMP {'rises' if falling else 'falls'} at line {b.line}; the "
                           f"comparator's sense is reversed")
    mid = a.vdd / 2
    return a.vd + (mid - a.cmp) * (b.vd - a.vd) / (b.cmp - a.cmp)


def measure_supply(path: Path) -> list[str]:
    """The supply bench's lines; MeasureError leaves nothing to print."""
    rows = read_rows(path)
    statics, band = [], []
    held = None             # the static state of the row before, and its last row
    for r in rows:
        state = None
        if r.code is not None and abs(abs(r.vd) - VD_STATIC) <= VD_TOL:
            state = (r.code, r.vd > 0)
        if held and held[0] != state:
            statics.append(held[1])
        held = (state, r) if state else None
        if r.code is not None and abs(r.vd) <= VD_BAND + VD_TOL:
            band.append(r)
    if held:
        statics.append(held[1])
    for sign, name in ((1, "vd > 0"), (-1, "vd < 0")):
        if not any(r.vd * sign > 0 for r in statics):
            raise MeasureError(f"{path}: no static reading at {name} (|vd| = "
                               f"{VD_STATIC * 1e3:g} mV, code pins at the rails)")
    named: dict[str, Row] = {}
    for r in statics:
        if not _resting(r):
            raise MeasureError(f"{path}: line {r.line}: a static reading at vd = "
                               f"{r.vd * 1e3:.6g} mV with CMP at {r.cmp:.4g} V, not within "
                               f"{CMP_RAIL:g} V of a rail")
        _check_current(path, r)
        key = f"idd_{_code_name(r.code)}_{'pos' if r.vd > 0 else 'neg'}_ua"
        if key not in named or r.idd > named[key].idd:
            named[key] = r
    runs = _runs(band)
    falling = [u for u in runs if len(u) > 1 and u[-1].vd < u[0].vd]
    rising = [u for u in runs if len(u) > 1 and u[-1].vd > u[0].vd]
    if len(falling) != 1 or len(rising) != 1 or len(runs) != 2:
        raise MeasureError(f"{path}: the band holds {len(falling)} falling and {len(rising)} "
                           f"rising runs of V(OUTP) - V(OUTN) ({len(runs)} in all), expected "
                           f"one of each")
    figures: dict[str, float] = {}
    worst: Row | None = None
    max_step = 0.0
    edge: list[Row] = []
    trips = {}
    for run, down in ((falling[0], True), (rising[0], False)):
        hi, lo = max(r.vd for r in run), min(r.vd for r in run)
        if hi < VD_BAND - VD_TOL or lo > -VD_BAND + VD_TOL:
            raise MeasureError(f"{path}: the {'falling' if down else 'rising'} run spans "
                               f"{lo * 1e3:.6g} to {hi * 1e3:.6g} mV, not the whole band of "
                               f"+-{VD_BAND * 1e3:g} mV")
        for a, b in zip(run, run[1:]):
            step = abs(b.vd - a.vd)
            if step > STEP_MAX + STEP_TOL:
                raise MeasureError(f"{path}: line {b.line}: V(OUTP) - V(OUTN) steps "
                                   f"{step * 1e3:.6g} mV, over {STEP_MAX * 1e3:g} mV")
            max_step = max(max_step, step)
        trips[down] = _crossing(path, run, down)
        rest = [r for r in run if _resting(r)]
        if not rest:
            raise MeasureError(f"{path}: the {'falling' if down else 'rising'} run holds "
                               f"no resting point")
        for r in rest:
            if not r.idd > 0:
                raise MeasureError(f"{path}: line {r.line}: the block's current "
                                   f"{r.idd * 1e6:.6g} uA is not above 0")
        top = max(rest, key=lambda r: r.idd)
        figures["idd_band_down_ua" if down else "idd_band_up_ua"] = top.idd
        if worst is None or top.idd > worst.idd:
            worst = top
        edge += [r for r in run if not _resting(r)]
    for r in named.values():
        if r.idd > worst.idd:
            worst = r
    seen = {}
    for r in edge:          # a turning point is in both runs; count it once
        seen[r.line] = r
    edge = list(seen.values())
    lines = [f"idd_ua = {worst.idd * 1e6:.6g}"]
    lines += [f"{k} = {named[k].idd * 1e6:.6g}" for k in sorted(named)]
    lines += [f"{k} = {v * 1e6:.6g}" for k, v in figures.items()]
    up, dn = trips[False], trips[True]
    lines += [f"trip_dn_mv = {dn * 1e3:.6g}", f"trip_up_mv = {up * 1e3:.6g}",
              f"hysteresis_mv = {(up - dn) * 1e3:.6g}",
              f"offset_mv = {(up + dn) / 2 * 1e3:.6g}",
              f"band_points = {len({r.line for r in band if _resting(r)})}",
              f"edge_points = {len(edge)}",
              f"max_step_mv = {max_step * 1e3:.6g}"]
    if edge:
        lines.append(f"idd_edge_peak_ua = {max(r.idd for r in edge) * 1e6:.6g}")
    lines.append(f"idd_vss_ua = {worst.ivss * 1e6:.6g}")
    lines.append(f"idd_worst_vd_mv = {worst.vd * 1e3:.6g}")
    return lines


def run_supply(path: Path) -> int:
    """python -m neptrim measure supply FILE: print the lines, or an error and nothing
    else; exit 2 for a file that cannot be measured."""
    try:
        lines = measure_supply(path)
    except MeasureError as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
