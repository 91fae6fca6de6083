"""Shared pieces of the primitives: rules in database units, contacts, implants."""
from __future__ import annotations

from ..geom import Cell, ParamError, cut_row, snap_down, snap_up
from ..kit import Kit


class Rules:
    """The kit's rules in database units: R.poly_space and so on."""

    def __init__(self, kit: Kit):
        self._kit = kit

    def __getattr__(self, name: str) -> int:
        return self._kit.dbu(self._kit.rule(name), name)

    # The cut that met1 lands on: mcon over a local interconnect (li) where the kit has
    # one, else the first cut itself (licon), with met1 directly over it.
    @property
    def local(self) -> bool:
        return "li" in self._kit.layers

    @property
    def m1cut_width(self) -> int:
        return self.mcon_width if self.local else self.cut_width

    @property
    def m1cut_space(self) -> int:
        return self.mcon_space if self.local else self.cut_space

    @property
    def met1_m1cut_enclosure(self) -> int:
        return self.met1_mcon_enclosure if self.local else self.met1_cut_enclosure

    @property
    def met1_m1cut_enclosure_end(self) -> int:
        return self.met1_mcon_enclosure_end if self.local else self.met1_cut_enclosure_end

    @property
    def land_cut_enclosure_end(self) -> int:
        """End enclosure of the first cut by the layer it lands on (li or met1)."""
        return self.li_cut_enclosure_end if self.local else self.met1_cut_enclosure_end


