"""The comparator's input pair: a differential pair as a common-centroid quad (ABBA) with a
dummy finger at each end, on one diffusion, inside a guard ring.

Six fingers of w x l in series along the diffusion (mos.strip), from the bottom:

    region   out   DA    S     DB    S     DA    out
    gate        dum   A     B     B     A     dum

so each side is two fingers in parallel, A's at the second and fifth gate and B's at the
third and fourth: with every gate at one pitch both sides have their centroid at the
middle of the strip. Each S region serves one A and one B finger. The dummies' gates sit
on the ring net, which is also every body. Their outer regions ("out") sit on the ring
net too (dummies = "off", the default), or on DA (dummies = "shorted": a dummy then has
no drain-source voltage and draws no current); dummies = "none" draws the four fingers
alone, DA at both ends.

Dummies off from DA to the ring sit in their off state with the whole of DA's potential
across them; on the extracted trim that made the dac benches' DC sweeps fail Newton and
fall back to gmin stepping at most points. The comparator's input quad takes "shorted"
and its latch quad "none" (shorted dummies' outer regions would load the latch's drains);
the runs are in the sizing tables' [comp] notes.

Wiring (as mos_row, "pins up"): the gates are contacted left of the diffusion and reach
left on met1 to a met2 column of their net (GB outermost, GA next); the regions DA, S and
DB reach right on met1 to a met2 column of their net (S nearest, then DA, then DB). A
column takes one via1 at each of its net's fingers or regions, which joins them (DA to
DA, S to S, gate to gate), and rises to the ring's top edge. Metal1 runs only
horizontally between a contact and its column and met2 only vertically, so wires of two
nets cross only between the two metals. "off": each dummy's gate contact and its outer
region are one met1 block that runs on to the guard ring's side. "shorted": each dummy's
gate contact reaches left on met1, as a real gate does to its column, on past every
column to the guard ring's left side, and its outer region runs right to the DA column
like the other DA regions. The ring rises through a via on its top side, left of every
column. One pin up per net: c.info["pins"].
"""
from __future__ import annotations

from ..geom import Cell, ParamError, new_cell, snap_up
from ..kit import Kit
from .assemble import _guard_ring, column_pitch, land, stub_via
from .base import Rules, check_params, device_layers, poly_contact, um
from .mos import check_size, device_line, strip

PAIR_PARAMS = {"device", "w", "l", "nets", "ring", "name", "dummies"}
DUMMIES = ("off", "shorted", "none")
NET_KEYS = ("ga", "gb", "da", "db", "s")
DEFAULT_NETS = {"ga": "GA", "gb": "GB", "da": "DA", "db": "DB", "s": "S"}

# the strip from the bottom: the net key of each source/drain region and of each gate
# ("ring": the ring net; "out": the dummies' outer regions), and the device that each
# gate is
REGIONS = ["out", "da", "s", "db", "s", "da", "out"]
GATES = ["ring", "ga", "gb", "gb", "ga", "ring"]
FINGERS = ["MDUM1", "MA1", "MB1", "MB2", "MA2", "MDUM2"]
GATE_COLUMNS = ["gb", "ga"]         # left of the diffusion, outermost first
REGION_COLUMNS = ["s", "da", "db"]  # right of the diffusion, nearest first


def _net_name(value, what: str) -> str:
    if not isinstance(value, str) or not value or any(ch.isspace() for ch in value):
        raise ParamError(f"parameter {what} = {value!r} must name a net (a word without spaces)")
    return value


def _device(kit: Kit, name):
    if not isinstance(name, str) or name not in kit.devices:
        raise ParamError(f"parameter device = {name!r} is no device of {kit.name} "
                         f"(known: {', '.join(sorted(kit.devices))})")
    return kit.device(name)


def _nets(params: dict) -> tuple[dict[str, str], str]:
    """The five terminals' nets and the ring net; a missing, partial or clashing set is an
    error naming the parameter."""
    ring = params.get("ring")
    if ring is None:
        raise ParamError("pair: parameter ring must name the guard ring's net (the bodies and "
                         "the dummies' gates and outer regions)")
    ring = _net_name(ring, "ring")
    nets = params.get("nets", DEFAULT_NETS)
    if not isinstance(nets, dict) or set(nets) != set(NET_KEYS):
        keys = sorted(nets) if isinstance(nets, dict) else type(nets).__name__
        raise ParamError(f"parameter nets must be a table of exactly the keys "
                         f"{', '.join(NET_KEYS)}, got {keys}")
    out = {k: _net_name(nets[k], f"nets.{k}") for k in NET_KEYS}
    seen: dict[str, str] = {}
    for k, n in list(out.items()) + [("ring", ring)]:
        if n in seen:
            raise ParamError(f"parameter nets: {seen[n]} and {k} are both on net {n}; "
                             f"each terminal of the pair and the ring need a net of their own")
        seen[n] = k
    return out, ring


