"""python -m neptrim build --kit KIT --cell NAME --out DIR
python -m neptrim check arrays --kit KIT --config TABLE GDS...
python -m neptrim measure dac --coarse FILE
python -m neptrim measure dac --fine FILE --ends FILE
python -m neptrim measure sar FILE
python -m neptrim measure supply FILE
python -m neptrim measure settle FILE
python -m neptrim cost RUN_FOLDER [--kit KIT]

build writes DIR/NAME.gds and DIR/NAME.spice. Any error (unknown kit, garbled rule table,
unknown cell or parameter, a size off the grid or below the kit's minimum) is printed,
exits with status 2 and writes nothing.

check arrays reads each GDS back and checks its current-source arrays
(neptrim/check/arrays.py): a line per cell, a line per fault and a verdict line; exit 1
when a cell fails, 2 when the check cannot run (unknown kit, a rule or array table that
is missing, garbled or lacks what the check reads).

measure dac (neptrim/measure.py) reads the files of the dac benches: --coarse, the
dac_coarse bench's sweep (dac_coarse.txt), prints the coarse DNL, its code, LSB and full
scale; --fine with --ends, the dac_fine bench's sweep (dac_fine.txt) and its coarse codes
0 and 63 (dac_ends.txt), prints the fine steps that do not rise, the smallest step and its
code, the fine LSB, the fine full scale in coarse LSBs and the 127 to 128 step. Either
--coarse alone, or --fine and --ends together. A file missing or garbled prints no value,
a message on stderr, and exits with status 2, as does a wrong set of options.

measure sar (neptrim/measure_sar.py) reads the sar bench's state after the search
(sar_end.txt) and prints the input-referred residual, V(OUTP) - V(OUTN), the coarse and
fine codes and the comparator's last decision. A missing or garbled file, or a pin at
neither rail, prints no value and exits with status 2; a search that did not finish or
ended at a rail (C = 0, C = 63, F = 0, F = 255) prints no value and exits with status 1.

measure supply (neptrim/measure_supply.py) reads the supply bench's readings (supply.txt)
and prints the largest current of the block's resting states (idd_ua), each static
reading, each band run's largest resting current, the trip points and hysteresis that the
band sweep saw, and the largest current while the comparator switches. A missing or
garbled file, or a band that does not hold what the bench must read, prints no value and
exits with status 2.

measure settle (neptrim/measure_settle.py) reads the settle bench's code steps
(settle.txt) and prints the largest error 9 us after a coarse and after a fine step
against the settled value, the step that gave it and its time constant. A missing or
garbled file prints no value and exits with status 2.

cost (neptrim/cost.py) reads every bench run log of a signoff run folder
(build/signoff/trim_KIT), spec and faults, and prints per stage and bench the runs, the
Newton iterations (sum, largest run and its point), the gmin and source steppings and the
budget of architecture section 5, then each flagged run; exit 1 when a run is flagged, 2
when a log, the budget table or the folder cannot be read.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

from . import kit as kitmod
from .geom import ParamError
from .kit import KitError
from .prims import COMPOSITES, PRIMITIVES

ROOT = Path(__file__).resolve().parents[1]


class BuildError(Exception):
    pass


def sizing_path(kit_name: str) -> Path:
    return ROOT / "designs" / "trim" / f"sizing_{kit_name}.toml"


def load_sizing(path: Path) -> dict:
    if not path.is_file():
        raise BuildError(f"no sizing table {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise BuildError(f"{path}: garbled sizing table: {exc}") from None


def build_cell(kit_name: str, cell: str, sizing: Path | None = None):
    kit = kitmod.load(kit_name)
    path = Path(sizing) if sizing else sizing_path(kit_name)
    table = load_sizing(path)
    if cell not in table:
        raise BuildError(f"{path}: no cell '{cell}' (cells: {', '.join(sorted(table))})")
    params = dict(table[cell])
    prim = params.pop("primitive", None)
    if prim not in PRIMITIVES:
        raise BuildError(f"{path}: cell '{cell}' names no known primitive: {prim!r}")
    params.setdefault("name", cell)
    if prim in COMPOSITES:  # a cell of cells takes its parts' sizes from the same table
        params["sizing"] = table
    c = PRIMITIVES[prim](kit, params)
    c.label_ports()
    return c


def write_cell(c, out: Path) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    gds, spice = out / f"{c.name}.gds", out / f"{c.name}.spice"
    c.write_gds(gds)
    spice.write_text(f"* {c.name}: written by python -m neptrim build ({c.kit.name})\n" + c.netlist)
    return gds, spice


def check_arrays(kit_name: str, config: Path, gds: list[Path]) -> int:
    from .check import arrays
    try:
        kit = kitmod.load(kit_name)
        table = arrays.load_config(config)
        lines, passed = arrays.check_files(kit, table, str(config), gds)
    except (KitError, arrays.CheckError) as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        print(f"check arrays ({kit_name}): ERROR, nothing checked")
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m neptrim")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw one cell: DIR/NAME.gds and DIR/NAME.spice")
    b.add_argument("--kit", required=True)
    b.add_argument("--cell", required=True)
    b.add_argument("--out", required=True, type=Path)
    b.add_argument("--sizing", type=Path, help="sizing table (default designs/trim/sizing_KIT.toml)")
    ch = sub.add_parser("check", help="layout checks on built cells")
    checks = ch.add_subparsers(dest="check", required=True)
    a = checks.add_parser("arrays", help="current-source arrays: guard ring and dummies")
    a.add_argument("--kit", required=True)
    a.add_argument("--config", required=True, type=Path, help="array table (designs/trim/arrays_KIT.toml)")
    a.add_argument("gds", nargs="*", type=Path)
    m = sub.add_parser("measure", help="measurements from a bench's ngspice output")
    benches = m.add_subparsers(dest="bench", required=True)
    d = benches.add_parser("dac", help="the dac benches' sweeps: --coarse FILE, coarse DNL, "
                           "LSB and full scale; or --fine FILE --ends FILE, fine monotonicity, "
                           "LSB and full scale in coarse LSBs")
    d.add_argument("--coarse", type=Path, metavar="FILE",
                   help="the dac_coarse bench's sweep (dac_coarse.txt); measured alone")
    d.add_argument("--fine", type=Path, metavar="FILE",
                   help="the dac_fine bench's fine sweep (dac_fine.txt); needs --ends")
    d.add_argument("--ends", type=Path, metavar="FILE",
                   help="the dac_fine bench's coarse codes 0 and 63 (dac_ends.txt); needs --fine")
    s = benches.add_parser("sar", help="the sar bench's end state (sar_end.txt): residual, "
                           "codes and the comparator's last decision")
    s.add_argument("file", type=Path, metavar="FILE", help="the sar bench's sar_end.txt")
    su = benches.add_parser("supply", help="the supply bench's readings (supply.txt): the "
                            "largest resting current, each static and band reading")
    su.add_argument("file", type=Path, metavar="FILE", help="the supply bench's supply.txt")
    se = benches.add_parser("settle", help="the settle bench's code steps (settle.txt): the "
                            "largest error 9 us after a coarse and a fine step")
    se.add_argument("file", type=Path, metavar="FILE", help="the settle bench's settle.txt")
    co = sub.add_parser("cost", help="Newton iterations of every bench run of a signoff run")
    co.add_argument("folder", type=Path, help="the signoff run's folder (build/signoff/trim_KIT)")
    co.add_argument("--kit", help="the kit whose budgets apply (default: from the folder's name)")
    args = ap.parse_args(argv)
    if args.cmd == "cost":
        from . import cost
        return cost.run_cost(args.folder, args.kit)
    if args.cmd == "measure" and args.bench == "dac":
        given = [o for o in ("coarse", "fine", "ends") if getattr(args, o) is not None]
        if given not in (["coarse"], ["fine", "ends"]):
            d.error("give either --coarse FILE, or --fine FILE --ends FILE (given: "
                    + (", ".join(f"--{o}" for o in given) or "none") + ")")
    if args.cmd == "check":
        return check_arrays(args.kit, args.config, args.gds)
    if args.cmd == "measure" and args.bench == "sar":
        from . import measure_sar
        return measure_sar.run_sar(args.file)
    if args.cmd == "measure" and args.bench == "supply":
        from . import measure_supply
        return measure_supply.run_supply(args.file)
    if args.cmd == "measure" and args.bench == "settle":
        from . import measure_settle
        return measure_settle.run_settle(args.file)
    if args.cmd == "measure":
        from . import measure
        return measure.run_dac(args.coarse, args.fine, args.ends)
    try:
        c = build_cell(args.kit, args.cell, args.sizing)
        gds, spice = write_cell(c, args.out)
    except (KitError, ParamError, BuildError) as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print(f"neptrim: wrote {gds} and {spice}")
    return 0
