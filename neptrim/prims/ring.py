"""Substrate or well taps and the closed guard ring."""
from __future__ import annotations

from ..geom import Cell, ParamError, cut_row, new_cell
from ..kit import Kit
from .base import Rules, check_params, thick_oxide, um


def tap_width(R: Rules) -> int:
    """Tap strip wide enough for one licon with licon.7's enclosure on both sides."""
    return max(R.tap_width, R.cut_width + 2 * R.tap_cut_enclosure_end)


def _side(c: Cell, R: Rules, x1: int, y1: int, x2: int, y2: int, horizontal: bool, implant: str,
          skip: int) -> None:
    """One straight side of taps: tap, licons, li, mcons, met1 and its implant.

    skip: length at each end left without cuts (the corner squares hold their own).
    """
    g = c.grid()
    c.rect("tap", x1, y1, x2, y2)
    if implant:  # a tap of the kit's default polarity draws no implant layer
        e = R.implant_enclosure
        c.rect(implant, x1 - e, y1 - e, x2 + e, y2 + e)
    if R.local:
        c.rect("li", x1, y1, x2, y2)
    c.rect("met1", x1, y1, x2, y2)
    # the cut rows: licons, and mcons over the li where the kit has one
    rows = [("licon", R.tap_cut_enclosure_end, R.cut_width, R.cut_space)]
    if R.local:
        rows.append(("mcon", R.met1_mcon_enclosure_end, R.mcon_width, R.mcon_space))
    if horizontal:
        cy = (y1 + y2 - R.cut_width) // 2 // g * g
        for layer, end, cw, cs in rows:
            for x in cut_row(x1 + skip + end, x2 - skip - end, cw, cs, g):
                c.rect(layer, x, cy, x + cw, cy + cw)
    else:
        cx = (x1 + x2 - R.cut_width) // 2 // g * g
        for layer, end, cw, cs in rows:
            for y in cut_row(y1 + skip + end, y2 - skip - end, cw, cs, g):
                c.rect(layer, cx, y, cx + cw, y + cw)


def draw_ring(c: Cell, R: Rules, inner: tuple[int, int, int, int], implant: str) -> dict:
    """A closed ring of taps just outside the box inner; returns its boxes.

    Each side carries its own cuts; the corner squares are tap and metal only, so the
    ring is one closed shape on tap, li and met1.
    """
    t = tap_width(R)
    x1, y1, x2, y2 = inner
    sides = {
        "bottom": (x1 - t, y1 - t, x2 + t, y1),
        "top": (x1 - t, y2, x2 + t, y2 + t),
        "left": (x1 - t, y1, x1, y2),
        "right": (x2, y1, x2 + t, y2),
    }
    _side(c, R, *sides["bottom"], True, implant, t)
    _side(c, R, *sides["top"], True, implant, t)
    _side(c, R, *sides["left"], False, implant, 0)
    _side(c, R, *sides["right"], False, implant, 0)
    return {"sides": sides, "outer": (x1 - t, y1 - t, x2 + t, y2 + t), "inner": inner, "width": t}


RING_PARAMS = {"inner_w", "inner_h", "device", "name"}


def ring(kit: Kit, params: dict) -> Cell:
    """A closed guard ring of the body taps of `device` around an empty inner_w x inner_h."""
    check_params(params, RING_PARAMS, "ring")
    dev = kit.device(params.get("device", "nmos"))
    w = um(kit, params.get("inner_w"), "inner_w")
    h = um(kit, params.get("inner_h"), "inner_h")
    R = Rules(kit)
    c = new_cell(kit, params.get("name", "ring"))
    r = draw_ring(c, R, (0, 0, w, h), dev.tap_implant)
    thick_oxide(c, R, dev, r["outer"])
    c.add_port("B", "met1", r["sides"]["bottom"])
    c.port_order = ["B"]
    c.netlist = f".subckt {c.name} B\n.ends\n"
    return c


TAP_PARAMS = {"w", "h", "device", "name"}


def tap(kit: Kit, params: dict) -> Cell:
    """A rectangular body tap of `device` (p+ in the substrate for nmos), contacted to met1."""
    check_params(params, TAP_PARAMS, "tap")
    dev = kit.device(params.get("device", "nmos"))
    w = um(kit, params.get("w"), "w")
    h = um(kit, params.get("h"), "h")
    R = Rules(kit)
    t = tap_width(R)
    if min(w, h) < t:
        raise ParamError(f"tap: parameter {'w' if w < h else 'h'} must be at least "
                         f"{t * kit.dbu_um:g} um to hold a contact")
    c = new_cell(kit, params.get("name", "tap"))
    _side(c, R, 0, 0, w, h, w >= h, dev.tap_implant, 0)
    thick_oxide(c, R, dev, (0, 0, w, h))
    c.add_port("B", "met1", (0, 0, w, h))
    c.port_order = ["B"]
    c.netlist = f".subckt {c.name} B\n.ends\n"
    return c
