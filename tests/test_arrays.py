"""The array check (neptrim/check/arrays.py): cells built from the library in code,
damaged in code, written to pytest's tmp_path and read back from their GDS."""
import copy
import random
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, run_cli
from neptrim import kit as kitmod
from neptrim.check import arrays
from neptrim.check.arrays import CheckError, Mos
from neptrim.prims import cs_array, cs_unit, mos

KITS = ["sky130", "sg13g2"]
CONFIG = {"cs_array": 1, "cs_unit": 0, "inv": 0, "nand2": 0, "nor2": 0, "bias": 1, "cdac": 1,
          "ladder": 1, "fdac": 1, "comp": 0, "trim": 3}


@pytest.fixture(params=KITS)
def kit(request):
    return kitmod.load(request.param)


def marked(kit):
    """The kit with its marker layer (each rule table names one: array_marker)."""
    assert arrays.MARKER in kit.layers, f"{kit.name}: no {arrays.MARKER} layer in the rule table"
    return copy.deepcopy(kit)


# -- building and damaging cells -----------------------------------------------------------

def design(kit, **over):
    """cs_array as its sizing table draws it, labelled as `neptrim build` writes it."""
    table = tomllib.loads((ROOT / "designs" / "trim" / f"sizing_{kit.name}.toml").read_text())
    params = dict(table["cs_array"])
    params.pop("primitive")
    params.update(over)
    c = cs_array(kit, params)
    c.label_ports()
    return c


def unit(kit):
    c = cs_unit(kit, {"w": 0.84, "l": 20, "l_cascode": 1})
    c.label_ports()
    return c


def shapes(c, name):
    return c.cell.shapes(c.layout.layer(*c.kit.layer(name)))


def cut(c, names, box):
    """Delete what lies in box on each named layer the kit has."""
    for name in names:
        if name in c.kit.layers:
            left = db.Region(shapes(c, name)) - db.Region(box)
            shapes(c, name).clear()
            shapes(c, name).insert(left)


def site_diffusion(c, row, col):
    x0, y0 = col * c.info["pitch_x"], row * c.info["pitch_y"]
    for p in db.Region(shapes(c, "diff")).merged().each():
        b = p.bbox()
        if (b.left, b.bottom) == (x0, y0):
            return b
    raise LookupError(f"no unit diffusion at row {row} col {col}")


def remove_unit(c, row, col):
    """One unit's diffusion and its contacts; the row's gate poly stays."""
    cut(c, ["diff", "licon", "li", "mcon"], site_diffusion(c, row, col))


def ring_box(c):
    dev = c.kit.device("nmos")
    taps = db.Region(shapes(c, "tap")) & db.Region(shapes(c, dev.tap_implant))
    return taps.bbox()


def add_marker(c, kit, box):
    c.cell.shapes(c.layout.layer(*kit.layer(arrays.MARKER))).insert(box)


def unmark(c, kit):
    """No marker shape in c (a generator may draw one once the table names the layer)."""
    c.cell.shapes(c.layout.layer(*kit.layer(arrays.MARKER))).clear()


def gate_box(c):
    return (db.Region(shapes(c, "poly")) & db.Region(shapes(c, "diff"))).bbox()


def check(kit, tmp_path, cells, config=CONFIG):
    paths = []
    for c in cells:
        path = tmp_path / f"{c.name}.gds"
        c.write_gds(path)
        paths.append(path)
    lines, ok = arrays.check_files(kit, config, "arrays_test.toml", paths)
    return "\n".join(lines), ok


# -- the cells as built, and each damage ---------------------------------------------------

def test_intact_array_passes(kit, tmp_path):
    text, ok = check(kit, tmp_path, [design(kit), unit(kit)])
    assert ok, text
    assert "cs_array: 1 array, 136 units, 73 dummies" in text
    assert "63 active, 73 dummies) on 34 x 4 sites" in text and "guard ring closed" in text
    assert "cs_unit: 0 arrays" in text
    assert text.splitlines()[-1] == f"check arrays ({kit.name}): PASS, 2 cells, 1 array"


def test_intact_array_with_its_marker_passes(kit, tmp_path):
    k = marked(kit)
    c = design(kit)
    unmark(c, k)
    add_marker(c, k, gate_box(c))
    text, ok = check(k, tmp_path, [c])
    assert ok, text
    assert ", marked, guard ring closed" in text


