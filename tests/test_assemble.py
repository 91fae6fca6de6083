"""Rows of devices and the channel that wires blocks (neptrim/prims/assemble.py)."""
import pytest

from neptrim.geom import ParamError
from neptrim.prims.assemble import channel, column_pitch, land, mos_row
from neptrim.prims.base import Rules

PAIR = {"name": "MSW", "w": 0.84, "l": 20, "gates": ["B", "BB"], "regions": ["OUTP", "S", "OUTN"]}
ONE = {"name": "MLEG", "w": 3.36, "l": 20, "gates": ["VB"], "regions": ["VSS", "PG"]}


def row(kit, devices, device="nmos", ring="VSS", name="r"):
    return mos_row(kit, {"device": device, "devices": devices, "ring": ring, "name": name})


def devices_of(netlist):
    return [ln.split() for ln in netlist.splitlines() if ln.startswith("X")]


def test_a_pair_is_two_devices_in_series_through_its_middle_region(anykit):
    c = row(anykit, [PAIR])
    d = devices_of(c.netlist)
    # drain gate source body: the lower gate joins OUTP to S, the upper S to OUTN
    assert [x[1:5] for x in d] == [["S", "B", "OUTP", "VSS"], ["OUTN", "BB", "S", "VSS"]]
    assert sorted(c.port_order) == sorted(["B", "BB", "OUTP", "S", "OUTN", "VSS"])


def test_every_terminal_and_the_ring_rise_to_one_top_edge(anykit):
    c = row(anykit, [PAIR, ONE])
    R = Rules(anykit)
    pins = c.info["pins"]
    assert {p[0] for p in pins} == {"B", "BB", "OUTP", "S", "OUTN", "VSS", "VB", "PG"}
    # 5 terminals of the pair, 3 of the single device, 1 ring
    assert len(pins) == 9
    tops = {p[3] for p in pins}
    assert tops == {c.bbox(["met2"])[3]}
    cols = sorted(p[1] for p in pins)
    assert all(b - a >= land(R) + R.met2_space for a, b in zip(cols, cols[1:]))


def test_a_pmos_row_sits_in_a_well_that_covers_its_ring(anykit):
    c = row(anykit, [ONE], device="pmos", ring="VDD")
    well, metal = c.bbox(["nwell"]), c.bbox(["met1"])  # the ring is the outermost met1
    assert well[0] < metal[0] and well[1] < metal[1] and well[2] > metal[2] and well[3] > metal[3]
    assert devices_of(c.netlist)[0][4] == "VDD"


@pytest.mark.parametrize("bad, says", [
    ({"devices": []}, "devices"),
    ({"devices": [dict(PAIR, regions=["OUTP", "S"])]}, "one more regions"),
    ({"devices": [dict(ONE, w=0.1)]}, "MLEG.w"),
    ({"devices": [dict(ONE, l=0.1)]}, "MLEG.l"),
    ({"devices": [dict(ONE, w=0.8433)]}, "off the"),
    ({"ring": ""}, "ring"),
])
def test_what_a_row_cannot_draw_fails_by_name(sky130, bad, says):
    params = {"device": "nmos", "devices": [ONE], "ring": "VSS", "name": "r"} | bad
    with pytest.raises(ParamError, match=says):
        mos_row(sky130, params)


def test_a_channel_joins_each_net_on_one_track(anykit):
    a = row(anykit, [ONE])
    b = row(anykit, [dict(ONE, name="M2", regions=["VSS", "VB"], gates=["VB"])], name="r2")
    c = channel(anykit, "two", [(a, {}), (b, {})], ["VB", "VSS", "PG"])
    R = Rules(anykit)
    # one met1 track per net of the parts: VB, VSS, PG
    import klayout.db as db
    m1 = db.Region(c.cell.begin_shapes_rec(c.layout.layer(*anykit.layer("met1"))))
    top_parts = max(b[3] for b in [c.bbox(["met2"])])  # the channel is the highest met1
    tracks = [p for p in m1.merged().each() if p.bbox().bottom > max(a.bbox()[3], b.bbox()[3])]
    assert len(tracks) == 3
    assert c.port_order == ["VB", "VSS", "PG"]
    assert "\nXr VB PG VSS r\n" in c.netlist and "\nXr2 VB VSS r2\n" in c.netlist
    assert column_pitch(c, R) >= land(R) + max(R.met1_space, R.met2_space)
    assert top_parts > 0


def test_a_net_that_reaches_one_pin_only_fails(sky130):
    a = row(sky130, [ONE])
    with pytest.raises(ParamError, match="reaches only one pin"):
        channel(sky130, "one", [(a, {})], ["VSS"])


def test_an_external_net_that_meets_no_part_fails(sky130):
    a = row(sky130, [ONE])
    with pytest.raises(ParamError, match="meets no part"):
        channel(sky130, "one", [(a, {})], ["VB", "VSS", "PG", "NOPE"])


def test_two_parts_of_one_name_fail(sky130):
    with pytest.raises(ParamError, match="share a name"):
        channel(sky130, "two", [(row(sky130, [ONE]), {}), (row(sky130, [ONE]), {})], ["VSS"])


