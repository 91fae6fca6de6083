"""The comparator's input pair (neptrim/prims/pair.py): an ABBA quad with dummy ends on one
diffusion in a guard ring. What is drawn is read back with the array check's extractor
(neptrim/check/arrays.py: devices, and nets named by the port labels) and held to the
netlist; its metals, cuts and poly are held to the rule table's widths and spaces."""
import klayout.db as db
import pytest

from conftest import run_cli
from neptrim import kit as kitmod
from neptrim.check import arrays
from neptrim.geom import ParamError
from neptrim.prims import PRIMITIVES
from neptrim.prims.assemble import channel, land, mos_row
from neptrim.prims.base import Rules
from neptrim.prims.pair import pair

KITS = ["sky130", "sg13g2"]
RING = {"nmos": "VSS", "pmos": "VDD"}
COMP = {"ga": "OUTP", "gb": "OUTN", "da": "DA", "db": "DB", "s": "TAIL"}
# w, l of one finger: the comparator's size, and the smallest each kit draws (the
# narrowest finger that holds a source/drain contact, the shortest gate)
SIZES = {"sky130": [(6, 4), (0.42, 0.5)], "sg13g2": [(6, 4), (0.3, 0.45)]}


def build(kit, device="nmos", w=6, l=4, nets=COMP, name="pair", **over):
    params = {"device": device, "w": w, "l": l, "nets": nets, "ring": RING[device],
              "name": name} | over
    c = pair(kit, params)
    c.label_ports()      # as `neptrim build` writes it: the extractor names nets by label
    return c


def devices(c):
    """{instance: (d, g, s, b, model, W, L)} of the netlist."""
    out = {}
    for ln in c.netlist.splitlines():
        if ln.startswith(c.kit.instance_prefix + "M"):
            f = ln.split()
            out[f[0]] = tuple(f[1:8])
    return out


def read_back(c, tmp_path):
    path = tmp_path / f"{c.name}.gds"
    c.write_gds(path)
    layout = arrays.read_gds(path)
    return arrays.extract(c.kit, layout, layout.top_cells()[0])


def region(c, layer):
    return db.Region(c.cell.begin_shapes_rec(c.layout.layer(*c.kit.layer(layer)))).merged()


@pytest.fixture(params=KITS)
def kit(request):
    return kitmod.load(request.param)


# -- what is built -------------------------------------------------------------------------

def test_pair_is_registered():
    assert PRIMITIVES["pair"] is pair


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("dummies", ["off", "shorted", "none"])
def test_the_netlist_holds_the_fingers(kit, device, dummies):
    c = build(kit, device, dummies=dummies)
    ring = RING[device]
    out = ring if dummies == "off" else "DA"    # the dummies' outer regions
    d = devices(c)
    p = kit.instance_prefix
    want = {f"{p}MA1": ("DA", "OUTP", "TAIL", ring), f"{p}MA2": ("DA", "OUTP", "TAIL", ring),
            f"{p}MB1": ("DB", "OUTN", "TAIL", ring), f"{p}MB2": ("DB", "OUTN", "TAIL", ring)}
    if dummies != "none":
        want |= {f"{p}MDUM1": ("DA", ring, out, ring), f"{p}MDUM2": ("DA", ring, out, ring)}
    assert {k: v[:4] for k, v in d.items()} == want
    model = kit.device(device).model
    size = (f"W=6{kit.size_suffix}", f"L=4{kit.size_suffix}")
    assert all(v[4] == model and v[5:7] == size for v in d.values())
    assert c.netlist.startswith(f".subckt pair OUTP OUTN DA DB TAIL {ring}\n")
    assert c.netlist.rstrip().endswith(".ends")


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_one_pin_up_per_net_at_one_top_edge(kit, device):
    c = build(kit, device)
    R = Rules(kit)
    nets = ["OUTP", "OUTN", "DA", "DB", "TAIL", RING[device]]
    assert c.port_order == nets
    assert sorted(c.ports) == sorted(nets)
    pins = c.info["pins"]
    assert [p[0] for p in pins] == nets
    assert {p[3] for p in pins} == {c.bbox(["met2"])[3]}
    assert all(p[2] - p[1] == land(R) for p in pins)
    xs = sorted(p[1] for p in pins)
    assert all(b - a >= land(R) + R.met2_space for a, b in zip(xs, xs[1:]))
    for net in nets:
        assert c.ports[net].layer == "met2"