def test_ring_deleted_fails(kit, tmp_path):
    """Without its ring the array keeps the tap strips between its rows (latch-up), which
    hold no device in a hole: open."""
    c = design(kit, guard_ring=False)
    assert c.info["tap_strips"]
    text, ok = check(kit, tmp_path, [c])
    assert not ok
    assert ("FAIL cs_array: open guard ring: the body tap of nmos around the array of 136 units "
            "(gate VB, source VS) has no holes that hold all its devices") in text


@pytest.mark.parametrize("gap_grid_steps", [1, 200])
def test_ring_opened_by_one_gap_fails(kit, tmp_path, gap_grid_steps):
    """A piece of the left side's tap and its metal deleted: one grid step (just past a
    closed ring) or 1 um."""
    c = design(kit)
    b = ring_box(c)
    g = c.grid()
    # in the middle of the bottom row of sites, clear of the tap strips between rows
    y = (b.bottom + b.height() // (2 * len(c.info["full"]))) // g * g
    cut(c, ["tap", "licon", "li", "mcon", "met1"],
        db.Box(b.left - 10 * g, y, b.left + 100 * g, y + gap_grid_steps * g))
    text, ok = check(kit, tmp_path, [c])
    assert not ok
    assert "FAIL cs_array: open guard ring: the body tap of nmos around the array of 136 units" in text
    assert "missing dummy" not in text


@pytest.mark.parametrize("side, row, col, says", [
    ("left", 2, 0, "missing dummy left of 1 active unit of the array (gate VB, source VS): row 2 col 1"),
    ("right", 2, 33, "missing dummy right of 1 active unit of the array (gate VB, source VS): row 2 col 32"),
    ("bottom", 0, 5, "missing dummy below 1 active unit of the array (gate VB, source VS): row 1 col 5"),
    ("top", 3, 5, "missing dummy above 1 active unit of the array (gate VB, source VS): row 2 col 5"),
])
def test_one_dummy_removed_fails(kit, tmp_path, side, row, col, says):
    c = design(kit)
    remove_unit(c, row, col)
    text, ok = check(kit, tmp_path, [c])
    assert not ok
    assert "135 units (63 active, 72 dummies)" in text
    assert f"FAIL cs_array: {says}" in text
    assert sum(line.startswith("FAIL") for line in text.splitlines()) == 1, text


def test_unmarked_array_without_ring_or_dummies_fails(kit, tmp_path):
    """2 x 3 units drawn by the primitive, then stripped of the ring and the outer dummies."""
    k = marked(kit)
    c = cs_array(kit, {"rows": 2, "cols": 3, "segments": [["A", 6]], "w": 0.84, "l": 20,
                       "l_cascode": 1, "guard_ring": False, "name": "bare_array"})
    c.label_ports()
    unmark(c, k)
    for r in range(4):
        for col in range(5):
            if r in (0, 3) or col in (0, 4):
                remove_unit(c, r, col)
    text, ok = check(k, tmp_path, [c], {"bare_array": 1})
    assert not ok
    assert "bare_array: 1 array, 6 units, 0 dummies" in text and "unmarked" in text
    for says in ("missing dummy left of 2 active units", "missing dummy right of 2 active units",
                 "missing dummy below 3 active units", "missing dummy above 3 active units",
                 "missing guard ring"):
        assert f"FAIL bare_array: {says}" in text


def test_marker_without_an_array_fails(kit, tmp_path):
    k = marked(kit)
    c = unit(kit)
    unmark(c, k)
    add_marker(c, k, c.cell.bbox())
    text, ok = check(k, tmp_path, [c])
    assert not ok
    assert "FAIL cs_unit: marker without an array: the array_marker shape at" in text


def test_marker_one_grid_step_short_of_the_array_fails(sky130, tmp_path):
    """A marker must hold the whole array: on its gates' outline it passes, one grid step
    inside on the left it holds no array."""
    k = marked(sky130)
    whole, short = design(sky130, name="whole"), design(sky130, name="short")
    unmark(whole, k)
    unmark(short, k)
    add_marker(whole, k, gate_box(whole))
    b = gate_box(short)
    add_marker(short, k, db.Box(b.left + short.grid(), b.bottom, b.right, b.top))
    text, ok = check(k, tmp_path, [whole, short], {"whole": 1, "short": 1})
    assert not ok
    assert "FAIL whole" not in text and "marked, guard ring closed" in text
    assert "FAIL short: marker without an array" in text
    assert "unmarked, guard ring closed" in text


@pytest.mark.parametrize("configured, says", [
    (1, "FAIL cs_unit: configured to hold 1 array, none found"),
])
def test_configured_cell_without_an_array_fails(kit, tmp_path, configured, says):
    text, ok = check(kit, tmp_path, [unit(kit)], {"cs_unit": configured})
    assert not ok
    assert says in text


@pytest.mark.parametrize("configured, says", [
    (0, "FAIL cs_array: configured to hold 0 arrays, found 1"),
    (2, "FAIL cs_array: configured to hold 2 arrays, found 1"),
])
def test_array_count_other_than_configured_fails(sky130, tmp_path, configured, says):
    text, ok = check(sky130, tmp_path, [design(sky130)], {"cs_array": configured})
    assert not ok
    assert says in text


def test_cell_missing_from_the_table_fails_as_unconfigured(sky130, tmp_path):
    text, ok = check(sky130, tmp_path, [unit(sky130)], {"cs_array": 1})
    assert not ok
    assert "FAIL cs_unit: unconfigured: arrays_test.toml has no [cs_unit] table" in text


@pytest.mark.parametrize("fingers, found", [(3, 0), (4, 1)])
def test_three_equal_devices_are_no_array_four_are(kit, tmp_path, fingers, found):
    """One MOS of 3 fingers: three equal devices on one gate and source, no array. With 4
    (just past) it is an array, and one drawn with no ring and no dummies fails."""
    c = mos(kit, {"w": 0.84, "l": 1, "nf": fingers, "name": f"mos_nf{fingers}"})
    c.label_ports()
    text, ok = check(kit, tmp_path, [c], {c.name: found})
    assert f"{c.name}: {found} array{'s' if found != 1 else ''}, {4 * found} units" in text
    assert f"{fingers} MOS in the cell" in text
    if found:
        assert not ok and f"FAIL {c.name}: missing guard ring" in text
        assert f"FAIL {c.name}: missing dummy left of 4 active units" in text
    else:
        assert ok, text


def test_two_placed_arrays_with_the_same_labels_are_two_arrays(sky130, tmp_path):
    """Two instances of cs_array in one top cell: their labels are equal, their nets are
    not joined, so each is an array of its own inside its own ring."""
    c = design(sky130)
    top = c.layout.create_cell("pair")
    step = c.cell.bbox().width() + 10 * 1000
    for k in range(2):
        top.insert(db.CellInstArray(c.cell.cell_index(), db.Trans(k * step, 0)))
    path = tmp_path / "pair.gds"
    c.layout.write(str(path))
    lines, ok = arrays.check_files(sky130, {"pair": 2}, "t", [path])
    text = "\n".join(lines)
    assert ok, text
    assert "pair: 2 arrays, 272 units, 146 dummies, 544 MOS in the cell" in text
    assert text.count("guard ring closed") == 2


def bias(kit):
    """bias as the build draws it: its reference cs_ref is 3 x 3 units in a ring of dummies,
    the four REF units diodes (the bias joins their drain to the gate net VB), the five
    units of the fine leg FL not."""
    from neptrim.cli import build_cell
    return build_cell(kit.name, "bias")


def remove_reference_unit(c, row, col):
    """One site's unit of the bias's cs_ref, in that cell's own coordinates."""
    from neptrim.geom import Cell
    sub = next(ci for ci in c.layout.each_cell() if ci.name == "cs_ref")
    table = tomllib.loads((ROOT / "designs" / "trim" / f"sizing_{c.kit.name}.toml").read_text())
    params = dict(table["cs_ref"])
    params.pop("primitive")
    pitches = {k: cs_array(c.kit, params).info[k] for k in ("pitch_x", "pitch_y")}
    remove_unit(Cell(c.kit, c.layout, sub, info=pitches), row, col)


def test_a_diode_reference_counts_its_units_as_active(kit, tmp_path):
    text, ok = check(kit, tmp_path, [bias(kit)], {"bias": 1})
    assert ok, text
    assert "25 units (9 active, 16 dummies) on 5 x 5 sites" in text


# each a ring dummy beside one of the REF diodes: REF sits at (1, 1), (1, 2), (3, 2), (3, 3)
@pytest.mark.parametrize("row, col, side", [(0, 1, "below"), (4, 2, "above"), (1, 0, "left"),
                                            (3, 4, "right")])
def test_a_diode_reference_missing_a_dummy_fails(kit, tmp_path, row, col, side):
    c = bias(kit)
    remove_reference_unit(c, row, col)
    text, ok = check(kit, tmp_path, [c], {"bias": 1})
    assert not ok
    assert f"FAIL bias: missing dummy {side}" in text


def test_two_arrays_on_the_same_nets_but_apart_are_two(sky130, tmp_path):
    """In trim the bias's reference and cdac's cs_array share their gate net (IREF) and
    source net (VSS), wired; lying apart in rings of their own they are two arrays. The
    fine ladder is the third."""
    from neptrim.cli import build_cell
    c = build_cell("sky130", "trim")
    text, ok = check(sky130, tmp_path, [c], {"trim": 3})
    assert ok, text
    assert "trim: 3 arrays, 341 units, 161 dummies" in text
    assert "gate IREF, source VSS: 136 units" in text and "gate IREF, source VSS: 25 units" in text
    assert "source VSS: 180 units (108 active, 72 dummies)" in text
    assert text.count("guard ring closed") == 3


# -- inputs that are missing or garbled ----------------------------------------------------

def test_missing_empty_and_garbled_gds_fail(sky130, tmp_path):
    good = tmp_path / "cs_unit.gds"
    unit(sky130).write_gds(good)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(7).randbytes(4096))
    truncated = tmp_path / "truncated.gds"
    data = good.read_bytes()
    truncated.write_bytes(data[:len(data) // 2])
    missing = tmp_path / "missing.gds"
    lines, ok = arrays.check_files(sky130, CONFIG, "t", [missing, empty, noise, truncated, good])
    text = "\n".join(lines)
    assert not ok
    assert f"FAIL {missing}: no GDS file" in text
    assert f"FAIL {empty}: empty GDS file" in text
    assert f"FAIL {noise}: garbled GDS: no GDSII header" in text
    assert f"FAIL {truncated}: garbled GDS:" in text
    assert "cs_unit: 0 arrays" in text
    assert text.splitlines()[-1] == "check arrays (sky130): FAIL, 4 of 5 cells failed"


def test_cell_without_shapes_fails(sky130, tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    lines, ok = arrays.check_files(sky130, {"blank": 0}, "t", [path])
    assert not ok and f"FAIL blank ({path}): the cell holds no shapes" in lines


def test_cell_of_another_kit_fails(tmp_path):
    """An SG13G2 cell read with SKY130's table: none of its layers is SKY130's."""
    c = unit(kitmod.load("sg13g2"))
    path = tmp_path / "cs_unit.gds"
    c.write_gds(path)
    lines, ok = arrays.check_files(kitmod.load("sky130"), CONFIG, "t", [path])
    assert not ok
    assert f"FAIL cs_unit ({path}): the cell holds no shape on a layer of the rule table sky130.toml" in lines


def test_gate_of_no_device_fails(sky130, tmp_path):
    """A cs_unit whose n+ implant is deleted: its gates are poly AND diff under no device's
    layers, which the check cannot read, so the cell fails."""
    c = unit(sky130)
    shapes(c, sky130.device("nmos").implant).clear()
    text, ok = check(sky130, tmp_path, [c])
    assert not ok
    assert "FAIL cs_unit: 2 gate shapes (poly AND diff) are no device of the rule table" in text


def test_no_gds_given_fails(sky130):
    lines, ok = arrays.check_files(sky130, CONFIG, "t", [])
    assert not ok and "FAIL: no GDS given" in lines[0]


@pytest.mark.parametrize("drop, says", [
    ("tap", "no layer 'tap' in the rule table; the array check needs it"),
    ("psdm", "device 'nmos' names tap_implant 'psdm', which [layers] lacks"),
])
def test_rule_table_without_a_layer_the_check_needs(sky130, drop, says):
    k = copy.deepcopy(sky130)
    del k.layers[drop]
    with pytest.raises(CheckError, match=says.replace("[", r"\[").replace("]", r"\]")):
        arrays.check_files(k, CONFIG, "t", [])


def test_rule_table_without_a_connect_stack(sky130):
    k = copy.deepcopy(sky130)
    k.connect = []
    with pytest.raises(CheckError, match=r"no \[connect\] stack"):
        arrays.check_files(k, CONFIG, "t", [])
    k.connect = [c for c in sky130.connect if c[0] != "diff"]
    with pytest.raises(CheckError, match="joins no 'diff'"):
        arrays.check_files(k, CONFIG, "t", [])


@pytest.mark.parametrize("text, says", [
    (None, "no array table"),
    ("[cs_array\narrays = 1\n", "garbled array table"),
    ("[cs_array]\narrays = -1\n", r"\[cs_array\] needs arrays = a whole number >= 0"),
    ("[cs_array]\nunits = 1\n", r"\[cs_array\] needs arrays"),
    ("", "names no cell"),
])
def test_missing_or_garbled_array_table(tmp_path, text, says):
    path = tmp_path / "arrays.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=says):
        arrays.load_config(path)


def test_the_trim_tables_list_the_built_cells():
    for name in KITS:
        assert arrays.load_config(ROOT / "designs" / "trim" / f"arrays_{name}.toml") == CONFIG


# -- the command line ----------------------------------------------------------------------

def test_command_line_passes_the_built_cells_and_fails_a_damaged_one(tmp_path):
    for cell in ("cs_unit", "cs_array"):
        r = run_cli("build", "--kit", "sky130", "--cell", cell, "--out", tmp_path)
        assert r.returncode == 0, r.stderr
    table = ROOT / "designs" / "trim" / "arrays_sky130.toml"
    r = run_cli("check", "arrays", "--kit", "sky130", "--config", table,
                tmp_path / "cs_array.gds", tmp_path / "cs_unit.gds")
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == "check arrays (sky130): PASS, 2 cells, 1 array"
    (tmp_path / "cs_unit.gds").write_bytes(b"not a layout")
    r = run_cli("check", "arrays", "--kit", "sky130", "--config", table, tmp_path / "cs_unit.gds")
    assert r.returncode == 1
    assert "garbled GDS" in r.stdout and "FAIL, 1 of 1 cells failed" in r.stdout


def test_command_line_unknown_kit(tmp_path):
    r = run_cli("check", "arrays", "--kit", "nokit", "--config",
                ROOT / "designs" / "trim" / "arrays_sky130.toml", tmp_path / "x.gds")
    assert r.returncode == 2
    assert "unknown kit 'nokit'" in r.stderr
    assert r.stdout.splitlines()[-1] == "check arrays (nokit): ERROR, nothing checked"


# -- the choices inside: least pitch, largest group ----------------------------------------

@pytest.mark.parametrize("xs, step", [
    ([0, 10, 30], 10),
    ([30, 0, 20], 10),        # the least step comes last, and the input is unordered
    ([0, 20, 30], 10),
    ([5], None),
])
def test_pitch_is_the_least_step(xs, step):
    assert arrays.pitch(xs) == step


def test_positions_off_the_pitch_are_refused():
    with pytest.raises(ValueError, match="not a whole number of 10 dbu steps"):
        arrays.pitch([0, 10, 25])


def _mos(i, gate, s, d, w=840, l=20000, x=0):
    return Mos(i, "nmos", w, l, gate, (s, d), x, 0, db.Region())


@pytest.mark.parametrize("first", ["A", "B"])
def test_the_largest_group_is_taken_first(first):
    """Five devices share net A, four share B with one of them: all eight are joined through
    source/drain nets (as an M-2M ladder's units are), one array whose source is A, the net
    of more terminals; in both orders of the nets' names and of the list."""
    small = "B" if first == "A" else "A"
    ms = [_mos(i, "G", first, f"d{i}") for i in range(5)]
    ms[0] = _mos(0, "G", first, small)
    ms += [_mos(5 + i, "G", small, f"e{i}") for i in range(3)]
    for order in (ms, ms[::-1]):
        order = [_mos(k, m.gate, *m.sd) for k, m in enumerate(order)]
        found = arrays.find_arrays(order, set())
        assert [(a.source, len(a.units)) for a in found] == [(first, 8)]


@pytest.mark.parametrize("long_first", [True, False])
def test_a_tie_goes_to_the_larger_gate_area(long_first):
    """Four cascoded units on one output: the current sources (L 20 um) and the cascodes
    (L 1 um) each share a net with four; the current sources are the array."""
    ms = []
    for u in range(4):
        src = _mos(0, "VB", "VS", f"x{u}", l=20000, x=u)
        cas = _mos(0, "VC", f"x{u}", "OUT", l=1000, x=u)
        ms += [src, cas] if long_first else [cas, src]
    ms = [_mos(k, m.gate, *m.sd, l=m.l) for k, m in enumerate(ms)]
    series = {f"x{u}" for u in range(4)}
    found = arrays.find_arrays(ms, series)
    assert [(a.gate, a.source, len(a.units)) for a in found] == [("VB", "VS", 4)]


@pytest.mark.parametrize("extra, arrays_found", [(0, [8]), (1, [4, 4])])
def test_units_apart_by_a_unit_length_join_one_step_further_do_not(extra, arrays_found):
    """Two rows of four equal units on one gate and source net: a gap of exactly a unit's
    longer side (L) joins them into one array, one dbu more leaves two; both orders."""
    w, l = 840, 20000

    def unit(i, x, y):
        return Mos(i, "nmos", w, l, "G", ("S", f"d{i}"), x + w // 2, y + l // 2,
                   db.Region(db.Box(x, y, x + w, y + l)))

    first = [unit(i, i * 2 * w, 0) for i in range(4)]
    second = [unit(4 + i, i * 2 * w, l + l + extra) for i in range(4)]
    for ms in (first + second, second + first):
        ms = [Mos(k, m.device, m.w, m.l, m.gate, m.sd, m.x, m.y, m.gates) for k, m in enumerate(ms)]
        found = arrays.find_arrays(ms, set())
        assert sorted(len(a.units) for a in found) == arrays_found


# -- the fine ladder (second review, case 2) ------------------------------------------------

LADDER = dict(w=3, l=20, fingers=2, rows=3, cols=4, bits=3, diode_units=2)


def ladder(kit, **over):
    from neptrim.prims.ladder import m2m_ladder
    c = m2m_ladder(kit, dict(LADDER, name="ladder", **over))
    c.label_ports()
    return c


@pytest.mark.parametrize("marker", [True, False])
def test_the_ladder_is_found_whole(kit, tmp_path, marker):
    """Its units join each other through the ladder's nodes, not one source net: one array
    of 24 active fingers (12 units of 2) and 26 dummy fingers, with or without its marker;
    the tap strips between rows join the ring, which stays closed."""
    c = ladder(kit)
    if not marker:
        unmark(c, kit)
    text, ok = check(kit, tmp_path, [c], {"ladder": 1})
    assert ok, text
    assert ("ladder: 1 array, 50 units, 26 dummies" in text
            and "gate VG, source VSS: 50 units (24 active, 26 dummies) on 10 x 5 sites" in text)
    assert "guard ring closed" in text


def test_a_ladder_without_its_guard_ring_fails(kit, tmp_path):
    """Its tap strips between rows are left, no ring joins them: open."""
    text, ok = check(kit, tmp_path, [ladder(kit, guard_ring=False)], {"ladder": 1})
    assert not ok
    assert "FAIL ladder: open guard ring: the body tap of nmos around the array of 50 units" in text


def test_three_equal_devices_joined_are_no_array():
    ms = [_mos(0, "G", "VSS", "n1"), _mos(1, "G", "n1", "n2"), _mos(2, "G", "n2", "out")]
    assert arrays.find_arrays(ms, set()) == []
    ms.append(_mos(3, "G", "n2", "out2"))
    assert [len(a.units) for a in arrays.find_arrays(ms, set())] == [4]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_ladder_without_the_dummies_of_one_side_fails(kit, tmp_path, side):
    """The dummy fingers of one side of the ring taken out (their diffusion; the rows'
    gate poly stays): every active finger along that side misses its dummy."""
    c = ladder(kit)
    nr, nc = c.info["sites"]
    px, py = c.info["pitch_x"], c.info["pitch_y"]
    edge = {"left": lambda b: b.left == 0, "right": lambda b: b.left == (nc - 1) * px,
            "bottom": lambda b: b.bottom == 0, "top": lambda b: b.bottom == (nr - 1) * py}[side]
    diffs = db.Region(shapes(c, "diff")).merged()
    gone = db.Region([p for p in diffs.each() if edge(p.bbox())])
    assert gone.count() == (nr if side in ("left", "right") else nc)
    shapes(c, "diff").clear()
    shapes(c, "diff").insert(diffs - gone)
    left = 50 - gone.count()
    text, ok = check(kit, tmp_path, [c], {"ladder": 1})
    assert not ok
    assert f"{left} units (24 active, {left - 24} dummies)" in text, text
    says = {"left": "left of", "right": "right of", "bottom": "below", "top": "above"}[side]
    along = 3 if side in ("left", "right") else 8
    assert f"FAIL ladder: missing dummy {says} {along} active units of the array" in text, text
    assert sum(line.startswith("FAIL") for line in text.splitlines()) == 1, text