def test_the_drivers_row_brings_every_pin_up_in_columns_of_their_own(anykit):
    from neptrim.cli import load_sizing, sizing_path
    from neptrim.prims.assemble import gate_row
    import importlib
    trimmod = importlib.import_module("neptrim.prims.trim")
    table = load_sizing(sizing_path(anykit.name))
    gates = [(dict(table[k], kind=k), nets) for k, nets in trimmod.DRIVERS]
    for g in gates:
        g[0].pop("primitive")
    c = gate_row(anykit, gates, "drv")
    R = Rules(anykit)
    pins = c.info["pins"]
    # 14 gates: 12 inverters (A, Y) and two 2-input gates (A, B, Y), and the two rails
    assert len(pins) == 12 * 2 + 2 * 3 + 2
    centres = sorted((p[1] + p[2]) // 2 for p in pins)
    assert all(b - a >= land(R) // 2 + R.met2_space + R.met2_width // 2
               for a, b in zip(centres, centres[1:]))
    assert {p[0] for p in pins} >= {"VDD", "VSS"} | {f"C{i}" for i in range(6)}


def test_a_gate_whose_output_lies_below_its_inputs_only_fails(sky130):
    from neptrim.geom import new_cell
    from neptrim.prims.assemble import gate_pin_vias
    g = new_cell(sky130, "fake")
    a = g.rect("met1", 0, 2000, 320, 2320)
    y = g.rect("met1", 600, 1000, 920, 1320)
    g.add_port("A", "met1", a)
    g.add_port("Y", "met1", y)
    with pytest.raises(ParamError, match="no place for the output"):
        gate_pin_vias(sky130, g)


@pytest.mark.parametrize("short_dbu, fails", [(0, False), (5, True)])
def test_stubs_too_close_for_a_landing_fail_in_the_channel(sky130, short_dbu, fails):
    """Two narrow stubs whose landings at the tracks keep exactly a met2 space from the
    other stub pass; one grid step closer fails."""
    from neptrim.geom import new_cell
    R = Rules(sky130)
    w = R.met2_width
    x2 = w // 2 + land(R) // 2 + R.met2_space - short_dbu
    for names in (("A", "B"), ("B", "A")):
        part = new_cell(sky130, "p")
        part.rect("met2", 0, 0, w, 1000)
        part.rect("met2", x2, 0, x2 + w, 1000)
        part.info["pins"] = [(names[0], 0, w, 1000), (names[1], x2, x2 + w, 1000),
                             (names[0], 3000, 3000 + w, 1000), (names[1], 6000, 6000 + w, 1000)]
        part.port_order = list(names)
        if fails:
            with pytest.raises(ParamError, match="no room for a via landing"):
                channel(sky130, "c", [(part, {})], [])
        else:
            channel(sky130, "c", [(part, {})], [])


def test_a_shield_column_rises_left_of_its_port_and_is_no_port(sky130):
    a = row(sky130, [ONE])
    b = row(sky130, [dict(ONE, name="M2", regions=["VSS", "VB"], gates=["VB"])], name="r2")
    c = channel(sky130, "two", [(a, {}), (b, {})], ["VB", "VSS", "PG"], shields={"PG": "VSS"})
    assert c.port_order == ["VB", "VSS", "PG"]
    pins = c.info["pins"]
    assert [p[0] for p in pins] == ["VB", "VSS", "VSS", "PG"]
    # the shield sits one column pitch left of PG's column, between it and its neighbour
    assert pins[3][1] - pins[2][1] == column_pitch(c, Rules(sky130))
    plain = channel(sky130, "two", [(row(sky130, [ONE]), {}), (row(sky130, [dict(
        ONE, name="M2", regions=["VSS", "VB"], gates=["VB"])], name="r2"), {})],
        ["VB", "VSS", "PG"])
    assert [p[0] for p in plain.info["pins"]] == ["VB", "VSS", "PG"]


def test_a_shield_for_a_net_that_is_no_port_fails(sky130):
    a = row(sky130, [ONE])
    with pytest.raises(ParamError, match="not a port"):
        channel(sky130, "one", [(a, {})], ["VSS", "PG"], shields={"VB": "VSS"})


ALL_PORTS = ["VSS", "OUTP", "OUTN", "B", "BB", "S", "VB", "PG"]


def _two_rows(kit):
    a = row(kit, [PAIR])
    b = row(kit, [ONE], name="r2")
    return [(a, {}), (b, {})]


def test_between_puts_its_nets_tracks_side_by_side_at_the_top_inside_the_fence(sky130):
    parts = _two_rows(sky130)
    plain = channel(sky130, "c", parts, ALL_PORTS)
    t0 = plain.info["tracks"]
    before = sorted(t0, key=t0.get)
    c = channel(sky130, "c", _two_rows(sky130), ALL_PORTS,
                between=("VB", ["OUTP", "OUTN"], "VSS"))
    t = c.info["tracks"]
    order = sorted(t, key=t.get)
    assert order[-4:] == ["VB", "OUTP", "OUTN", "VSS"]
    # every other track keeps its order, and the fence changes no net's set of tracks
    assert order[:-4] == [n for n in before if n not in ("VB", "OUTP", "OUTN", "VSS")]
    assert sorted(order) == sorted(before)
    # the fence's tracks lie one pitch apart
    ys = [t[n] for n in order[-4:]]
    assert len({b - a for a, b in zip(ys, ys[1:])}) == 1


@pytest.mark.parametrize("between, says", [
    (("VB", ["OUTP", "NOPE"], "VSS"), "NOPE of between meets no part"),
    (("VB", [], "VSS"), "two fence nets"),
    (("VSS", ["OUTP"], "VSS"), "all different"),
])
def test_a_between_that_cannot_be_drawn_fails(sky130, between, says):
    with pytest.raises(ParamError, match=says):
        channel(sky130, "c", _two_rows(sky130), ALL_PORTS, between=between)