def um(kit: Kit, value, name: str) -> int:
    """A user's size in um -> dbu; off the grid or not a number names the parameter."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"parameter {name} = {value!r} is not a number of um")
    if value <= 0:
        raise ParamError(f"parameter {name} = {value} um must be positive")
    if not kit.on_grid(value):
        raise ParamError(f"parameter {name} = {value} um is off the {kit.grid_um} um grid of {kit.name}")
    return kit.dbu(value, name)


def check_params(given: dict, allowed: set[str], prim: str) -> None:
    unknown = sorted(set(given) - allowed)
    if unknown:
        raise ParamError(f"{prim}: unknown parameter {', '.join(unknown)} (known: {', '.join(sorted(allowed))})")


def li_mcon_met1(c: Cell, R: Rules, x1: int, y1: int, x2: int, y2: int, direction: str = "x"):
    """The landing over a row of first cuts (x1..x2, y1..y2 already encloses them) up to met1.

    With a local interconnect: an li pad, mcons on it and a met1 pad; mcons are placed
    along the pad's long axis (direction), met1 encloses them by m1.5 along it and m1.4
    across. Without one: met1 directly over the cuts, with its end enclosure along the
    row and its side enclosure across. Returns the met1 box.
    """
    if not R.local:
        e = R.met1_cut_enclosure
        if direction == "x":
            return c.rect("met1", x1, y1 - e, x2, y2 + e)
        return c.rect("met1", x1 - e, y1, x2 + e, y2)
    g = c.grid()
    c.rect("li", x1, y1, x2, y2)
    # mcons sit far enough inside the li pad that their met1 stays over it
    e = R.met1_mcon_enclosure_end
    if direction == "x":
        xs = cut_row(x1 + e, x2 - e, R.mcon_width, R.mcon_space, g)
        cy = snap_down((y1 + y2 - R.mcon_width) // 2, g)
        if not xs or y2 - y1 < R.mcon_width:
            raise ParamError(f"{c.name}: li pad too small for an mcon")
        for x in xs:
            c.rect("mcon", x, cy, x + R.mcon_width, cy + R.mcon_width)
        m = (xs[0] - R.met1_mcon_enclosure_end, cy - R.met1_mcon_enclosure,
             xs[-1] + R.mcon_width + R.met1_mcon_enclosure_end, cy + R.mcon_width + R.met1_mcon_enclosure)
    else:
        ys = cut_row(y1 + e, y2 - e, R.mcon_width, R.mcon_space, g)
        cx = snap_down((x1 + x2 - R.mcon_width) // 2, g)
        if not ys or x2 - x1 < R.mcon_width:
            raise ParamError(f"{c.name}: li pad too small for an mcon")
        for y in ys:
            c.rect("mcon", cx, y, cx + R.mcon_width, y + R.mcon_width)
        m = (cx - R.met1_mcon_enclosure, ys[0] - R.met1_mcon_enclosure_end,
             cx + R.mcon_width + R.met1_mcon_enclosure, ys[-1] + R.mcon_width + R.met1_mcon_enclosure_end)
    return c.rect("met1", *m)


def diff_contact(c: Cell, R: Rules, d1: int, d2: int, at: int, direction: str = "x"):
    """One line of licons across a diffusion, li, mcon, met1; returns the met1 box.

    direction "x": a row across d1..d2 (x) with the cuts' bottom at y = at; "y": a column
    across d1..d2 (y) with the cuts' left edge at x = at.
    """
    g = c.grid()
    # cuts far enough inside that their landing pad (li.5 or the met1 end cap along the
    # line) stays over the diffusion
    inset = max(R.diff_cut_enclosure, R.land_cut_enclosure_end)
    cuts = cut_row(d1 + inset, d2 - inset, R.cut_width, R.cut_space, g)
    if not cuts:
        raise ParamError(f"{c.name}: diffusion {d2 - d1} dbu is too narrow for a contact")
    w, e = R.cut_width, R.land_cut_enclosure_end
    for v in cuts:
        if direction == "x":
            c.rect("licon", v, at, v + w, at + w)
        else:
            c.rect("licon", at, v, at + w, v + w)
    lo, hi = cuts[0] - e, cuts[-1] + w + e
    if direction == "x":
        return li_mcon_met1(c, R, lo, at, hi, at + w, "x")
    return li_mcon_met1(c, R, at, lo, at + w, hi, "y")


def poly_contact(c: Cell, R: Rules, x_right: int, y1: int, y2: int, max_span: int | None = None):
    """A column of poly licons whose right edge is x_right, within gate poly y1..y2.

    Draws the poly landing (enclosure licon.8/8a), npc (licon.15), li, mcon and met1.
    Returns (met1 box, poly box, npc box).
    """
    g = c.grid()
    lo = y1 + R.poly_cut_enclosure_end
    hi = y2 - R.poly_cut_enclosure_end
    if max_span is not None and hi - lo > max_span:
        mid = (lo + hi) // 2
        lo, hi = snap_down(mid - max_span // 2, g), snap_up(mid + max_span // 2, g)
    ys = cut_row(lo, hi, R.cut_width, R.cut_space, g)
    if not ys:
        raise ParamError(f"{c.name}: gate {y2 - y1} dbu is too short for a poly contact")
    cx1 = x_right - R.cut_width
    for y in ys:
        c.rect("licon", cx1, y, x_right, y + R.cut_width)
    poly = c.rect("poly", cx1 - R.poly_cut_enclosure_end, y1, x_right, y2)
    npc = None
    if "npc" in c.kit.layers:  # a kit whose poly contacts need their own implant window
        npc = c.rect("npc", cx1 - R.npc_cut_enclosure, ys[0] - R.npc_cut_enclosure,
                     x_right + R.npc_cut_enclosure, ys[-1] + R.cut_width + R.npc_cut_enclosure)
    ly1 = ys[0] - R.land_cut_enclosure_end
    ly2 = ys[-1] + R.cut_width + R.land_cut_enclosure_end
    m1 = li_mcon_met1(c, R, cx1, ly1, x_right, ly2, "y")
    return m1, poly, npc


def met1_area(c: Cell, R: Rules, box):
    """Grow a vertical met1 box along y until it meets the minimum area (m1.6)."""
    return grow_to_area(c, "met1", box)


def grow_to_area(c: Cell, layer: str, box):
    """Grow a vertical box on layer along y until it meets the kit's LAYER_area rule."""
    x1, y1, x2, y2 = box
    g = c.grid()
    need = c.kit.rule(f"{layer}_area") / (c.kit.dbu_um ** 2)
    if (x2 - x1) * (y2 - y1) >= need:
        return box
    length = snap_up(int(need / (x2 - x1)) + 1, g)
    extra = snap_up((length - (y2 - y1) + 1) // 2, g)
    return c.rect(layer, x1, y1 - extra, x2, y2 + extra)


def via1(c: Cell, R: Rules, x: int, y: int, m1: bool = True, m2: bool = True):
    """A via1 whose lower-left corner is (x, y), with met1 and met2 landings
    (enclosure via.5a / m2.5 on every side, so any approach direction is legal)."""
    c.rect("via1", x, y, x + R.via1_width, y + R.via1_width)
    e1, e2 = R.met1_via1_enclosure_end, R.met2_via1_enclosure_end
    if m1:
        c.rect("met1", x - e1, y - e1, x + R.via1_width + e1, y + R.via1_width + e1)
    if m2:
        c.rect("met2", x - e2, y - e2, x + R.via1_width + e2, y + R.via1_width + e2)


def thick_oxide(c: Cell, R: Rules, device, box: tuple[int, int, int, int]) -> None:
    """The device's oxide layer (if any) over box, with its enclosure of diff and tap."""
    if device.oxide:
        e = R.thick_oxide_enclosure
        c.rect(device.oxide, box[0] - e, box[1] - e, box[2] + e, box[3] + e)


def device_layers(c: Cell, R: Rules, device, box: tuple[int, int, int, int]) -> None:
    """Implant, thick oxide, tip implant and well around the diffusion box of a device group."""
    x1, y1, x2, y2 = box
    if device.implant:  # a kit may implant one polarity by default (no layer drawn)
        e = R.implant_enclosure
        c.rect(device.implant, x1 - e, y1 - e, x2 + e, y2 + e)
    if device.tip:
        t = R.n_tip_enclosure
        c.rect(device.tip, x1 - t, y1 - t, x2 + t, y2 + t)
    if device.well:
        w = R.well_diff_enclosure
        c.rect(device.well, x1 - w, y1 - w, x2 + w, y2 + w)
