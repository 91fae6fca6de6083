"""The fine DAC's M-2M ladder (neptrim/prims/ladder.py) and fdac (neptrim/prims/trim.py):
its wiring divides in binary, its units sit in common centroid, its netlist holds every
finger, and the fine switches and drivers steer each leg by its bit."""
import importlib
import re

import numpy as np
import pytest

from neptrim import kit as kitmod
from neptrim.cli import build_cell
from neptrim.geom import ParamError
from neptrim.prims.ladder import ladder_units, m2m_ladder, place_units

trimmod = importlib.import_module("neptrim.prims.trim")

SMALL = dict(w=3, l=20, fingers=2, rows=3, cols=4, bits=3, diode_units=2)


def shares(units, tops=1.0):
    """Each top's current, for every unit a conductance of 1 S, the tops at one potential
    and VSS at 0 V (nodal analysis); the diode's VG is left out."""
    nodes = sorted({n for _, a, b in units for n in (a, b)} - {"VSS", "VG"})
    fixed = {n: tops for n in nodes if n.startswith("T")} | {"VSS": 0.0}
    free = [n for n in nodes if n not in fixed]
    ix = {n: i for i, n in enumerate(free)}
    G = np.zeros((len(free), len(free)))
    I = np.zeros(len(free))
    for _, a, b in units:
        if "VG" in (a, b):
            continue
        for p, q in ((a, b), (b, a)):
            if p in ix:
                G[ix[p], ix[p]] += 1
                if q in ix:
                    G[ix[p], ix[q]] -= 1
                else:
                    I[ix[p]] += fixed[q]
    v = dict(fixed, **dict(zip(free, np.linalg.solve(G, I))))
    out = {}
    for _, a, b in units:
        for top, other in ((a, b), (b, a)):
            if top in fixed and top != "VSS":
                out[top] = out.get(top, 0.0) + (v[top] - v[other])
    return out


@pytest.mark.parametrize("bits", [3, 8])
def test_the_ladder_divides_in_binary(bits):
    """Leg i carries 2^-i of the total and the termination 2^-bits, exactly."""
    s = shares(ladder_units(bits, 2))
    total = sum(s.values())
    for i in range(1, bits + 1):
        assert s[f"T{i}"] / total == pytest.approx(2.0 ** -i, rel=1e-12)
    assert s["TT"] / total == pytest.approx(2.0 ** -bits, rel=1e-12)
    # the ladder has one unit's conductance: 1 A at 1 V
    assert total == pytest.approx(1.0, rel=1e-12)


def test_a_unit_in_the_wrong_place_breaks_the_division():
    """The same solve on a ladder with leg 2's top unit moved onto node N3: not binary."""
    units = [(u, a, "T2") if u == "L2B" else (u, a, b) for u, a, b in ladder_units(8, 2)]
    units = [(u, "N3" if u == "L2A" else a, b) for u, a, b in units]
    s = shares(units)
    total = sum(s.values())
    assert abs(s["T2"] / total - 0.25) > 1e-3


def test_every_unit_is_placed_once_and_the_pairs_sit_point_symmetric():
    rows, cols = 4, 7
    grid = place_units(rows, cols, 8, 2)
    placed = [u for row in grid for u in row if u is not None]
    assert sorted(placed) == sorted(u for u, _, _ in ladder_units(8, 2))
    at = {u: (r, c) for r, row in enumerate(grid) for c, u in enumerate(row) if u}
    for a, b in [(f"L{i}A", f"L{i}B") for i in range(1, 9)] + [("TA", "TB"), ("D1", "D2")]:
        (ra, ca), (rb, cb) = at[a], at[b]
        assert (ra + rb, ca + cb) == (rows - 1, cols - 1), (a, b)
    dist = lambda u: (at[u][0] - (rows - 1) / 2) ** 2 + (at[u][1] - (cols - 1) / 2) ** 2
    assert dist("S1") == min(dist(f"S{i}") for i in range(1, 8))


