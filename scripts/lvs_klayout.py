"""LVS of our SG13G2 cells with the kit's own KLayout deck; the deck's verdict decides.

Usage: python3 scripts/lvs_klayout.py CELL [CELL ...]
  layout    build/gds/sg13g2/CELL.gds        (--gds-dir)
  schematic build/netlists/sg13g2/CELL.spice (--netlist-dir), netlisted from xschem
  run       build/lvs_klayout/CELL/          (--out; emptied before each run)

For each cell the deck is run where the kit has it, as
  $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
      --layout=GDS --netlist=RUN/CELL.cdl --run_dir=RUN --topcell=CELL --run_mode=deep
(PYTHON_EXE: a Python with the klayout module; this interpreter if it is not set).
deep keeps the layout's hierarchy; --mode flat is the deck's default.

The netlist form the deck reads (RUN/CELL.cdl): the deck's SPICE reader takes a kit device
only as an element of the letter that its PREFIX_MAP (rule_decks/globals.lvs) gives the
model, M for the MOS models; an X line naming sg13_hv_nmos would be a call of a subcircuit
that no file defines. xschem's LVS netlist (lvs_format of sg13_hv_nmos.sym) already writes
M lines; the library's own netlist writes X lines (XM1 ... sg13_hv_nmos W=0.84u ...). The
copy joins continuation lines and turns an X line whose model the map gives M into an M
line (XM1 -> MM1, as xschem names it). A line it does not know (another element letter, an
X call of a subcircuit that neither the netlist nor the kit defines, a dot card other than
.subckt/.ends/.end) fails the run rather than be passed on.

The verdict: run_lvs.py exits 0 on a mismatch, so its exit code alone says only whether
the deck ran. A cell passes only if the deck exited 0, its log (RUN/CELL.log) holds exactly
one verdict line, "Congratulations! Netlists match.", and no other ERROR line, and its
report (RUN/CELL.lvsdb, read with klayout.db) holds the cross-reference of the top cell
with every circuit pair matched and as many devices on each side, at least one. A missing
or unreadable log or report, a log without a verdict, or a log and report that disagree
fail with a message, as does a deck that does not start, crashes or runs past --timeout.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK_SUBDIR = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs")
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
LVSDB_HEADER = "#%lvsdb-klayout"
MAX_DETAILS = 20


class LvsError(Exception):
    """The check could not run or could not read the deck's verdict: a failure."""


@dataclass
class Verdict:
    match: bool
    devices_layout: int = 0
    devices_schematic: int = 0
    details: list[str] = field(default_factory=list)
    warnings: int = 0


# --- the deck ---------------------------------------------------------------------------

def deck_dir() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LvsError("PDK_ROOT is not set")
    d = Path(pdk_root) / DECK_SUBDIR
    for f in ("run_lvs.py", "sg13g2.lvs", "rule_decks/globals.lvs"):
        if not (d / f).is_file():
            raise LvsError(f"the kit's LVS deck has no {d / f}")
    return d


def read_prefix_map(globals_lvs: Path) -> dict[str, str]:
    """The deck's PREFIX_MAP: model name -> SPICE element letter."""
    text = globals_lvs.read_text()
    m = re.search(r"PREFIX_MAP\s*=\s*\{(.*?)\}", text, re.S)
    if not m:
        raise LvsError(f"{globals_lvs}: no PREFIX_MAP")
    pairs = re.findall(r"'([^']+)'\s*=>\s*'([A-Z])'", m.group(1))
    if not pairs:
        raise LvsError(f"{globals_lvs}: PREFIX_MAP names no device")
    return {k.lower(): v for k, v in pairs}


# --- the netlist form the deck reads ------------------------------------------------------

