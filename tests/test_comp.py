"""The comparator (neptrim/prims/trim.py, comp) as the build draws it from each kit's table."""
import re

import pytest

from neptrim.cli import build_cell, load_sizing, sizing_path
from neptrim.geom import ParamError
from neptrim import kit as kitmod
import importlib

trimmod = importlib.import_module("neptrim.prims.trim")  # the package binds "trim" to the cell

KITS = ["sky130", "sg13g2"]

# name: (drain, gate, source, body), the circuit of the sizing table's [comp]
WANT = {
    # the preamp's input pair (ABBA quad) and its dummy ends
    "MA1": ("PA", "OUTP", "TAIL", "VSS"), "MA2": ("PA", "OUTP", "TAIL", "VSS"),
    "MB1": ("PB", "OUTN", "TAIL", "VSS"), "MB2": ("PB", "OUTN", "TAIL", "VSS"),
    "MDUM1": ("PA", "VSS", "PA", "VSS"), "MDUM2": ("PA", "VSS", "PA", "VSS"),
    # the latch's PMOS pair, no dummies (the pair primitive's names in the latch's cell)
    "latch.MA1": ("XA", "PA", "LT", "VDD"), "latch.MA2": ("XA", "PA", "LT", "VDD"),
    "latch.MB1": ("XB", "PB", "LT", "VDD"), "latch.MB2": ("XB", "PB", "LT", "VDD"),
    "MB": ("IB", "IB", "VSS", "VSS"), "MT1": ("TAIL", "IB", "VSS", "VSS"),
    "MT2": ("TAIL", "IB", "VSS", "VSS"), "MBN": ("PBIAS", "IB", "VSS", "VSS"),
    "N3": ("XA", "XA", "VSS", "VSS"), "N4": ("XB", "XB", "VSS", "VSS"),
    "N6": ("XB", "XA", "VSS", "VSS"), "N7": ("XA", "XB", "VSS", "VSS"),
    "N8": ("DP", "XB", "VSS", "VSS"), "N9": ("O1", "XA", "VSS", "VSS"),
    "MIN": ("CMP", "O1", "VSS", "VSS"),
    "MBP": ("PBIAS", "PBIAS", "VDD", "VDD"), "MPT": ("LT", "PBIAS", "VDD", "VDD"),
    "MLA": ("PA", "PA", "VDD", "VDD"), "MLB": ("PB", "PB", "VDD", "VDD"),
    "P10": ("DP", "DP", "VDD", "VDD"), "P11": ("O1", "DP", "VDD", "VDD"),
    "MIP": ("CMP", "O1", "VDD", "VDD"),
}


def flat(netlist: str) -> dict[str, tuple]:
    """The devices of comp, one level down: each part's lines with its ports mapped to
    comp's nets (the parts are one level deep)."""
    subs, body = {}, {}
    cur = None
    for line in netlist.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0] == ".subckt":
            cur = t[1]
            subs[cur] = t[2:]
            body[cur] = []
        elif t[0] == ".ends":
            cur = None
        elif cur:
            body[cur].append(t)
    out = {}
    for inst in body["comp"]:
        part = inst[-1]
        m = dict(zip(subs[part], inst[1:-1]))
        for d in body[part]:
            name = re.sub(r"^X", "", d[0])
            if part.endswith("_latch"):
                name = "latch." + name
            out[name] = tuple(m.get(n, n) for n in d[1:5]) + (d[5],) + tuple(
                float(re.sub(r"[^0-9.]", "", x.split("=")[1])) for x in d[6:8])
    return out


@pytest.fixture(scope="module", params=KITS)
def built(request):
    return request.param, build_cell(request.param, "comp")


def test_comp_holds_the_circuit_of_its_table(built):
    kitname, c = built
    assert c.port_order == ["VDD", "VSS", "IB", "OUTP", "OUTN", "CMP"]
    devs = flat(c.netlist)
    assert {k: v[:4] for k, v in devs.items()} == WANT
    table = load_sizing(sizing_path(kitname))["comp"]
    size = {"MA1": "pair", "MB1": "pair", "MDUM1": "pair", "MB": "bias_diode", "MT1": "tail",
            "MBN": "pbias_n", "MBP": "pbias_p", "MPT": "latch_tail", "MLA": "pre_load",
            "latch.MA1": "latch_pair", "latch.MB2": "latch_pair", "N3": "load",
            "N6": "cross", "N8": "out_n", "P10": "out_p", "MIN": "inv_n", "MIP": "inv_p"}
    for name, key in size.items():
        assert devs[name][5:7] == (table[key]["w"], table[key]["l"]), name
    # the hysteresis: each cross device wider than the diode it copies
    assert table["cross"]["l"] == table["load"]["l"] and table["cross"]["w"] > table["load"]["w"]
    kit = kitmod.load(kitname)
    nmos, pmos = kit.device("nmos").model, kit.device("pmos").model
    assert {v[4] for k, v in devs.items() if v[3] == "VSS"} == {nmos}
    assert {v[4] for k, v in devs.items() if v[3] == "VDD"} == {pmos}


def test_trim_feeds_the_comparator_from_the_bias(built):
    kitname, _ = built
    t = build_cell(kitname, "trim")
    assert "Xcomp VDD VSS IC OUTP OUTN CMP comp" in t.netlist
    assert t.port_order[-1] == "CMP"


@pytest.mark.parametrize("key", ["pair", "latch_pair", "tail", "load", "cross", "inv_p"])
def test_a_comp_size_missing_or_garbled_fails_naming_it(key):
    kit = kitmod.load("sky130")
    table = load_sizing(sizing_path("sky130"))
    params = dict(table["comp"], sizing=table)
    params.pop("primitive")
    for bad in (None, {"w": 1}, 3):
        p = dict(params)
        if bad is None:
            p.pop(key)
        else:
            p[key] = bad
        with pytest.raises(ParamError, match=key):
            trimmod.comp(kit, p)


def test_a_comp_with_an_unknown_parameter_fails():
    kit = kitmod.load("sg13g2")
    table = load_sizing(sizing_path("sg13g2"))
    params = dict(table["comp"], sizing=table, hysteresis=3)
    params.pop("primitive")
    with pytest.raises(ParamError, match="hysteresis"):
        trimmod.comp(kit, params)


def test_a_pair_below_the_kits_length_fails_naming_it():
    kit = kitmod.load("sky130")
    table = load_sizing(sizing_path("sky130"))
    params = dict(table["comp"], sizing=table, pair={"w": 8, "l": 0.1})
    params.pop("primitive")
    with pytest.raises(ParamError, match=r"\bl\b"):
        trimmod.comp(kit, params)
