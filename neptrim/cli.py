"""python -m neptrim build --kit KIT --cell NAME --out DIR
python -m neptrim check arrays --kit KIT --config TABLE GDS...
python -m neptrim measure dac --coarse FILE [--fine FILE]    (neptrim/measure.py: coarse DNL,
    LSB and full scale; fine steps that do not rise, smallest step, LSB, FS in coarse LSBs)

build writes DIR/NAME.gds and DIR/NAME.spice. Any error (unknown kit, garbled rule table,
unknown cell or parameter, a size off the grid or below the kit's minimum) is printed,
exits with status 2 and writes nothing.

check arrays reads each GDS back and checks its current-source arrays
(neptrim/check/arrays.py): a line per cell, a line per fault and a verdict line; exit 1
when a cell fails, 2 when the check cannot run (unknown kit, a rule or array table that
is missing, garbled or lacks what the check reads).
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
    d = benches.add_parser("dac", help="the dac bench's sweeps: coarse DNL, LSB and full "
                           "scale; fine monotonicity, LSB and full scale in coarse LSBs")
    d.add_argument("--coarse", required=True, type=Path,
                   help="the coarse sweep's wrdata file (dac_coarse.txt)")
    d.add_argument("--fine", type=Path,
                   help="the fine sweep's wrdata file (dac_fine.txt); needs --coarse")
    args = ap.parse_args(argv)
    if args.cmd == "check":
        return check_arrays(args.kit, args.config, args.gds)
    if args.cmd == "measure":
        from . import measure
        return measure.run_dac(args.coarse, args.fine)
    try:
        c = build_cell(args.kit, args.cell, args.sizing)
        gds, spice = write_cell(c, args.out)
    except (KitError, ParamError, BuildError) as exc:
        print(f"neptrim: error: {exc}", file=sys.stderr)
        return 2
    print(f"neptrim: wrote {gds} and {spice}")
    return 0
