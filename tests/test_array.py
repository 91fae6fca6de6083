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
    assert (nr, nc) == (4, 34)  # 2 x 32 sites in their ring
    border = [(r, k) for r in range(nr) for k in range(nc) if r in (0, nr - 1) or k in (0, nc - 1)]
    assert len(border) == 72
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
    assert sum(d == "VS" for d in drain.values()) == 73  # ring of 72 and the spare site


def test_guard_ring_is_closed_around_every_device(anykit):
    """One tap shape: the ring and the strips between the 4 rows of sites, one hole a row."""
    c = _design_array(anykit)
    tap = _taps(c)
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 4
    holes = db.Region([db.Polygon(list(ring.each_point_hole(h))) for h in range(ring.holes())])
    assert (_diffusion(c) - holes).is_empty()
    assert (_region(c, "poly") - holes).is_empty()


def test_array_without_guard_ring_keeps_only_its_row_strips(anykit):
    c = _design_array(anykit, guard_ring=False)
    taps = _taps(c)
    assert taps.count() == 3 and all(p.holes() == 0 for p in taps.each())


def test_a_narrow_array_draws_no_strips(anykit):
    """cs_ref, 5 x 5 sites about 15 um wide: the ring alone is within the latch-up distance."""
    table = tomllib.loads((ROOT / "designs" / "trim" / f"sizing_{anykit.name}.toml").read_text())
    params = dict(table["cs_ref"])
    params.pop("primitive")
    c = cs_array(anykit, params)
    assert not c.info["tap_strips"]
    ring = next(_taps(c).each())
    assert ring.holes() == 1


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_2x32_segments_in_both_orders(order):
    """The coarse DAC's grid (sizing tables: 2 rows of 32 sites). A site's mirror is in
    the other row, so each even segment has half its units in each row, and a gradient
    along the columns cancels within each segment."""
    segs = SEGMENTS if order == "given" else list(reversed(SEGMENTS))
    grid = common_centroid(2, 32, segs)
    _check(grid, 2, 32, segs)
    for name, k in segs:
        if k % 2 == 0:
            assert sum(v == name for v in grid[0]) == k // 2, name
    # the odd unit of D1 and the spare site sit at the centre, one in each row
    assert {grid[0][15], grid[1][16]} == {"D1", None} or {grid[0][16], grid[1][15]} == {"D1", None}


def test_the_sizing_tables_draw_cs_array_in_2x32_sites(anykit):
    c = _design_array(anykit)
    assert len(c.info["grid"]) == 2 and len(c.info["grid"][0]) == 32
    _check(c.info["grid"], 2, 32, SEGMENTS)


def _outline(kit, cell):
    """The cell's bounding box as the build draws it; cs_ref is read inside bias."""
    from neptrim.cli import build_cell
    c = build_cell(kit.name, "bias" if cell == "cs_ref" else cell)
    if cell == "cs_ref":
        return next(ci for ci in c.layout.each_cell() if ci.name == "cs_ref").bbox()
    return c.cell.bbox()


@pytest.mark.parametrize("cell", [
    "cs_array",
    "ladder",
    pytest.param("cs_ref", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the bias's reference, 3 x 3 units of the coarse unit in their ring "
        "(5 x 5 sites of 1.6 or 1.8 um by about 22.5 um), is 14.6 x 114.8 um on SKY130 and "
        "17.5 x 116.6 um on SG13G2, about 1:8 and 1:7; the arrays issue names cs_array and "
        "the ladder only"))),
])
def test_current_source_arrays_are_drawn_near_square(anykit, cell):
    """Architecture section 1, Array floorplan: no taller or wider than twice the other side."""
    b = _outline(anykit, cell)
    assert max(b.width(), b.height()) <= 2 * min(b.width(), b.height()), (b.width(), b.height())
