"""Common-centroid assignment, the ring of dummies and the guard ring of cs_array."""
import math
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from neptrim.geom import ParamError
from neptrim.prims import common_centroid, cs_array
from neptrim.prims.array import centroid

SEGMENTS = [("D1", 1), ("D2", 2), ("D4", 4), ("D8", 8), ("D16A", 16), ("D16B", 16), ("D16C", 16)]


def test_4x4_against_a_hand_calculation():
    """4 x 4 sites, segments of 1, 2, 4 and 8 units and one spare site.

    By hand: site pairs (r, c) <-> (3-r, 3-c) are taken from the centre outward, and
    within one distance by angle. The central pair (1,1)/(2,2) takes the odd unit of D1
    and the spare; (1,2)/(2,1) goes to D2; at distance^2 = 2.5 the pairs (1,0), (0,1),
    (0,2), (1,3) go to D4, D8, D8, D4 (largest share still to place, ties to the first
    named); the corner pairs go to D8. Centroids: D2, D4 and D8 at (1.5, 1.5); D1 at
    (1, 1), sqrt(0.5) from the centre.
    """
    grid = common_centroid(4, 4, [("D1", 1), ("D2", 2), ("D4", 4), ("D8", 8)])
    S = None
    assert grid == [
        ["D8", "D8", "D8", "D8"],
        ["D4", "D1", "D2", "D4"],
        ["D4", "D2", S, "D4"],
        ["D8", "D8", "D8", "D8"],
    ]
    for name in ("D2", "D4", "D8"):
        assert centroid(grid, name) == (1.5, 1.5)
    assert centroid(grid, "D1") == (1.0, 1.0)


def _check(grid, rows, cols, segments):
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    # the nearest a site other than the centre can be to the centre
    d_min = min(math.dist((r, c), centre) for r in range(rows) for c in range(cols)
                if (r, c) != centre)
    for name, k in segments:
        assert sum(v == name for row in grid for v in row) == k
        r, c = centroid(grid, name)
        if k % 2 == 0:
            assert (r, c) == centre, name
        else:  # an odd segment's odd unit sits on a site nearest the centre
            assert math.dist((r, c), centre) <= d_min / k + 1e-12, name
    assert sum(v is None for row in grid for v in row) == rows * cols - sum(k for _, k in segments)


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_8x8_segments_in_both_orders(order):
    segs = SEGMENTS if order == "given" else list(reversed(SEGMENTS))
    grid = common_centroid(8, 8, segs)
    _check(grid, 8, 8, segs)


@pytest.mark.parametrize("segs", [
    [("A", 3), ("B", 5)],          # two odd segments and a spare on a grid with a centre site
    [("B", 5), ("A", 3)],
])
def test_odd_segments_on_odd_grid(segs):
    grid = common_centroid(3, 3, segs)
    _check(grid, 3, 3, segs)


def test_assignment_refuses_what_cannot_fit():
    with pytest.raises(ParamError, match="do not fit"):
        common_centroid(2, 2, [("A", 5)])
    with pytest.raises(ParamError, match="whole number of units"):
        common_centroid(2, 2, [("A", 0)])
    with pytest.raises(ParamError, match="names must differ"):
        common_centroid(2, 2, [("A", 1), ("A", 1)])


def _design_array(kit, **over):
    table = tomllib.loads((ROOT / "designs" / "trim" / f"sizing_{kit.name}.toml").read_text())
    params = dict(table["cs_array"])
    params.pop("primitive")
    params.update(over)
    return cs_array(kit, params)


def _region(c, layer):
    return db.Region(c.cell.begin_shapes_rec(c.layout.layer(*c.kit.layer(layer)))).merged()


def _taps(c):
    """Body taps: the tap layer under the nmos tap implant (in SG13G2 the tap is Activ,
    the diffusion's own layer, under pSD)."""
    return (_region(c, "tap") & _region(c, c.kit.device("nmos").tap_implant)).merged()


def _diffusion(c):
    return _region(c, "diff") - _taps(c)


def test_dummy_ring_complete_on_all_four_sides(anykit):
    c = _design_array(anykit)
    full = c.info["full"]
    nr, nc = len(full), len(full[0])
    assert (nr, nc) == (10, 10)
    border = [(r, k) for r in range(nr) for k in range(nc) if r in (0, nr - 1) or k in (0, nc - 1)]
    assert len(border) == 36
    assert all(full[r][k] is None for r, k in border)
    # every site, border included, holds a drawn unit diffusion at its place
    diffs = _diffusion(c)
    px, py = c.info["pitch_x"], c.info["pitch_y"]
    centres = {(round(p.bbox().left / px), round(p.bbox().bottom / py)) for p in diffs.each()}
    assert centres == {(k, r) for r in range(nr) for k in range(nc)}
    # and in the netlist each border unit is a dummy: its drain on VS
    lines = [ln.split() for ln in c.netlist.splitlines() if ln.startswith("Xu")]
    drain = {tuple(map(int, ln[0][2:].split("_"))): ln[1] for ln in lines}
    for side, sites in (("bottom", [(0, k) for k in range(nc)]), ("top", [(nr - 1, k) for k in range(nc)]),
                        ("left", [(r, 0) for r in range(nr)]), ("right", [(r, nc - 1) for r in range(nr)])):
        assert all(drain[s] == "VS" for s in sites), side
    assert sum(d == "VS" for d in drain.values()) == 37  # ring of 36 and the spare site


def test_guard_ring_is_closed_around_every_device(anykit):
    c = _design_array(anykit)
    tap = _taps(c)
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (_diffusion(c) - hole).is_empty()
    assert (_region(c, "poly") - hole).is_empty()


def test_array_without_guard_ring_draws_none(anykit):
    c = _design_array(anykit, guard_ring=False)
    assert _taps(c).is_empty()
