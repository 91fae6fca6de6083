"""Rows of devices and the channel that wires blocks together.

Every block made here brings each of its nets up to its top edge as a met2 stub ("pins up"):
a block's pins are c.info["pins"], a list of (net, x1, x2, y_top) in dbu. A composite places
its parts side by side on one baseline and wires them in a channel above them all: one met1
track per net, each part's stub rising on met2 to its net's track and meeting it through
one via1. Stubs are vertical met2 in columns of their own and tracks horizontal met1 at
rows of their own, so wires cross only between the two metals and touch only at vias.
"""
from __future__ import annotations

import klayout.db as db

from ..geom import Cell, ParamError, new_cell, snap_up
from ..kit import Kit
from .base import (Rules, check_params, device_layers, grow_to_area, poly_contact, thick_oxide, um,
                   via1)
from .mos import check_size, device_line, strip


def land(R: Rules) -> int:
    """Side of a via1 landing (met1 and met2)."""
    return R.via1_width + 2 * max(R.met1_via1_enclosure_end, R.met2_via1_enclosure_end)


def column_pitch(c: Cell, R: Rules) -> int:
    """Pitch of stubs and tracks: a landing and a metal space, on a 10-grid step."""
    p = land(R) + max(R.met1_space, R.met2_space)
    step = 10 * c.grid()
    return -(-p // step) * step


def stub_via(c: Cell, R: Rules, x1: int, y: int) -> None:
    """A via1 whose landings (side land(R)) have their lower-left corner at (x1, y)."""
    e = max(R.met1_via1_enclosure_end, R.met2_via1_enclosure_end)
    via1(c, R, x1 + e, y + e)


ROW_PARAMS = {"device", "devices", "ring", "name"}


def mos_row(kit: Kit, params: dict) -> Cell:
    """MOS devices side by side in one guard ring, every terminal a pin up.

    devices: [{name, w, l, gates: [net, ...], regions: [net, ...]}, ...]; one diffusion per
    device with its gates in series from the bottom, regions[0] at the bottom (len(regions)
    = len(gates) + 1). ring: the net of the guard ring, which is also every body.
    The top region rises from the diffusion's centre; the other regions reach right of
    it on met1 and rise in columns there; the gates are contacted left of it and rise in
    columns further left.
    """
    check_params(params, ROW_PARAMS, "mos_row")
    dev = kit.device(params.get("device", "nmos"))
    devices = params.get("devices")
    if not isinstance(devices, list) or not devices:
        raise ParamError("mos_row: parameter devices must be a non-empty list")
    ring_net = params.get("ring")
    if not isinstance(ring_net, str) or not ring_net:
        raise ParamError("mos_row: parameter ring must name the guard ring's net")
    R = Rules(kit)
    c = new_cell(kit, params.get("name", "mos_row"))
    g = c.grid()
    L = land(R)
    cp = column_pitch(c, R)
    # poly contact's right edge, left of the diffusion (a p+ one keeps its implant off the contact)
    contact_x = R.poly_cut_pdiff_space if dev.well else R.poly_cut_diff_space
    contact_w = R.cut_width + 2 * R.met1_m1cut_enclosure  # its met1 column, at most
    pins_at: list[tuple[str, int, int, int]] = []         # (net, x1 of column, y of landing, -)
    lines = []
    diffs = []
    x = 0
    for k, d in enumerate(devices):
        name = d.get("name", f"M{k + 1}")
        gates, regions = d.get("gates"), d.get("regions")
        if not isinstance(gates, list) or not gates or not isinstance(regions, list) \
                or len(regions) != len(gates) + 1:
            raise ParamError(f"mos_row: device {name} needs gates [..] and one more regions [..]")
        w = um(kit, d.get("w"), f"{name}.w")
        lg = um(kit, d.get("l"), f"{name}.l")
        check_size(kit, dev, w, lg, f"{name}.w", f"{name}.l")
        n = len(gates)
        # gate columns, nearest first (the lowest gate nearest the diffusion)
        x_contact_left = x + n * cp + R.met1_space
        x0 = snap_up(x_contact_left + contact_w + contact_x, g)
        s = strip(c, R, x0, 0, w, [lg] * n, [True] * (n + 1), contact_x, R.poly_past_diff)
        diffs.append(s["diff"])
        for i, (ya, yb) in enumerate(s["gates"]):
            m1, _, _ = poly_contact(c, R, x0 - contact_x, ya, yb, max_span=4 * R.cut_width)
            col = x + (n - 1 - i) * cp
            yc = snap_up((ya + yb - L) // 2, g)
            c.rect("met1", col, yc, m1[2], yc + L)
            stub_via(c, R, col, yc)
            pins_at.append((gates[i], col, yc))
        # the top region rises from the centre of the diffusion
        pads = s["pads"]
        top = pads[-1]
        xc = snap_up(x0 + (w - L) // 2, g)
        yt = snap_up((top[1] + top[3] - L) // 2, g)
        stub_via(c, R, xc, yt)
        grow_to_area(c, "met1", (xc, yt, xc + L, yt + L))  # a narrow device's pad is no bigger
        pins_at.append((regions[-1], xc, yt))
        # the others reach right on met1 to columns of their own
        xr = max(x0 + w + R.met1_space, xc + L + R.met2_space)
        xr = snap_up(xr, g)
        for j, i in enumerate(range(n - 1, -1, -1)):
            pad = pads[i]
            col = xr + j * cp
            yr = snap_up((pad[1] + pad[3] - L) // 2, g)
            c.rect("met1", pad[0], yr, col + L, yr + L)
            c.rect("met1", pad[0], pad[1], col + L, pad[3])
            stub_via(c, R, col, yr)
            pins_at.append((regions[i], col, yr))
        x_right = xr + n * cp
        # the device lines: regions i and i+1 across gate i; the body on the ring
        for i in range(n):
            suffix = "" if n == 1 else f"_{i + 1}"
            lines.append(device_line(kit, f"{name}{suffix}", regions[i + 1], gates[i], regions[i],
                                     ring_net, dev, w, lg))
        x = snap_up(x_right + R.met2_space, g)
    box = (min(b[0] for b in diffs), min(b[1] for b in diffs),
           max(b[2] for b in diffs), max(b[3] for b in diffs))
    device_layers(c, R, dev, box)
    rg = _guard_ring(c, R, dev)
    y_top = rg["outer"][3]
    # the ring's pin: a via on its top side, left of every column
    rs = rg["sides"]["top"]
    rx = rg["inner"][0]
    ry = snap_up((rs[1] + rs[3] - L) // 2, g)
    stub_via(c, R, rx, ry)
    pins_at.append((ring_net, rx, ry))
    pins = []
    need = snap_up(-(-int(kit.rule("met2_area") / kit.dbu_um ** 2) // L), g)
    for net, col, y in pins_at:
        c.rect("met2", col, min(y, y_top - need), col + L, y_top)
        pins.append((net, col, col + L, y_top))
    nets = []
    for net, *_ in pins:
        if net not in nets:
            nets.append(net)
    c.info["pins"] = pins
    for net in nets:
        p = next(p for p in pins if p[0] == net)
        c.add_port(net, "met2", (p[1], p[3] - L, p[2], p[3]))
    c.port_order = nets
    c.netlist = f".subckt {c.name} {' '.join(nets)}\n" + "\n".join(lines) + "\n.ends\n"
    return c


def _guard_ring(c: Cell, R: Rules, dev) -> dict:
    """The body-tap ring around the row, with room for the metal inside; a well device's
    well covers the ring too."""
    from .array import guard_ring
    rg = guard_ring(c, R, dev)
    if dev.well:
        w = R.well_tap_enclosure
        o = rg["outer"]
        well = c.rect(dev.well, o[0] - w, o[1] - w, o[2] + w, o[3] + w)
        thick_oxide(c, R, dev, well)  # a thick-oxide well lies inside its oxide marker
    return rg


def pins_up_array(arr: Cell, R: Rules) -> Cell:
    """Bring a cs_array's trunks (met2) up to its ring's top edge, and its ring up through
    a via at the ring's top-left: every port becomes a pin up (an array drawn without its
    ring has no GR pin)."""
    L = land(R)
    g = arr.grid()
    b = arr.bbox()
    y_top = b[3]
    pins = []
    for name in arr.port_order:
        if name == "GR" or name not in arr.ports:
            continue
        x1, y1, x2, y2 = arr.ports[name].box
        arr.rect("met2", x1, y1, x2, y_top)
        pins.append((name, x1, x2, y_top))
    if "sides" not in arr.info["ring"]:  # drawn without its guard ring: no GR pin
        arr.info["pins"] = pins
        return arr
    side = arr.info["ring"]["sides"]["top"]
    rx = arr.info["ring"]["inner"][0]
    ry = snap_up((side[1] + side[3] - L) // 2, g)
    stub_via(arr, R, rx, ry)
    arr.rect("met2", rx, ry, rx + L, y_top)
    pins.append(("GR", rx, rx + L, y_top))
    arr.info["pins"] = pins
    return arr


def place(parent: Cell, child: Cell, dx: int, dy: int) -> None:
    """Copy child (and all it holds) into parent's layout, placed at (dx, dy); a child
    placed again reuses its first copy."""
    copies = parent.info.setdefault("copies", {})
    if id(child) not in copies:
        target = parent.layout.create_cell(child.name)
        target.copy_tree(child.cell)
        copies[id(child)] = (target, child)  # keeps child alive, so its id stays its own
    target = copies[id(child)][0]
    parent.cell.insert(db.CellInstArray(target.cell_index(), db.Trans(dx, dy)))


def channel(kit: Kit, name: str, parts: list, external: list[str],
            shields: dict[str, str] | None = None,
            between: tuple[str, list[str], str] | None = None) -> Cell:
    """Place parts left to right on one baseline and wire their pins in a channel above.

    parts: [(cell, {child_net: parent_net}), ...]; a child net not in its map keeps its
    name. external: the parent's ports, in order; each rises from its track to the top
    edge in a column right of all parts. Every other net must join at least two pins.
    shields: {port: net}: a column of net (a quiet supply) rises just left of the port's
    column, from its own track to the top edge, and is a pin up but not a port, so that
    a parent's stubs carry the shield up between the port and its left neighbour too (the
    comparator's CMP beside OUTN: "Residual offset: the search on the extracted trim").
    between: (low, [nets], high): the tracks of nets run side by side at the channel's top,
    with low's track just below them and high's just above, so that no other net's track
    runs beside theirs (the DAC outputs, whose tracks ran beside C5's and F0's: "Residual
    offset: the search on the extracted trim", The code lines' tracks). Every other track
    keeps the order in which its net's first stub comes.
    """
    shields = dict(shields or {})
    for port, net in shields.items():
        if port not in external:
            raise ParamError(f"{name}: shield for {port}, which is not a port")
    names = [child.name for child, _ in parts]
    if len(set(names)) != len(names):
        raise ParamError(f"{name}: two parts share a name ({', '.join(names)})")
    R = Rules(kit)
    c = new_cell(kit, name)
    g = c.grid()
    L = land(R)
    cp = column_pitch(c, R)
    # between parts: room for a well's width and its space on each side
    gap = 2 * (R.well_width + R.well_ndiff_space)
    x = 0
    stubs = []         # (net, x1, x2, y_top) in the parent
    subckts, insts = [], []
    tops = []
    for child, nets in parts:
        if "pins" not in child.info:
            raise ParamError(f"{name}: part {child.name} has no pins up")
        b = child.bbox()
        dx, dy = x - b[0], -b[1]
        place(c, child, dx, dy)
        tops.append(b[3] + dy)
        for net, x1, x2, yt in child.info["pins"]:
            stubs.append((nets.get(net, net), x1 + dx, x2 + dx, yt + dy))
        x = snap_up(b[2] + dx + gap, g)
        if child.netlist not in subckts:
            subckts.append(child.netlist)
        insts.append(f"X{child.name} " + " ".join(nets.get(p, p) for p in child.port_order)
                     + f" {child.name}")
    order = []
    for net, *_ in stubs:
        if net not in order:
            order.append(net)
    for net in external:
        if net not in order:
            raise ParamError(f"{name}: external net {net} meets no part")
    if between is not None:
        low, inner, high = between
        fenced = [low, *inner, high]
        if len(set(fenced)) != len(fenced) or not inner:
            raise ParamError(f"{name}: between needs two fence nets and at least one other, "
                             f"all different")
        for net in fenced:
            if net not in order:
                raise ParamError(f"{name}: net {net} of between meets no part")
        order = [n for n in order if n not in fenced] + fenced
    for net in order:
        if net not in external and sum(1 for s in stubs if s[0] == net) < 2:
            raise ParamError(f"{name}: net {net} reaches only one pin")
    # a landing on any stub keeps a met2 space from its neighbours' stubs
    cols = sorted((x1, x2, net) for net, x1, x2, _ in stubs)
    for (a1, a2, na), (b1, b2, nb) in zip(cols, cols[1:]):
        ca, cb = (a1 + a2) // 2, (b1 + b2) // 2
        if min(b1 - (ca + L // 2), (cb - L // 2) - a2) < R.met2_space:
            raise ParamError(f"{name}: the stubs of {na} and {nb} at {a1} and {b1} dbu leave no "
                             f"room for a via landing")
    y0 = snap_up(max(tops) + 4 * R.met1_space + L, g)
    track = {net: y0 + i * cp for i, net in enumerate(order)}
    for port, net in shields.items():
        if net not in track:
            raise ParamError(f"{name}: shield net {net} of {port} meets no part")
    columns = []  # (net, is a port), left to right
    for net in external:
        if net in shields:
            columns.append((shields[net], False))
        columns.append((net, True))
    x_col = [x + i * cp for i in range(len(columns))]
    y_top = y0 + len(order) * cp + L
    span = {}
    for net, x1, x2, yt in stubs:
        ty = track[net]
        c.rect("met2", x1, yt, x2, ty + L)
        stub_via(c, R, snap_up((x1 + x2 - L) // 2, g), ty)
        lo, hi = span.get(net, (x1, x2))
        span[net] = (min(lo, x1), max(hi, x2))
    pins = []
    for (net, is_port), xe in zip(columns, x_col):
        ty = track[net]
        c.rect("met2", xe, ty, xe + L, y_top)
        stub_via(c, R, xe, ty)
        lo, hi = span[net]
        span[net] = (min(lo, xe), max(hi, xe + L))
        pins.append((net, xe, xe + L, y_top))
        if is_port:
            c.add_port(net, "met2", (xe, y_top - L, xe + L, y_top))
    for net, (lo, hi) in span.items():
        c.rect("met1", lo, track[net], hi, track[net] + L)
    c.info["pins"] = pins
    c.info["tracks"] = dict(track)
    c.port_order = list(external)
    c.netlist = "".join(subckts) + f".subckt {name} {' '.join(external)}\n" + "\n".join(insts) \
        + "\n.ends\n"
    return c


def gate_row(kit: Kit, gates: list, name: str) -> Cell:
    """Logic gates (neptrim/prims/logic.py) abutted in a row, every pin a pin up.

    gates: [(params with "kind": inv | nand2 | nor2, {port: net}), ...]. Each input pad
    gets a via1 at its centre; the output gets one on its own metal above the inputs'
    landings, at the first place whose landings keep their spaces (gate_pin_vias). From each
    via a met2 stub of the narrowest width rises to the row's top. The rails run on past the
    last gate, where VSS and VDD rise in columns of their own.
    """
    from . import logic
    R = Rules(kit)
    c = new_cell(kit, name)
    g = c.grid()
    L = land(R)
    cp = column_pitch(c, R)
    x = 0
    vias = []  # (net, x1 of landing, y1 of landing)
    lines, subckts = [], []
    made, spots = {}, {}
    for k, (params, nets) in enumerate(gates):
        p = dict(params)
        kind = p.pop("kind")
        key = (kind, tuple(sorted(p.items())))
        if key not in made:
            made[key] = getattr(logic, kind)(kit, dict(p, name=kind))
            spots[key] = gate_pin_vias(kit, made[key])
        gc = made[key]
        place(c, gc, x, 0)
        for port, (vx, vy) in spots[key].items():
            stub_via(c, R, vx + x, vy)
            vias.append((nets.get(port, port), vx + x, vy))
        if gc.netlist not in subckts:
            subckts.append(gc.netlist)
        lines.append(f"X{k} " + " ".join(nets.get(q, q) for q in gc.port_order) + f" {kind}")
        rails = {q: gc.ports[q].box for q in ("VDD", "VSS")}
        x += gc.info["width"]
    y_top = snap_up(max(gc.bbox()[3] for gc in made.values()), g)
    pins = []
    for net, vx, vy in vias:
        pins.append(_narrow_stub(c, R, net, vx, vy, y_top))
    # the rails on past the last gate, each rising in a column of its own
    for i, q in enumerate(("VSS", "VDD")):
        b = rails[q]
        col = x + cp + i * cp
        c.rect("met1", x - L, b[1], col + L, b[3])
        cy = snap_up((b[1] + b[3] - L) // 2, g)
        stub_via(c, R, col, cy)
        c.rect("met2", col, cy, col + L, y_top)
        pins.append((q, col, col + L, y_top))
    order = []
    for net, *_ in pins:
        if net not in order:
            order.append(net)
    for net in order:
        pp = next(p for p in pins if p[0] == net)
        c.add_port(net, "met2", (pp[1], pp[3] - L, pp[2], pp[3]))
    c.port_order = order
    c.info["pins"] = pins
    c.netlist = "".join(subckts) + f".subckt {name} {' '.join(order)}\n" + "\n".join(lines) \
        + "\n.ends\n"
    return c


def _narrow_stub(c: Cell, R: Rules, net: str, vx: int, vy: int, y_top: int) -> tuple:
    """A met2 stub of the narrowest width from the via landing at (vx, vy) up to y_top."""
    L = land(R)
    w = R.met2_width
    sx = vx + snap_up((L - w) // 2, c.grid())
    c.rect("met2", sx, vy, sx + w, y_top)
    return (net, sx, sx + w, y_top)


def gate_pin_vias(kit: Kit, gc: Cell) -> dict[str, tuple[int, int]]:
    """Where each input and output of a gate takes its via1 (lower-left of the landing).

    An input's via sits at its pad's centre. The output's sits on the output's own met1,
    above every input landing by a met2 space, at the first place on the grid where its
    met1 landing overlaps the output's metal by a metal width, keeps met1_space from the
    gate's other met1, and its met2 landing keeps met2_space from the inputs' stubs; a gate
    with no such place is an error.
    """
    R = Rules(kit)
    g = gc.grid()
    L = land(R)
    w = R.met2_width
    m1 = db.Region(gc.cell.begin_shapes_rec(gc.layout.layer(*kit.layer("met1")))).merged()
    out = {}
    inputs = [p for p in gc.port_order if p not in ("Y", "VDD", "VSS")]
    stubs = db.Region()
    for p in inputs:
        b = gc.ports[p].box
        vx = snap_up((b[0] + b[2] - L) // 2, g)
        vy = snap_up((b[1] + b[3] - L) // 2, g)
        out[p] = (vx, vy)
        sx = vx + snap_up((L - w) // 2, g)
        stubs.insert(db.Box(vx, vy, vx + L, vy + L))
        stubs.insert(db.Box(sx, vy, sx + w, gc.bbox()[3]))
    y_min = max((v[1] + L for v in out.values()), default=0) + R.met2_space
    y_min = snap_up(y_min, g)
    e = max(R.met1_via1_enclosure_end, R.met2_via1_enclosure_end)
    yb = gc.ports["Y"].box
    own = [poly for poly in m1.each() if poly.bbox().overlaps(db.Box(*yb))]
    if not own:
        raise ParamError(f"{gc.name}: no met1 under the output Y")
    own_r = db.Region(own)
    others = m1 - own_r
    ob = own_r.bbox()
    for vy in range(y_min, ob.top - L + 1, g):
        for vx in range(snap_up(ob.left - e, g), ob.right - L + e + 1, g):
            landing = db.Box(vx, vy, vx + L, vy + L)
            # the landing joins the output's metal over a full metal width
            touch = (db.Region(landing) & own_r).bbox()
            if touch.empty() or min(touch.width(), touch.height()) < R.met1_width:
                continue
            if not (db.Region(landing.enlarged(R.met1_space - 1, R.met1_space - 1)) & others).is_empty():
                continue
            if not (db.Region(landing.enlarged(R.met2_space - 1, R.met2_space - 1)) & stubs).is_empty():
                continue
            out["Y"] = (vx, vy)
            return out
    raise ParamError(f"{gc.name}: no place for the output's via above the inputs")