def test_the_netlist_holds_every_finger_in_series(sky130):
    c = m2m_ladder(sky130, dict(SMALL))
    lines = [ln for ln in c.netlist.splitlines() if ln.startswith("X")]
    nr, nc = c.info["sites"]
    assert len(lines) == nr * nc
    units = ladder_units(3, 2)
    dummies = [ln for ln in lines if ln.startswith("XMDUM")]
    assert len(dummies) == nr * nc - 2 * len(units)
    assert all(ln.split()[1:4] == ["VSS", "VG", "VSS"] for ln in dummies)
    for u, a, b in units:
        f1 = next(ln for ln in lines if ln.startswith(f"XM{u}_1 "))
        f2 = next(ln for ln in lines if ln.startswith(f"XM{u}_2 "))
        ends = {f1.split()[1], f1.split()[3]} ^ {f2.split()[1], f2.split()[3]}
        assert ends == {a, b}, u
        assert all(re.search(r"W=3 L=20 ", ln) for ln in (f1, f2))
    assert c.port_order == ["T1", "T2", "T3", "TT", "VG", "VSS", "GR"]


@pytest.mark.parametrize("over, says", [
    (dict(fingers=3), "must be even"),
    (dict(rows=1, cols=4), "do not fit"),
    (dict(bits=1), "bits = 1 must be a whole number >= 2"),
    (dict(diode_units=-1), "diode_units"),
    (dict(l=30), "above the longest"),
])
def test_bad_ladder_parameters_are_refused(sky130, over, says):
    with pytest.raises(ParamError, match=says):
        m2m_ladder(sky130, dict(SMALL, **over))


def test_each_leg_is_steered_by_its_bit():
    """F7 (the MSB) drives leg T1's pair, F0 leg T8's; the termination goes to OUTN."""
    for code in (0, 1, 128, 255, 0b10110010):
        nets = {f"F{b}": (code >> b) & 1 for b in range(8)}
        for kind, pins in trimmod.FINE_DRIVERS:
            assert kind == "inv"
            nets[pins["Y"]] = 1 - nets[pins["A"]]
        for b in range(8):
            assert (nets[f"FB{b}"], nets[f"FBB{b}"]) == ((code >> b) & 1, 1 - ((code >> b) & 1))
    k = kitmod.load("sky130")
    row = trimmod.fine_switch_row(k, {"switch_w": 0.84, "switch_l": 0.5})
    lines = [ln.split() for ln in row.netlist.splitlines() if ln.startswith("X")]
    for i in range(1, 9):
        b = 8 - i
        assert [f"T{i}", f"FB{b}", "OUTP"] == [lines[2 * (i - 1)][n] for n in (1, 2, 3)]
        assert ["OUTN", f"FBB{b}", f"T{i}"] == [lines[2 * (i - 1) + 1][n] for n in (1, 2, 3)]
    assert lines[-1][1:4] == ["OUTN", "VDD", "TT"]


@pytest.mark.parametrize("kitname", ["sky130", "sg13g2"])
def test_fdac_trim_and_bias_ports(kitname):
    f = build_cell(kitname, "fdac")
    assert f.port_order == ["VG", "VDD", "VSS"] + [f"F{i}" for i in range(8)] + ["OUTP", "OUTN"]
    t = build_cell(kitname, "trim")
    assert t.port_order == (["IREF", "VDD", "VSS"] + [f"C{i}" for i in range(6)]
                            + [f"F{i}" for i in range(8)] + ["OUTP", "OUTN", "CMP"])
    assert "Xfdac VG VDD VSS F0" in t.netlist and "Xbias IREF VC VG IC VDD VSS bias" in t.netlist
    assert "Xcomp VDD VSS IC OUTP OUTN CMP comp" in t.netlist
    b = build_cell(kitname, "bias")
    assert b.port_order == ["VB", "VC", "IF", "IC", "VDD", "VSS"]
    # the fine mirror: the fine leg's diode MPF1 on PF, MPF2 sourcing IF (wider on SKY130,
    # where the ladder passes 0.482 of its diode's current; sizing table)
    w_out = {"sky130": "8.34", "sg13g2": "8"}[kitname]
    assert re.search(r"MPF1 PF PF VDD VDD \S+ W=8u? L=20u? ", b.netlist)
    assert re.search(rf"MPF2 IF PF VDD VDD \S+ W={w_out}u? L=20u? ", b.netlist)
    assert "MP3" not in b.netlist