def pair(kit: Kit, params: dict) -> Cell:
    """The pair. params: device (nmos or pmos), w and l of one finger (um), nets {ga, gb,
    da, db, s} (default GA GB DA DB S), ring (the guard ring's net), name, dummies ("off",
    the default: the dummies' outer regions on the ring net; "shorted": on DA; "none": no
    dummies).
    Ports: the five nets in that order, then the ring net; every one a pin up."""
    check_params(params, PAIR_PARAMS, "pair")
    dev = _device(kit, params.get("device", "nmos"))
    w = um(kit, params.get("w"), "w")
    l = um(kit, params.get("l"), "l")
    check_size(kit, dev, w, l)
    R = Rules(kit)
    # every source/drain region holds a line of contacts across the finger
    w_contact = R.cut_width + 2 * max(R.diff_cut_enclosure, R.land_cut_enclosure_end)
    if w < w_contact:
        raise ParamError(f"parameter w = {w * kit.dbu_um:g} um is too narrow for the source/drain "
                         f"contacts: at least {w_contact * kit.dbu_um:g} um on {kit.name}")
    nets, ring = _nets(params)
    dummies = params.get("dummies", "off")
    if dummies not in DUMMIES:
        raise ParamError(f"parameter dummies = {dummies!r} must be one of {', '.join(DUMMIES)}")
    out_key = "ring" if dummies == "off" else "da"
    if dummies == "none":
        gates, fingers, regions = GATES[1:-1], FINGERS[1:-1], REGIONS[1:-1]
    else:
        gates, fingers = GATES, FINGERS
        regions = [out_key if k == "out" else k for k in REGIONS]
    name = params.get("name", "pair")
    if not isinstance(name, str) or not name or any(ch.isspace() for ch in name):
        raise ParamError(f"parameter name = {name!r} must be a cell name (a word without spaces)")
    net = dict(nets, ring=ring)

    c = new_cell(kit, name)
    g = c.grid()
    L = land(R)
    cp = column_pitch(c, R)
    # the poly contacts' right edge, left of the diffusion (a p+ one keeps its implant
    # off the contact); their met1 column is at most contact_w wide
    contact_x = R.poly_cut_pdiff_space if dev.well else R.poly_cut_diff_space
    contact_w = R.cut_width + 2 * R.met1_m1cut_enclosure
    gate_col = {k: i * cp for i, k in enumerate(GATE_COLUMNS)}
    x_contact_left = len(GATE_COLUMNS) * cp + R.met1_space
    x0 = snap_up(x_contact_left + contact_w + contact_x, g)
    s = strip(c, R, x0, 0, w, [l] * len(gates), [True] * len(regions), contact_x,
              R.poly_past_diff)
    vias: dict[str, list[tuple[int, int]]] = {}    # net key -> via landings (x1, y1)

    # gates: each contacted left of the diffusion; the real ones reach left to their column
    dummy_pads = {}
    for i, (ya, yb) in enumerate(s["gates"]):
        m1, _, _ = poly_contact(c, R, x0 - contact_x, ya, yb, max_span=4 * R.cut_width)
        key = gates[i]
        if key == "ring":
            dummy_pads[i] = m1
            continue
        col = gate_col[key]
        yc = snap_up((ya + yb - L) // 2, g)
        c.rect("met1", col, yc, m1[2], yc + L)
        stub_via(c, R, col, yc)
        vias.setdefault(key, []).append((col, yc))

    # regions DA, S, DB: each pad runs right on met1 to its net's column; the landing's
    # full height only right of the pad, clear of the gate contacts on the left
    pads = s["pads"]
    xr = snap_up(x0 + w + R.met1_space, g)
    region_col = {k: xr + j * cp for j, k in enumerate(REGION_COLUMNS)}
    for i, key in enumerate(regions):
        if key == "ring":
            continue
        pad = pads[i]
        col = region_col[key]
        yr = snap_up((pad[1] + pad[3] - L) // 2, g)
        c.rect("met1", pad[0], pad[1], col + L, pad[3])
        c.rect("met1", pad[2], yr, col + L, yr + L)
        stub_via(c, R, col, yr)
        vias.setdefault(key, []).append((col, yr))

    device_layers(c, R, dev, s["diff"])
    rg = _guard_ring(c, R, dev)
    _latchup(kit, R, s["diff"], rg["inner"])

    inner, t = rg["inner"], rg["width"]
    if dummies == "off":
        # each dummy: its gate contact and its outer region, one met1 block on to the
        # ring's side (the gate contact's column past the region pad, the pad's width up
        # to it)
        for gi, ri, side_y in ((0, 0, inner[1] - t),
                               (len(gates) - 1, len(regions) - 1, inner[3] + t)):
            m1, pad = dummy_pads[gi], pads[ri]
            if ri == 0:
                c.rect("met1", m1[0], side_y, m1[2], m1[3])
                c.rect("met1", m1[0], side_y, pad[2], pad[3])
            else:
                c.rect("met1", m1[0], m1[1], m1[2], side_y)
                c.rect("met1", m1[0], pad[1], pad[2], side_y)
    elif dummies == "shorted":
        # each dummy's gate: from its contact left on met1 at the gate's middle, past
        # every column, into the guard ring's left side
        for gi in (0, len(gates) - 1):
            m1 = dummy_pads[gi]
            ya, yb = s["gates"][gi]
            yc = snap_up((ya + yb - L) // 2, g)
            c.rect("met1", inner[0] - t, yc, m1[2], yc + L)

    # the ring's pin: a via on its top side, left of every column
    y_top = rg["outer"][3]
    side = rg["sides"]["top"]
    rx = inner[0]
    ry = snap_up((side[1] + side[3] - L) // 2, g)
    stub_via(c, R, rx, ry)
    vias["ring"] = [(rx, ry)]

    # every net's column up to the top edge, long enough for met2's area
    need = snap_up(-(-int(kit.rule("met2_area") / kit.dbu_um ** 2) // L), g)
    order = list(NET_KEYS) + ["ring"]
    pins = []
    for key in order:
        col = vias[key][0][0]           # a net's vias share its column
        y1 = min(y for _, y in vias[key])
        c.rect("met2", col, min(y1, y_top - need), col + L, y_top)
        pins.append((net[key], col, col + L, y_top))
        c.add_port(net[key], "met2", (col, y_top - L, col + L, y_top))
    c.port_order = [net[k] for k in order]
    c.info["pins"] = pins

    # the device lines: finger i between regions i (source side) and i + 1, body on the ring
    lines = []
    for i, fname in enumerate(fingers):
        ends = {regions[i], regions[i + 1]}
        # a dummy's drain the DA region it shares, its source its outer region (the ring
        # net, or DA when shorted); a real finger's source on S, its drain the other region
        if gates[i] == "ring":
            dk, sk = "da", out_key
        else:
            sk = "s"
            (dk,) = ends - {sk}
        d, gn, sn = net[dk], net[gates[i]], net[sk]
        lines.append((fname, device_line(kit, fname, d, gn, sn, ring, dev, w, l)))
    lines.sort(key=lambda x: (x[0].startswith("MDUM"), x[0]))
    c.netlist = (f".subckt {c.name} {' '.join(c.port_order)}\n"
                 + "\n".join(ln for _, ln in lines) + "\n.ends\n")
    c.info.update(w=w, l=l, device=dev.name, nets=dict(net), gates=s["gates"], dummies=dummies,
                  fingers=list(fingers), ring=rg, diff=s["diff"])
    return c


def _latchup(kit: Kit, R: Rules, diff: tuple, inner: tuple) -> None:
    """No point of the diffusion farther from the guard ring than the kit's latch-up
    distance: the farthest lies as far as it can from both pairs of sides."""
    def reach(a1, a2, lo, hi):      # the farthest of a1..a2 from the nearer of lo, hi
        mid = min(max((lo + hi) // 2, a1), a2)
        return min(mid - lo, hi - mid)
    far = min(reach(diff[0], diff[2], inner[0], inner[2]), reach(diff[1], diff[3], inner[1], inner[3]))
    if far > R.latchup_tap_distance:
        raise ParamError(f"pair: parameters w and l draw a diffusion whose middle lies "
                         f"{far * kit.dbu_um:g} um from the guard ring, past the kit's latch-up "
                         f"distance of {R.latchup_tap_distance * kit.dbu_um:g} um")