def test_default_nets(kit):
    c = pair(kit, {"w": 6, "l": 4, "ring": "VSS"})
    assert c.name == "pair"
    assert c.port_order == ["GA", "GB", "DA", "DB", "S", "VSS"]
    assert f"{kit.instance_prefix}MA1 DA GA S VSS " in c.netlist
    assert f"{kit.instance_prefix}MB2 DB GB S VSS " in c.netlist


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("size", [0, 1], ids=["comparator", "smallest"])
@pytest.mark.parametrize("dummies", ["off", "shorted", "none"])
def test_what_is_drawn_is_the_netlist_in_common_centroid(kit, device, size, dummies, tmp_path):
    """Read back from the GDS: six fingers on one diffusion whose nets (by the port labels)
    are the netlist's, dummies at both ends, A's centroid on B's within a grid step."""
    w, l = SIZES[kit.name][size]
    c = build(kit, device, w, l, dummies=dummies)
    drawn = read_back(c, tmp_path)
    ring = RING[device]
    assert len(drawn.mos) == (4 if dummies == "none" else 6)
    assert region(c, "diff").count() == 1 + (kit.layers["tap"] == kit.layers["diff"])
    got = sorted((drawn.names[m.gate], tuple(sorted(drawn.names[n] for n in m.sd)))
                 for m in drawn.mos)
    want = sorted((v[1], tuple(sorted((v[0], v[2])))) for v in devices(c).values())
    assert got == want
    assert all(m.device == device and m.w == kit.dbu(w) and m.l == kit.dbu(l) for m in drawn.mos)
    by_y = sorted(drawn.mos, key=lambda m: m.y)
    ends = [] if dummies == "none" else [ring]
    assert [drawn.names[m.gate] for m in by_y] == ends + ["OUTP", "OUTN", "OUTN", "OUTP"] + ends

    def centroid(net):
        ms = [m for m in drawn.mos if drawn.names[m.gate] == net]
        assert len(ms) == 2
        return sum(m.x for m in ms) / 2, sum(m.y for m in ms) / 2

    (xa, ya), (xb, yb) = centroid("OUTP"), centroid("OUTN")
    assert abs(xa - xb) <= c.grid() and abs(ya - yb) <= c.grid()
    # every body tap is one closed ring around all six fingers
    taps = drawn.taps[device]
    assert taps.count() == 1 and next(taps.each()).holes() == 1
    assert drawn.unclaimed.is_empty()


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_a_pmos_pair_sits_in_a_well_over_its_ring(kit, device):
    c = build(kit, device)
    ring = c.info["ring"]["outer"]
    if device == "pmos":
        well = c.bbox([kit.device("pmos").well])
        assert well[0] < ring[0] and well[1] < ring[1] and well[2] > ring[2] and well[3] > ring[3]
    else:
        assert "nwell" not in kit.layers or region(c, "nwell").is_empty()


# -- the kit's widths and spaces on what is drawn ------------------------------------------

