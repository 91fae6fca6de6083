#!/usr/bin/env python3
"""Rewrite the deck of a signoff run at tt so that it runs another process corner of the
kit's MOS models (the crossings' sf and fs, scripts/crossings.sh).

    python3 scripts/corner_deck.py KIT CORNER IN OUT

SKY130: signoff writes the tt library's includes out, so the FET parameters
(continuous/parameters_fet_tt.spice) and the corner files (corners/tt.spice,
corners/tt/specialized_cells.spice) are replaced. SG13G2: the MOS libraries' sections
(cornerMOSlv.lib and cornerMOShv.lib, mos_tt) are replaced; resistors, capacitors, HBTs
and diodes keep their typical sections. A deck without those lines, or one that still
names a tt MOS model after the rewrite, is an error (exit 2) and no file is written.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

CORNERS = ("ss", "ff", "sf", "fs")
RULES = {
    "sky130": [(re.compile(r"(/continuous/parameters_fet)_tt(\.spice)$"), r"\1_{c}\2"),
               (re.compile(r"(/corners)/tt(\.spice)$"), r"\1/{c}\2"),
               (re.compile(r"(/corners)/tt(/specialized_cells\.spice)$"), r"\1/{c}\2")],
    "sg13g2": [(re.compile(r"^(\.lib \S*/cornerMOS[hl]v\.lib) mos_tt$"), r"\1 mos_{c}")],
}
LEFT = re.compile(r"(parameters_fet_tt\.spice|/corners/tt[./]|cornerMOS[hl]v\.lib mos_tt\b)")


def rewrite(kit: str, corner: str, text: str) -> str:
    if kit not in RULES:
        raise ValueError(f"unknown kit {kit!r} (known: {', '.join(RULES)})")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    out, hits = [], 0
    for line in text.splitlines():
        for pat, rep in RULES[kit]:
            new = pat.sub(rep.format(c=corner), line)
            if new != line:
                hits += 1
                line = new
        out.append(line)
    want = 3 if kit == "sky130" else 2
    if hits != want:
        raise ValueError(f"the deck holds {hits} of the {want} tt MOS model lines of {kit}")
    result = "\n".join(out) + "\n"
    if LEFT.search(result):
        raise ValueError("the deck still names a tt MOS model")
    return result


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print("usage: corner_deck.py KIT CORNER IN OUT", file=sys.stderr)
        return 2
    kit, corner, src, dst = argv
    try:
        text = Path(src).read_text()
        result = rewrite(kit, corner, text)
    except (OSError, UnicodeDecodeError, ValueError) as exc:
        print(f"corner_deck: {exc}", file=sys.stderr)
        return 2
    Path(dst).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
