"""The primitives' netlists agree with what they draw."""
import klayout.db as db
import pytest

from neptrim.geom import ParamError
from neptrim.prims import mos, ring, tap


def _region(c, layer):
    return db.Region(c.cell.begin_shapes_rec(c.layout.layer(*c.kit.layer(layer)))).merged()


def _gates(c):
    return (_region(c, "poly") & _region(c, "diff")).count()


def _taps(c):
    return _region(c, "tap") & _region(c, c.kit.device("nmos").tap_implant)


@pytest.mark.parametrize("nf, dummies", [(1, 0), (2, 0), (3, 1), (4, 1)])
def test_mos_fingers_and_dummies(anykit, nf, dummies):
    c = mos(anykit, {"w": 2, "l": 0.5, "nf": nf, "dummies": dummies})
    devices = [ln for ln in c.netlist.splitlines() if ln.startswith("XM")]
    assert len(devices) == nf + 2 * dummies == _gates(c)
    assert _region(c, "diff").count() == 1  # one shared diffusion
    real = [d for d in devices if d.split()[2] == "G"]
    assert len(real) == nf


def test_mos_refuses_bad_fingers(sky130):
    with pytest.raises(ParamError, match="nf"):
        mos(sky130, {"w": 2, "l": 0.5, "nf": 0})
    with pytest.raises(ParamError, match="dummies"):
        mos(sky130, {"w": 2, "l": 0.5, "dummies": 2})


def test_ring_is_one_closed_shape(anykit):
    c = ring(anykit, {"inner_w": 5, "inner_h": 3})
    t = _taps(c)
    assert t.count() == 1 and next(t.each()).holes() == 1


def test_tap_too_small(sky130):
    with pytest.raises(ParamError, match="to hold a contact"):
        tap(sky130, {"w": 0.2, "h": 1})


@pytest.mark.parametrize("w, l, says", [
    (0.415, 20, "w = 0.415 um is below the kit's minimum 0.42"),
    (0.84, 0.495, "l = 0.495 um is below the kit's minimum 0.5"),
    (0.84, 20.005, "l = 20.005 um is above the longest 20"),
])
def test_sizes_just_past_each_limit_are_refused(sky130, w, l, says):
    from neptrim.prims import cs_unit
    with pytest.raises(ParamError, match=says):
        cs_unit(sky130, {"w": w, "l": l, "l_cascode": 1})


@pytest.mark.parametrize("w, l", [(0.42, 20), (0.84, 0.5)])
def test_sizes_at_each_limit_build(sky130, w, l):
    from neptrim.prims import cs_unit
    c = cs_unit(sky130, {"w": w, "l": l, "l_cascode": 1})
    assert c.netlist.count("nfet_g5v0d10v5") == 2


def test_single_gate_bus_meets_metal1_area(anykit):
    """One finger: its gate pad alone is under the metal1 area rule, so the bus is grown."""
    c = mos(anykit, {"w": 0.84, "l": 0.5, "nf": 1})
    x1, y1, x2, y2 = c.ports["G"].box
    assert (x2 - x1) * (y2 - y1) * anykit.dbu_um ** 2 >= anykit.rule("met1_area")


def test_source_drain_pads_stay_over_a_wide_diffusion(sky130):
    """A wide device: li and met1 of the source/drain pads stay within the diffusion's
    width, so the gate contacts beside it keep their spacing."""
    c = mos(sky130, {"w": 3, "l": 2, "nf": 3, "dummies": 1})
    diff = _region(c, "diff").bbox()
    for p in (_region(c, "li") & db.Region(diff)).each():
        assert p.bbox().left >= diff.left and p.bbox().right <= diff.right
    # no li or met1 shape on the gate side comes within its spacing of the pads
    assert (_region(c, "met1").space_check(sky130.dbu(sky130.rule("met1_space")))).is_empty()
    assert (_region(c, "li").space_check(sky130.dbu(sky130.rule("li_space")))).is_empty()