def spaces(kit):
    """(layer, width rule, space rule) of the layers the pair draws, where the kit has them."""
    rows = [("poly", "poly_width", "poly_space"), ("licon", "cut_width", "cut_space"),
            ("met1", "met1_width", "met1_space"), ("via1", "via1_width", "via1_space"),
            ("met2", "met2_width", "met2_space"), ("diff", "diff_width", "diff_space")]
    if "li" in kit.layers:
        rows += [("li", "li_width", "li_space"), ("mcon", "mcon_width", "mcon_space")]
    return rows


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("size", [0, 1], ids=["comparator", "smallest"])
@pytest.mark.parametrize("dummies", ["off", "shorted", "none"])
def test_widths_spaces_and_via_enclosures_keep_the_rule_table(kit, device, size, dummies):
    """A cheap check by the rule table (not the kit's deck): no width or space under the
    table's value on any layer the pair draws, every via1 inside met1 and met2 by their
    enclosure, every met1 and met2 shape over its minimum area."""
    w, l = SIZES[kit.name][size]
    c = build(kit, device, w, l, dummies=dummies)
    R = Rules(kit)
    for layer, wr, sr in spaces(kit):
        r = region(c, layer)
        assert r.width_check(getattr(R, wr)).is_empty(), (layer, wr)
        assert r.space_check(getattr(R, sr)).is_empty(), (layer, sr)
    via = region(c, "via1")
    for metal, e in (("met1", R.met1_via1_enclosure), ("met2", R.met2_via1_enclosure)):
        assert (via.sized(e) - region(c, metal)).is_empty(), metal
    for metal in ("met1", "met2"):
        need = kit.rule(f"{metal}_area") / kit.dbu_um ** 2
        assert all(p.area() >= need for p in region(c, metal).each()), metal


# -- it is no current-source array, and it sits in a channel --------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_the_array_check_finds_no_array(kit, device, tmp_path):
    """Two fingers on each gate net and two dummies: fewer than the four equal devices on
    one gate that make an array (arrays.MIN_UNITS)."""
    c = build(kit, device, name="comp_pair")
    path = tmp_path / "comp_pair.gds"
    c.write_gds(path)
    lines, ok = arrays.check_files(kit, {"comp_pair": 0}, "arrays_test.toml", [path])
    text = "\n".join(lines)
    assert ok, text
    assert "comp_pair: 0 arrays, 0 units, 0 dummies, 6 MOS in the cell" in text


def test_the_pair_is_a_part_of_a_channel(kit, tmp_path):
    """The pair and its tail in one channel: TAIL joins the pair's sources to the tail's
    drain through the channel's track, read back from the GDS."""
    p = build(kit, name="comp_pair")
    tail = mos_row(kit, {"device": "nmos", "ring": "VSS", "name": "comp_tail", "devices": [
        {"name": "MT", "w": 4, "l": 2, "gates": ["VB"], "regions": ["VSS", "TAIL"]}]})
    c = channel(kit, "comp_in", [(p, {}), (tail, {})], ["OUTP", "OUTN", "DA", "DB", "VB", "VSS"])
    assert "\nXcomp_pair OUTP OUTN DA DB TAIL VSS comp_pair\n" in c.netlist
    c.label_ports()
    drawn = read_back(c, tmp_path)
    names = lambda m: sorted(drawn.names[n] for n in m.sd)
    mt = [m for m in drawn.mos if drawn.names[m.gate] == "VB"]
    ma = [m for m in drawn.mos if drawn.names[m.gate] == "OUTP"]
    assert len(mt) == 1 and len(ma) == 2
    tail_net = next(n for n in mt[0].sd if drawn.names[n] != "VSS")
    assert all(tail_net in m.sd for m in ma)
    assert all(names(m)[0] == "DA" for m in ma)


# -- what it cannot draw -------------------------------------------------------------------

GOOD = {"device": "nmos", "w": 6, "l": 4, "nets": COMP, "ring": "VSS", "name": "pair"}


