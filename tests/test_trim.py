"""The trim block's own cells (neptrim/prims/trim.py): bias, cdac and trim as the build draws them."""
import re

import pytest

from neptrim.cli import build_cell
from neptrim.geom import ParamError
import importlib

trimmod = importlib.import_module("neptrim.prims.trim")  # the package binds "trim" to the cell

UNITS = {"D1": 1, "D2": 2, "D4": 4, "D8": 8, "D16A": 16, "D16B": 16, "D16C": 16}
GATES = {"inv": lambda a: 1 - a, "nand2": lambda a, b: 1 - (a & b), "nor2": lambda a, b: 1 - (a | b)}


def evaluate(code: int) -> dict[str, int]:
    """The drivers' nets for one code, by evaluating DRIVERS in order."""
    nets = {f"C{i}": (code >> i) & 1 for i in range(6)}
    for kind, pins in trimmod.DRIVERS:
        args = [nets[pins[p]] for p in ("A", "B") if p in pins]
        nets[pins["Y"]] = GATES[kind](*args)
    return nets


@pytest.mark.parametrize("code", range(64))
def test_the_segments_on_outp_add_up_to_the_code(code):
    nets = evaluate(code)
    on = sum(UNITS[seg] for k, seg in enumerate(trimmod.SEGMENTS) if nets[f"B{k}"])
    assert on == code
    # each pair's gates are complementary: one side conducts, never both
    for k in range(7):
        assert nets[f"B{k}"] + nets[f"BB{k}"] == 1


def test_the_thermometer_segments_turn_on_in_order():
    first_on = {}
    for code in range(64):
        nets = evaluate(code)
        for k, seg in enumerate(trimmod.SEGMENTS[4:], start=4):
            if nets[f"B{k}"] and seg not in first_on:
                first_on[seg] = code
    assert first_on == {"D16A": 16, "D16B": 32, "D16C": 48}


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def built(request):
    return {name: build_cell(request.param, name) for name in ("bias", "cdac", "fdac", "trim")}, request.param


def subckt(netlist: str, name: str) -> list[list[str]]:
    m = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.S | re.M)
    assert m, f"no .subckt {name}"
    return [ln.split() for ln in m.group(0).splitlines()[1:-1]]


def test_each_switch_pair_is_sized_to_its_segment(built):
    cells, kit = built
    rows = subckt(cells["cdac"].netlist, "cdac_sw")
    w = {}
    for d in rows:
        width = float(re.sub(r"[^0-9.]", "", next(t for t in d if t.upper().startswith("W="))[2:]))
        w[d[0]] = width
    for k, seg in enumerate(trimmod.SEGMENTS):
        want = min(0.42 * UNITS[seg], 6.72)
        assert w[f"XMSW{k}_1"] == pytest.approx(want) and w[f"XMSW{k}_2"] == pytest.approx(want)
    # bit 1 joins OUTP to the segment; bit 0 joins the segment to OUTN
    for k, seg in enumerate(trimmod.SEGMENTS):
        first = next(d for d in rows if d[0] == f"XMSW{k}_1")
        second = next(d for d in rows if d[0] == f"XMSW{k}_2")
        assert first[1:4] == [seg, f"B{k}", "OUTP"] and second[1:4] == ["OUTN", f"BB{k}", seg]


def test_the_bias_reference_is_a_diode_at_the_cascodes_drain(built):
    cells, _ = built
    inst = subckt(cells["bias"].netlist, "bias")
    ref = next(d for d in inst if d[-1] == "cs_ref")
    # cs_ref ports: REF FL VB VC VS GR -> the four REF units' drains and gates on VB, the
    # fine leg's drains on PF, the fine mirror's diode
    assert ref[1:7] == ["VB", "PF", "VB", "VC", "VSS", "VSS"]
    p = subckt(cells["bias"].netlist, "bias_p")
    assert [d[1:5] for d in p] == [["PG", "PG", "VDD", "VDD"], ["VC", "PG", "VDD", "VDD"],
                                   ["PF", "PF", "VDD", "VDD"], ["IF", "PF", "VDD", "VDD"],
                                   ["IC", "PF", "VDD", "VDD"]]


def test_trim_has_the_pins_of_the_block(built):
    cells, _ = built
    t = cells["trim"]
    want = (["IREF", "VDD", "VSS"] + [f"C{i}" for i in range(6)] + [f"F{i}" for i in range(8)]
            + ["OUTP", "OUTN", "CMP"])
    assert t.port_order == want
    assert sorted(t.ports) == sorted(want)
    assert all(p.layer == "met2" for p in t.ports.values())


@pytest.mark.parametrize("cell", ["cdac", "fdac", "trim"])
def test_the_outputs_tracks_and_columns_have_only_quiet_neighbours(built, cell):
    # C5's track beside OUTP's and F0's beside OUTN's coupled 68.5 and 19.7 fF in the
    # extracted SG13G2 trim ("Residual offset: the search on the extracted trim")
    cells, _ = built
    c = cells[cell]
    t = c.info["tracks"]
    order = sorted(t, key=t.get)
    for net in ("OUTP", "OUTN"):
        k = order.index(net)
        assert {order[k - 1], order[k + 1]} <= {"VDD", "VSS", "OUTP", "OUTN"}, (net, order)
    cols = [p[0] for p in c.info["pins"] if p[3] == max(q[3] for q in c.info["pins"])]
    # the channel's own columns are its last ones: a VSS column left of OUTP's
    k = len(cols) - 1 - cols[::-1].index("OUTP")
    assert cols[k - 1] == "VSS" and cols[k + 1] == "OUTN"


def test_a_cdac_whose_array_lacks_a_segment_fails(sky130):
    from neptrim.cli import load_sizing, sizing_path
    table = load_sizing(sizing_path("sky130"))
    table["cs_array"] = dict(table["cs_array"], segments=[["D1", 1], ["D2", 2]])
    params = dict(table["cdac"], sizing=table)
    params.pop("primitive")
    with pytest.raises(ParamError, match="segments"):
        trimmod.cdac(sky130, params)