def _logical_lines(text: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out or out[-1][1].startswith("*"):
                raise LvsError(f"line {n}: a continuation line without a line to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line))
    return out


def _model(tokens: list[str]) -> str:
    names = [t for t in tokens[1:] if "=" not in t]
    if len(names) < 2:
        raise LvsError(f"no nets and model in '{' '.join(tokens)}'")
    return names[-1]


def write_cdl(src: Path, dst: Path, cell: str, prefix_map: dict[str, str]) -> None:
    """Write the netlist src in the form the deck reads (see the module's docstring)."""
    if not src.is_file():
        raise LvsError(f"no schematic netlist {src}")
    lines = _logical_lines(src.read_text())
    defined = {ln.split()[1].lower() for _, ln in lines
               if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    if cell.lower() not in defined:
        raise LvsError(f"{src}: no '.subckt {cell}'")
    out = []
    for n, ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            out.append(ln)
            continue
        tokens = s.split()
        head = tokens[0].lower()
        where = f"{src}:{n}"
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".end"):
                raise LvsError(f"{where}: card {tokens[0]} is not one this check passes to the deck")
            out.append(s)
            continue
        letter = head[0]
        model = _model(tokens).lower()
        if letter == "x":
            if model in defined:
                out.append(s)
            elif prefix_map.get(model) == "M":
                out.append("M" + s[1:])
            elif model in prefix_map:
                raise LvsError(f"{where}: X line of kit device {model}: only MOS (M) lines are "
                               "turned into the deck's form")
            else:
                raise LvsError(f"{where}: calls subcircuit {model}, which neither the netlist "
                               "nor the kit defines")
        elif letter == "m":
            if prefix_map.get(model) != "M":
                raise LvsError(f"{where}: MOS of model {model}, which the kit's deck does not know")
            out.append(s)
        else:
            raise LvsError(f"{where}: element {tokens[0]} is not one this check passes to the deck")
    dst.write_text("\n".join(out) + "\n")


# --- the deck's verdict -------------------------------------------------------------------

def read_log_verdict(log: Path) -> bool:
    """True for the deck's match line, False for its mismatch line; anything else fails."""
    if not log.is_file():
        raise LvsError(f"the deck wrote no log {log}")
    try:
        lines = log.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise LvsError(f"cannot read the deck's log {log}: {exc}") from None
    matches = [ln for ln in lines if MATCH_LINE in ln]
    mismatches = [ln for ln in lines if MISMATCH_LINE in ln]
    errors = [ln for ln in lines if "ERROR" in ln and MISMATCH_LINE not in ln]
    if errors:
        raise LvsError(f"{log}: the deck logged an error: {errors[0].strip()}")
    if len(matches) + len(mismatches) != 1:
        raise LvsError(f"{log}: {len(matches)} match and {len(mismatches)} mismatch lines, "
                       "not one verdict")
    return bool(matches)


def _name(obj) -> str:
    if obj is None:
        return "(none)"
    n = obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name
    return n() if callable(n) else str(n)


def _device(dev) -> str:
    if dev is None:
        return "(none)"
    params = " ".join(f"{p.name}={dev.parameter(p.name):g}"
                      for p in dev.device_class().parameter_definitions() if p.name in ("W", "L"))
    return f"{_name(dev)} {dev.device_class().name} {params}".strip()


def read_report(lvsdb: Path, cell: str) -> Verdict:
    """The cross-reference in the deck's report: match, device counts, what mismatched."""
    import klayout.db as kdb

    if not lvsdb.is_file():
        raise LvsError(f"the deck wrote no report {lvsdb}")
    try:
        with lvsdb.open() as f:
            first = f.readline().strip()
    except (OSError, UnicodeDecodeError) as exc:
        raise LvsError(f"cannot read the deck's report {lvsdb}: {exc}") from None
    if first != LVSDB_HEADER:
        raise LvsError(f"{lvsdb}: not a KLayout LVS report (first line {first[:40]!r})")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise LvsError(f"cannot read the deck's report {lvsdb}: {exc}") from None
    # the reader takes a report without netlists or cross-reference without complaint
    if lvs.netlist() is None or lvs.reference is None:
        raise LvsError(f"{lvsdb}: the report holds no layout or no schematic netlist")
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise LvsError(f"{lvsdb}: the report holds no cross-reference")
    X = kdb.NetlistCrossReference
    good = (X.Match, X.MatchWithWarning)
    top = None
    details: list[str] = []
    warnings = 0
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is not None and b is not None and a.name.lower() == cell.lower() \
                and b.name.lower() == cell.lower():
            top = cp
        if cp.status() in good:
            warnings += sum(1 for n in xref.each_net_pair(cp) if n.status() == X.MatchWithWarning)
            continue
        details.append(f"circuit {_name(a)} vs {_name(b)}: {cp.status()}")
        for kind, pairs, show in (("net", xref.each_net_pair(cp), _name),
                                  ("device", xref.each_device_pair(cp), _device),
                                  ("pin", xref.each_pin_pair(cp), _name),
                                  ("subcircuit", xref.each_subcircuit_pair(cp), _name)):
            for pr in pairs:
                if pr.status() not in good:
                    details.append(f"  {kind} {show(pr.first())} vs {show(pr.second())}: {pr.status()}")
    if top is None:
        raise LvsError(f"{lvsdb}: no cross-reference of cell {cell} with its schematic")
    nl, ns = flat_devices(top.first()), flat_devices(top.second())
    match = not details and nl == ns and nl > 0
    if nl != ns:
        details.append(f"devices: {nl} in the layout, {ns} in the schematic")
    elif nl == 0:
        details.append("no device on either side: nothing was compared")
    # the comparer's own messages (E: error), for the reader of a mismatch
    text = lvsdb.read_text()
    details += [f"  deck: {m}" for m in re.findall(r"M\(E B\('(.*?)'\)\)", text)]
    return Verdict(match, nl, ns, details, warnings)


def flat_devices(circuit) -> int:
    """Devices of a circuit and of all that it places, counted once per placement: a top
    cell that only places others (trim: bias and cdac) holds them all."""
    return sum(1 for _ in circuit.each_device()) + sum(
        flat_devices(sc.circuit_ref()) for sc in circuit.each_subcircuit())


def read_verdict(run_dir: Path, base: str, cell: str, exit_code: int) -> Verdict:
    """The deck's verdict on one run: its log, its report and its exit code must agree."""
    if exit_code != 0:
        raise LvsError(f"the deck exited with status {exit_code} (see {run_dir / 'run_lvs.out'})")
    log_match = read_log_verdict(run_dir / f"{base}.log")
    v = read_report(run_dir / f"{base}.lvsdb", cell)
    if log_match and not v.match:
        raise LvsError("the deck's log says match, its report does not: "
                       + "; ".join(v.details[:3]))
    if not log_match and v.match:
        # compare matched, the deck's strict port check (flag_missing_ports) did not
        v.match = False
        v.details.append("cross-reference matched; the deck's top-level port check failed "
                         "(a port without its label, or a label on no port)")
    return v


# --- one cell -----------------------------------------------------------------------------

def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE") or sys.executable
    if not shutil.which(exe):
        raise LvsError(f"PYTHON_EXE {exe} is not an executable")
    return exe


def check_layout(gds: Path, cell: str) -> None:
    import klayout.db as kdb

    if not gds.is_file():
        raise LvsError(f"no layout {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise LvsError(f"cannot read layout {gds}: {exc}") from None
    if not ly.has_cell(cell):
        raise LvsError(f"{gds} has no cell {cell}")


def run_cell(cell: str, gds: Path, netlist: Path, run_dir: Path, mode: str = "deep",
             timeout: float = 1800) -> tuple[Verdict, float, list[str]]:
    gds, netlist, run_dir = gds.resolve(), netlist.resolve(), run_dir.resolve()
    deck = deck_dir()
    if not shutil.which("klayout"):
        raise LvsError("klayout is not on PATH (the deck runs klayout -b)")
    exe = python_exe()
    if not netlist.is_file():
        raise LvsError(f"no schematic netlist {netlist}")
    check_layout(gds, cell)
    # a report left from an earlier run must not be read as this run's
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cdl = run_dir / f"{cell}.cdl"
    write_cdl(netlist, cdl, cell, read_prefix_map(deck / "rule_decks" / "globals.lvs"))
    cmd = [exe, str(deck / "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={cell}", f"--run_mode={mode}"]
    t0 = time.monotonic()
    with open(run_dir / "run_lvs.out", "w") as out:
        try:
            # own process group: on a time-out the klayout that run_lvs.py started goes too
            proc = subprocess.Popen(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, start_new_session=True)
        except OSError as exc:
            raise LvsError(f"the deck did not start: {exc}") from None
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise LvsError(f"the deck ran past {timeout:g} s") from None
    seconds = time.monotonic() - t0
    base = gds.name.split(".")[0]  # the deck names its log and report after the GDS file
    return read_verdict(run_dir, base, cell, rc), seconds, cmd


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="lvs_klayout",
                                 description="LVS of SG13G2 cells with the kit's KLayout deck")
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--gds-dir", type=Path, default=ROOT / "build/gds/sg13g2")
    ap.add_argument("--netlist-dir", type=Path, default=ROOT / "build/netlists/sg13g2")
    ap.add_argument("--gds", type=Path, help="the layout, for one cell (instead of --gds-dir)")
    ap.add_argument("--netlist", type=Path, help="the schematic netlist, for one cell")
    ap.add_argument("--out", type=Path, default=ROOT / "build/lvs_klayout")
    ap.add_argument("--mode", choices=["deep", "flat"], default="deep")
    ap.add_argument("--timeout", type=float, default=1800, help="seconds per cell")
    args = ap.parse_args(argv)
    if (args.gds or args.netlist) and len(args.cells) != 1:
        ap.error("--gds and --netlist take one cell")
    failed = 0
    for cell in args.cells:
        gds = args.gds or args.gds_dir / f"{cell}.gds"
        net = args.netlist or args.netlist_dir / f"{cell}.spice"
        run_dir = args.out / cell
        try:
            v, seconds, cmd = run_cell(cell, gds, net, run_dir, args.mode, args.timeout)
        except LvsError as exc:
            print(f"lvs_klayout: {cell}: ERROR: {exc}", file=sys.stderr)
            failed += 1
            continue
        word = "MATCH" if v.match else "MISMATCH"
        print(f"lvs_klayout: {cell}: {word} (sg13g2.lvs, {args.mode}; {v.devices_layout} devices in "
              f"the layout, {v.devices_schematic} in the schematic; {v.warnings} nets matched "
              f"with a warning; {seconds:.1f} s; {run_dir})")
        for d in v.details[:MAX_DETAILS]:
            print(f"  {d}")
        if len(v.details) > MAX_DETAILS:
            print(f"  ... {len(v.details) - MAX_DETAILS} more in {run_dir}")
        (run_dir / "verdict.txt").write_text(
            f"cell = {cell}\nverdict = {word}\nseconds = {seconds:.1f}\n"
            f"devices_layout = {v.devices_layout}\ndevices_schematic = {v.devices_schematic}\n"
            f"command = {' '.join(cmd)}\n" + "".join(f"detail = {d.strip()}\n" for d in v.details))
        failed += not v.match
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