@pytest.mark.parametrize("over, says", [
    ({"fingers": 4}, "unknown parameter fingers"),
    ({"w": None}, "parameter w = None is not a number"),
    ({"l": "4"}, "parameter l = '4' is not a number"),
    ({"w": 6.0001}, "parameter w = 6.0001 um is off the"),
    ({"l": 4.0025}, "parameter l = 4.0025 um is off the"),
    ({"w": 0.415}, "parameter w = 0.415 um is below the kit's minimum 0.42"),
    ({"l": 0.495}, "parameter l = 0.495 um is below the kit's minimum 0.5"),
    ({"l": 20.005}, "parameter l = 20.005 um is above the longest 20"),
    ({"w": -1}, "parameter w = -1 um must be positive"),
    ({"device": "nfet"}, "parameter device = 'nfet' is no device"),
    ({"device": None}, "parameter device = None is no device"),
    ({"nets": ["OUTP", "OUTN", "DA", "DB", "TAIL"]}, "parameter nets must be a table"),
    ({"nets": {k: v for k, v in COMP.items() if k != "db"}}, "parameter nets must be a table"),
    ({"nets": COMP | {"b": "VSS"}}, "parameter nets must be a table"),
    ({"nets": COMP | {"db": "DA"}}, "parameter nets: da and db are both on net DA"),
    ({"nets": COMP | {"s": "VSS"}}, "parameter nets: s and ring are both on net VSS"),
    ({"nets": COMP | {"ga": ""}}, "parameter nets.ga = '' must name a net"),
    ({"nets": COMP | {"s": 3}}, "parameter nets.s = 3 must name a net"),
    ({"ring": None}, "parameter ring must name the guard ring's net"),
    ({"ring": ""}, "parameter ring = '' must name a net"),
    ({"name": "a b"}, "parameter name"),
    ({"dummies": "tied"}, "parameter dummies = 'tied' must be one of off, shorted, none"),
    ({"dummies": None}, "parameter dummies = None must be one of off, shorted, none"),
    # a diffusion whose middle lies past the latch-up distance from its ring (LU.2)
    ({"w": 40, "l": 20}, "parameters w and l .* latch-up distance"),
])
def test_bad_parameters_fail_by_name(sky130, over, says):
    params = dict(GOOD) | over
    if over.get("ring", 0) is None:
        params.pop("ring")
    with pytest.raises(ParamError, match=says):
        pair(sky130, params)


def test_a_missing_w_or_l_fails_by_name(anykit):
    for name in ("w", "l"):
        params = {k: v for k, v in GOOD.items() if k != name}
        with pytest.raises(ParamError, match=f"parameter {name} = None is not a number"):
            pair(anykit, params)


def test_a_finger_too_narrow_for_its_contacts_fails(sg13g2):
    """SG13G2's models go down to w = 0.15 um; a contacted finger needs 0.3."""
    with pytest.raises(ParamError, match="parameter w = 0.295 um is too narrow"):
        pair(sg13g2, dict(GOOD, w=0.295, l=0.45))
    pair(sg13g2, dict(GOOD, w=0.3, l=0.45))


def test_the_build_writes_the_pair_and_nothing_on_error(tmp_path):
    table = tmp_path / "sizing.toml"
    table.write_text('[comp_pair]\nprimitive = "pair"\ndevice = "pmos"\nw = 6\nl = 4\n'
                     'ring = "VDD"\nnets = {ga = "OUTP", gb = "OUTN", da = "DA", db = "DB", '
                     's = "TAIL"}\n\n'
                     '[bad_pair]\nprimitive = "pair"\nw = 6\nl = 4\nring = "VSS"\n'
                     'nets = {ga = "OUTP", gb = "OUTP", da = "DA", db = "DB", s = "TAIL"}\n')
    r = run_cli("build", "--kit", "sky130", "--cell", "comp_pair", "--out", tmp_path / "ok",
                "--sizing", table)
    assert r.returncode == 0, r.stderr
    spice = (tmp_path / "ok" / "comp_pair.spice").read_text()
    assert ".subckt comp_pair OUTP OUTN DA DB TAIL VDD\n" in spice
    assert (tmp_path / "ok" / "comp_pair.gds").stat().st_size > 0
    r = run_cli("build", "--kit", "sky130", "--cell", "bad_pair", "--out", tmp_path / "bad",
                "--sizing", table)
    assert r.returncode == 2
    assert "parameter nets: ga and gb are both on net OUTP" in r.stderr
    assert not (tmp_path / "bad").exists()
