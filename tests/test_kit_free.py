"""One set of primitives, one rule table per kit: no primitive holds a kit's number,
and a rule changed in the table changes what is drawn."""
import ast
import dataclasses

import klayout.db as db
import pytest

from conftest import ROOT
from neptrim.prims import cs_unit

DRAWING_CODE = sorted((ROOT / "neptrim" / "prims").glob("*.py")) + [ROOT / "neptrim" / "geom.py"]
# whole numbers the drawing code may hold: counts and multiples (two sides, four tracks,
# pitches rounded to ten grid steps), never a length
COUNTS = set(range(0, 11))


def kit_numbers(source: str) -> list:
    """(line, value) of every length-like number or kit name in Python source."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Constant) and not isinstance(node.value, bool):
            v = node.value
            if isinstance(v, float) or (isinstance(v, int) and v not in COUNTS):
                found.append((node.lineno, v))
            if isinstance(v, str) and any(k in v.lower() for k in ("sky130", "sg13", "ihp")):
                found.append((node.lineno, v))
    return found


@pytest.mark.parametrize("path", DRAWING_CODE, ids=lambda p: p.name)
def test_no_kit_number_in_the_drawing_code(path):
    found = kit_numbers(path.read_text())
    assert not found, f"{path.name} holds kit numbers or names: {found}"


@pytest.mark.parametrize("source, line", [
    ("def f(R):\n    return R.cut_space + 0.17\n", 2),     # a length in um
    ("def f(R):\n    return R.cut_space + 170\n", 2),      # a length in dbu
    ("LAYER = 'sky130 licon'\n", 1),                      # a kit's name
    ("def f(R):\n    return 11 * R.cut_space\n", 2),       # just past the counts allowed
])
def test_the_scan_finds_a_planted_number(source, line):
    assert [ln for ln, _ in kit_numbers(source)] == [line]


def test_the_scan_passes_counts():
    assert kit_numbers("def f(R):\n    return 10 * R.cut_space + 2 * R.met1_space\n") == []


def _cut_spacing(c) -> int:
    """Smallest edge-to-edge distance between two first cuts (licon) in the cell, in dbu."""
    cuts = db.Region(c.cell.begin_shapes_rec(c.layout.layer(*c.kit.layer("licon"))))
    boxes = [p.bbox() for p in cuts.each()]
    best = None
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            dx = max(b.left - a.right, a.left - b.right, 0)
            dy = max(b.bottom - a.top, a.bottom - b.top, 0)
            d = max(dx, dy) if min(dx, dy) == 0 else None
            if d is not None and (best is None or d < best):
                best = d
    return best


@pytest.mark.parametrize("smaller", [False, True])
def test_cut_space_in_the_table_sets_the_drawn_cut_spacing(anykit, smaller):
    space = anykit.rule("cut_space")
    if smaller:  # what the cut_spacing fault does: the table's value below the rule
        space = round(space - 0.05, 3)
        rules = dict(anykit.rules, cut_space=space)
        anykit = dataclasses.replace(anykit, rules=rules)
    c = cs_unit(anykit, {"w": 0.84, "l": 20, "l_cascode": 1})
    assert _cut_spacing(c) == anykit.dbu(space)
