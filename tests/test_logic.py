"""The logic gates (inv, nand2, nor2): ports, netlists, sizes refused, and one row profile
per kit so that cells abut."""
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from neptrim.geom import ParamError
from neptrim.prims import PRIMITIVES
from neptrim.prims.logic import inv, nand2, nor2

GATES = {"inv": inv, "nand2": nand2, "nor2": nor2}
PORTS = {"inv": ["A", "Y", "VDD", "VSS"], "nand2": ["A", "B", "Y", "VDD", "VSS"],
         "nor2": ["A", "B", "Y", "VDD", "VSS"]}


def _sizing(kit, cell):
    table = tomllib.loads((ROOT / "designs" / "trim" / f"sizing_{kit.name}.toml").read_text())
    params = dict(table[cell])
    assert params.pop("primitive") == cell
    return params


def _build(kit, cell, **over):
    params = _sizing(kit, cell)
    params.update(over)
    return GATES[cell](kit, params)


def _region(c, layer):
    return db.Region(c.cell.begin_shapes_rec(c.layout.layer(*c.kit.layer(layer)))).merged()


def _devices(c):
    """{name: (d, g, s, b, model)} from the cell's netlist."""
    found = {}
    for line in c.netlist.splitlines():
        if line.startswith(c.kit.instance_prefix + "M"):
            f = line.split()
            found[f[0]] = tuple(f[1:6])
    return found


@pytest.mark.parametrize("cell", GATES)
def test_gate_is_registered(cell):
    assert PRIMITIVES[cell] is GATES[cell]


@pytest.mark.parametrize("cell", GATES)
def test_gate_builds_with_its_ports_on_met1(anykit, cell):
    c = _build(anykit, cell)
    assert c.port_order == PORTS[cell]
    assert c.netlist.splitlines()[0] == f".subckt {cell} {' '.join(PORTS[cell])}"
    met1 = _region(c, "met1")
    for name in PORTS[cell]:
        port = c.ports[name]
        assert port.layer == "met1"
        assert (db.Region(db.Box(*port.box)) - met1).is_empty(), name


@pytest.mark.parametrize("cell", GATES)
def test_signal_pads_hold_a_via1_landing(anykit, cell):
    """A, B and Y: room for a via1 with its met1 enclosure on every side, and no met2."""
    c = _build(anykit, cell)
    land = anykit.dbu(anykit.rule("via1_width")) + 2 * anykit.dbu(anykit.rule("met1_via1_enclosure_end"))
    for name in PORTS[cell]:
        if name in ("VDD", "VSS"):
            continue
        x1, y1, x2, y2 = c.ports[name].box
        assert x2 - x1 >= land and y2 - y1 >= land, name
    assert _region(c, "met2").is_empty()


@pytest.mark.parametrize("cell", GATES)
def test_rails_span_the_cell_and_its_taps_are_inside(anykit, cell):
    c = _build(anykit, cell)
    w, h = c.info["width"], c.info["height"]
    assert c.bbox() == (0, 0, w, h)
    vss, vdd = c.ports["VSS"].box, c.ports["VDD"].box
    assert (vss[0], vss[1], vss[2]) == (0, 0, w) and (vdd[0], vdd[2], vdd[3]) == (0, w, h)
    # its own body taps: a p+ tap under VSS and an n+ tap in the nwell under VDD
    taps = _region(c, "tap") & _region(c, "licon")
    assert not (taps & db.Region(db.Box(*vss))).is_empty()
    assert not (taps & db.Region(db.Box(*vdd))).is_empty()
    nwell = _region(c, c.kit.device("pmos").well)
    assert not (nwell & db.Region(db.Box(*vdd)) & _region(c, "tap")).is_empty()
    assert (nwell & db.Region(db.Box(*vss))).is_empty()


def test_inv_netlist(anykit):
    c = _build(anykit, "inv")
    n, p = anykit.device("nmos").model, anykit.device("pmos").model
    assert sorted(_devices(c).values()) == sorted([("Y", "A", "VSS", "VSS", n), ("Y", "A", "VDD", "VDD", p)])


