"""The primitives' netlists agree with what they draw."""
import klayout.db as db
import pytest

from neptrim.geom import ParamError
from neptrim.prims import mos, ring, tap


def _region(c, layer):
    return db.Region(c.cell.begin_shapes_rec(c.layout.layer(*c.kit.layer(layer)))).merged()


def _gates(c):
    return (_region(c, "poly") & _region(c, "diff")).count()


@pytest.mark.parametrize("nf, dummies", [(1, 0), (2, 0), (3, 1), (4, 1)])
def test_mos_fingers_and_dummies(sky130, nf, dummies):
    c = mos(sky130, {"w": 2, "l": 0.5, "nf": nf, "dummies": dummies})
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


def test_ring_is_one_closed_shape(sky130):
    c = ring(sky130, {"inner_w": 5, "inner_h": 3})
    t = _region(c, "tap")
    assert t.count() == 1 and next(t.each()).holes() == 1


def test_tap_too_small(sky130):
    with pytest.raises(ParamError, match="to hold a contact"):
        tap(sky130, {"w": 0.2, "h": 1})