def test_nand2_series_nmos_parallel_pmos(anykit):
    c = _build(anykit, "nand2")
    n, p = anykit.device("nmos").model, anykit.device("pmos").model
    devs = sorted(_devices(c).values())
    assert devs == sorted([
        ("x", "A", "VSS", "VSS", n), ("Y", "B", "x", "VSS", n),       # series through x
        ("Y", "A", "VDD", "VDD", p), ("Y", "B", "VDD", "VDD", p),     # parallel
    ])


def test_nor2_parallel_nmos_series_pmos(anykit):
    c = _build(anykit, "nor2")
    n, p = anykit.device("nmos").model, anykit.device("pmos").model
    devs = sorted(_devices(c).values())
    assert devs == sorted([
        ("Y", "A", "VSS", "VSS", n), ("Y", "B", "VSS", "VSS", n),     # parallel
        ("x", "A", "VDD", "VDD", p), ("Y", "B", "x", "VDD", p),       # series through x
    ])


@pytest.mark.parametrize("cell", GATES)
def test_drawn_gates_match_the_netlist(anykit, cell):
    """One gate (poly over diffusion) per device, wn or wp tall and l wide."""
    c = _build(anykit, cell)
    gates = (_region(c, "poly") & _region(c, "diff")).each()
    sizes = sorted((p.bbox().width(), p.bbox().height()) for p in gates)
    k = len(PORTS[cell]) - 3
    l, wn, wp = c.info["l"], c.info["wn"], c.info["wp"]
    assert sizes == sorted([(l, wn)] * k + [(l, wp)] * k)


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("param, value, says", [
    ("wn", 0.1, "parameter wn = 0.1 um is below the kit's minimum"),
    ("wp", 0.1, "parameter wp = 0.1 um is below the kit's minimum"),
    ("l", 0.3, "parameter l = 0.3 um is below the kit's minimum"),
    ("wn", 0.843, "parameter wn = 0.843 um is off the 0.005 um grid"),
    ("wp", 1.681, "parameter wp = 1.681 um is off the 0.005 um grid"),
    ("l", 0.502, "parameter l = 0.502 um is off the 0.005 um grid"),
])
def test_bad_size_names_its_parameter(anykit, cell, param, value, says):
    with pytest.raises(ParamError, match=says):
        _build(anykit, cell, **{param: value})


def test_unknown_parameter_is_refused(sky130):
    with pytest.raises(ParamError, match="unknown parameter nf"):
        _build(sky130, "inv", nf=2)


def test_cells_share_height_rails_and_wells(anykit):
    cells = [_build(anykit, cell) for cell in GATES]
    ref = cells[0]
    for c in cells[1:]:
        for key in ("height", "vss_rail", "vdd_rail", "nwell"):
            assert c.info[key] == ref.info[key], (c.name, key)
    # every full-width layer (rails, wells, implants, oxide) sits at the same y in all three
    for layer in ("nwell", "thick_oxide") + tuple(
            d.implant for d in anykit.devices.values() if d.implant):
        spans = {c.name: sorted((p.bbox().bottom, p.bbox().top) for p in _region(c, layer).each())
                 for c in cells}
        assert len({tuple(v) for v in spans.values()}) == 1, (layer, spans)


def test_abutted_row_joins_rails_and_wells(anykit):
    """inv, nand2, nor2, inv at a pitch of their widths: one VSS rail, one VDD rail, one
    nwell, and met1 of different cells never closer than the kit's spacing."""
    layout = db.Layout()
    layout.dbu = anykit.dbu_um
    top = layout.create_cell("row")
    x = 0
    for i, cell in enumerate(["inv", "nand2", "nor2", "inv"]):
        c = _build(anykit, cell, name=f"{cell}_{i}")
        sub = layout.create_cell(c.name)
        sub.copy_tree(c.cell)
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(x, 0)))
        x += c.info["width"]
    h = c.info["height"]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*anykit.layer(layer)))).merged()

    met1 = region("met1")
    rails = [p for p in met1.each() if p.bbox().width() == x]
    assert len(rails) == 2
    nwell = region(anykit.device("pmos").well)
    assert nwell.count() == 1 and nwell.bbox().width() == x and nwell.bbox().top == h
    space = anykit.dbu(anykit.rule("met1_space"))
    assert met1.space_check(space).is_empty()
    assert region("diff").space_check(anykit.dbu(anykit.rule("diff_space"))).is_empty()
