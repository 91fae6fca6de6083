"""3.3 V CMOS logic gates drawn as standard-cell-like rows: inv, nand2, nor2.

Bottom to top: the VSS rail over its own p+ tap, the NMOS diffusion, the gate contacts,
the PMOS diffusion in an nwell, the VDD rail over its own n+ tap in that nwell. Each cell
taps its own body, so it passes the latch-up rules alone. Poly gates run vertically across
both diffusions. The vertical profile depends only on the kit and on wn, wp, so cells of
one size share their height, rails, wells and implants; those are bands across the full
width, and everything else keeps half its spacing from the sides, so cells abut at a pitch
of their width (info["width"]). No met2 is drawn; A, B and Y are met1 pads that hold a
via1 with its met1 enclosure, for a router coming down from met2.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Cell, ParamError, cut_row, new_cell, snap_down, snap_up
from ..kit import Kit
from .base import Rules, check_params, diff_contact, li_mcon_met1, um
from .mos import check_size, device_line, sd_length
from .ring import tap_width

LOGIC_PARAMS = {"wn", "wp", "l", "name"}


def _half(v: int, g: int) -> int:
    return snap_up(-(-v // 2), g)


def _implant_gap(R: Rules, lower: tuple[str, int], upper: tuple[str, int]) -> int:
    """Room between two rows for their implants: (layer, enclosure) each, layer '' for none."""
    (la, ea), (lb, eb) = lower, upper
    opp = R.implant_opposite_space
    if la and lb:
        return max(ea, opp) + max(eb, opp)
    if la:
        return ea + opp
    if lb:
        return opp + eb
    return 0


@dataclass
class Profile:
    """The rows' y positions (dbu), shared by every gate of one kit and size."""
    height: int
    ptap: tuple[int, int]
    ndiff: tuple[int, int]
    pdiff: tuple[int, int]
    ntap: tuple[int, int]
    contact_y: int           # bottom of the gate contacts' cuts
    bands: list              # (layer, y1, y2): implants, wells, oxide, tip; full width
    diff_inset: int          # diffusion ends from the cell's sides
    ptap_inset: int
    ntap_inset: int


def profile(kit: Kit, wn: int, wp: int) -> Profile:
    R = Rules(kit)
    g = int(round(kit.grid_um / kit.dbu_um))
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    t = tap_width(R)
    ox = R.thick_oxide_enclosure if (nmos.oxide or pmos.oxide) else 0
    rows = [(nmos.tap_implant, R.tap_implant_enclosure), (nmos.implant, R.implant_enclosure),
            (pmos.implant, R.implant_enclosure), (pmos.tap_implant, R.tap_implant_enclosure)]
    m_bottom = max(ox, R.tap_implant_enclosure if nmos.tap_implant else 0)
    m_top = max(ox, R.well_tap_enclosure, R.tap_implant_enclosure if pmos.tap_implant else 0)

    # p+ tap to NMOS: tap to n+ diffusion, the NMOS tip implant, implants, poly end cap
    gap_tn = max(R.ndiff_ptap_space, _implant_gap(R, rows[0], rows[1]), R.met1_space,
                 R.poly_past_diff + R.poly_diff_space, R.li_space if R.local else 0)
    if nmos.tip:
        gap_tn = max(gap_tn, R.n_tip_enclosure + R.n_tip_ptap_space)
    # NMOS to PMOS: the nwell's edge between them, and the gate contacts with their input
    # pads. Distances from each diffusion's edge to the contacts' centre line:
    half_cut = _half(R.cut_width, g)
    half_pad = _half(max(R.via1_width + 2 * R.met1_via1_enclosure_end,
                         R.m1cut_width + 2 * R.met1_m1cut_enclosure_end), g)
    below = max(R.poly_cut_diff_space + half_cut, R.met1_space + half_pad)
    if R.local:
        below = max(below, R.li_space + R.land_cut_enclosure_end + half_cut)
    if "npc" in kit.layers:
        below = max(below, R.npc_gate_space + R.npc_cut_enclosure + half_cut)
    above = below
    if "poly_cut_implant_space" in kit.rules and pmos.implant:
        # the PMOS implant's edge, max(enclosure, opposite space) below its diffusion,
        # keeps its space from the poly contacts
        above = max(above, max(R.implant_enclosure, R.implant_opposite_space)
                    + R.poly_cut_implant_space + half_cut)
    gap_np = snap_up(max(R.well_ndiff_space + R.well_diff_enclosure,
                         _implant_gap(R, rows[1], rows[2]), below + above), g)
    # PMOS to n+ tap
    gap_pt = max(R.diff_space, _implant_gap(R, rows[2], rows[3]), R.met1_space,
                 R.poly_past_diff + R.poly_diff_space)
    if R.local:
        gap_pt = max(gap_pt, R.li_space)

    y = m_bottom
    ptap = (y, y + t)
    y += t + gap_tn
    ndiff = (y, y + wn)
    y += wn + gap_np
    pdiff = (y, y + wp)
    y += wp + gap_pt
    ntap = (y, y + t)
    height = y + t + m_top

    # the gate contacts' cuts: centred between the lower and upper limits
    lo = ndiff[1] + below - half_cut
    hi = pdiff[0] - above - half_cut
    if hi < lo:
        raise ParamError("logic: no room for the gate contacts between the diffusions")
    contact_y = snap_down((lo + hi) // 2, g)

    # implant bands: each row's implant, split inside each gap
    spans = [ptap, ndiff, pdiff, ntap]
    edges = [0]
    for i in range(3):
        (la, ea), (lb, eb) = rows[i], rows[i + 1]
        a, b = spans[i][1], spans[i + 1][0]
        opp = R.implant_opposite_space
        if la and lb:
            lo_b, hi_b = a + max(ea, opp), b - max(eb, opp)
            # under the PMOS: its implant as small as it may be, clear of the gate contacts
            edges.append(hi_b if i == 1 else snap_down((lo_b + hi_b) // 2, g))
        else:
            edges.append(None)
    edges.append(height)
    bands = []
    for i, (layer, enc) in enumerate(rows):
        if not layer:
            continue
        y1 = edges[i] if edges[i] is not None else spans[i][0] - enc
        y2 = edges[i + 1] if edges[i + 1] is not None else spans[i][1] + enc
        bands.append((layer, y1, y2))
    if pmos.well:
        bands.append((pmos.well, pdiff[0] - R.well_diff_enclosure, height))
    if nmos.tip:
        bands.append((nmos.tip, ndiff[0] - R.n_tip_enclosure, ndiff[1] + R.n_tip_enclosure))
    for oxide in sorted({d.oxide for d in (nmos, pmos) if d.oxide}):
        bands.append((oxide, 0, height))

    diff_inset = max(ox, R.well_diff_enclosure if pmos.well else 0, R.implant_enclosure,
                     R.n_tip_enclosure if nmos.tip else 0, _half(R.diff_space, g))
    ptap_inset = max(ox, R.tap_implant_enclosure, _half(R.diff_space, g))
    ntap_inset = max(ox, R.well_tap_enclosure, R.tap_implant_enclosure, _half(R.diff_space, g))
    return Profile(height=height, ptap=ptap, ndiff=ndiff, pdiff=pdiff, ntap=ntap,
                   contact_y=contact_y, bands=bands, diff_inset=diff_inset,
                   ptap_inset=ptap_inset, ntap_inset=ntap_inset)


def gate_contact(c: Cell, R: Rules, gx1: int, gx2: int, cy: int):
    """One poly cut on a vertical gate gx1..gx2 with its bottom at cy, landed to met1.

    Returns (met1 box, cut box)."""
    g = c.grid()
    if gx2 - gx1 < R.cut_width + 2 * R.poly_cut_enclosure:
        raise ParamError(f"{c.name}: parameter l = {(gx2 - gx1) * c.kit.dbu_um:g} um is too "
                         f"short for a poly contact on the gate")
    cx = snap_down((gx1 + gx2 - R.cut_width) // 2, g)
    c.rect("licon", cx, cy, cx + R.cut_width, cy + R.cut_width)
    e = R.land_cut_enclosure_end
    m1 = li_mcon_met1(c, R, cx, cy - e, cx + R.cut_width, cy + R.cut_width + e, "y")
    return m1, (cx, cy, cx + R.cut_width, cy + R.cut_width)


def input_pad(c: Cell, R: Rules, m1, cy_mid: int, side: str):
    """A met1 pad over a gate contact's met1 m1 that holds a via1 landing and meets the
    met1 area; it reaches out on `side` (left or right), away from the output."""
    g = c.grid()
    land = R.via1_width + 2 * R.met1_via1_enclosure_end
    h = max(land, m1[3] - m1[1])
    need = c.kit.rule("met1_area") / (c.kit.dbu_um ** 2)
    w = max(land, m1[2] - m1[0], snap_up(int(need / h) + 1, g))
    y1 = snap_down(cy_mid - h // 2, g)
    y1 = min(y1, m1[1])
    y2 = max(y1 + h, m1[3])
    if side == "left":
        return c.rect("met1", m1[2] - w, y1, m1[2], y2)
    return c.rect("met1", m1[0], y1, m1[0] + w, y2)


def _rail(c: Cell, R: Rules, x1: int, x2: int, ty: int, t: int, rail: tuple[int, int]):
    """A tap x1..x2 at ty (height t) with a row of cuts, landed on a full-width met1 rail."""
    g = c.grid()
    c.rect("tap", x1, ty, x2, ty + t)
    cy = snap_down(ty + (t - R.cut_width) // 2, g)
    for x in cut_row(x1 + R.tap_cut_enclosure_end, x2 - R.tap_cut_enclosure_end,
                     R.cut_width, R.cut_space, g):
        c.rect("licon", x, cy, x + R.cut_width, cy + R.cut_width)
    if R.local:
        c.rect("li", x1, ty, x2, ty + t)
        my = snap_down(ty + (t - R.mcon_width) // 2, g)
        for x in cut_row(x1 + R.met1_mcon_enclosure_end, x2 - R.met1_mcon_enclosure_end,
                         R.mcon_width, R.mcon_space, g):
            c.rect("mcon", x, my, x + R.mcon_width, my + R.mcon_width)
    return c.rect("met1", rail[0], rail[1], rail[2], rail[3])


# Each gate: its inputs (one poly gate each, left to right) and the net of each
# source/drain region of the NMOS and the PMOS, left to right (None: a bare series node).
GATES = {
    "inv": (["A"], ["VSS", "Y"], ["VDD", "Y"]),
    "nand2": (["A", "B"], ["VSS", None, "Y"], ["VDD", "Y", "VDD"]),
    "nor2": (["A", "B"], ["VSS", "Y", "VSS"], ["VDD", None, "Y"]),
}


def _gate(kit: Kit, params: dict, kind: str) -> Cell:
    check_params(params, LOGIC_PARAMS, kind)
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    wn = um(kit, params.get("wn"), "wn")
    wp = um(kit, params.get("wp"), "wp")
    l = um(kit, params.get("l"), "l")
    check_size(kit, nmos, wn, l, wname="wn")
    check_size(kit, pmos, wp, l, wname="wp")
    R = Rules(kit)
    c = new_cell(kit, params.get("name", kind))
    g = c.grid()
    p = profile(kit, wn, wp)
    inputs, nnets, pnets = GATES[kind]

    # regions along x: contacted ends, and a middle region contacted on one side at least
    lengths = []
    for i in range(len(inputs) + 1):
        end = i in (0, len(inputs))
        lengths.append(sd_length(R, True, end))
    x = p.diff_inset
    regions, gates = [], []
    for i, length in enumerate(lengths):
        regions.append((x, x + length))
        x += length
        if i < len(inputs):
            gates.append((x, x + l))
            x += l
    dx1, dx2 = p.diff_inset, x
    c.rect("diff", dx1, p.ndiff[0], dx2, p.ndiff[1])
    c.rect("diff", dx1, p.pdiff[0], dx2, p.pdiff[1])
    for gx1, gx2 in gates:
        c.rect("poly", gx1, p.ndiff[0] - R.poly_past_diff, gx2, p.pdiff[1] + R.poly_past_diff)

    def cut_x(i: int) -> int:  # a region's contact column: against the end, else after its gate
        return regions[i][0] + (R.diff_cut_enclosure_end if i == 0 else R.diff_cut_gate_space)

    ncols = {i: diff_contact(c, R, *p.ndiff, cut_x(i), "y") for i, n in enumerate(nnets) if n}
    pcols = {i: diff_contact(c, R, *p.pdiff, cut_x(i), "y") for i, n in enumerate(pnets) if n}

    # gate contacts between the diffusions, and the input pads
    pads = {}
    contacts = []
    cmid = p.contact_y + R.cut_width // 2
    for k, (name, (gx1, gx2)) in enumerate(zip(inputs, gates)):
        m1, cut = gate_contact(c, R, gx1, gx2, p.contact_y)
        contacts.append(cut)
        side = "right" if k == len(inputs) - 1 and k > 0 else "left"
        pads[name] = input_pad(c, R, m1, cmid, side)
    if "npc" in kit.layers:  # one window over all poly contacts
        e = R.npc_cut_enclosure
        c.rect("npc", contacts[0][0] - e, contacts[0][1] - e, contacts[-1][2] + e, contacts[-1][3] + e)

    # sources to the rails
    top = p.height
    for i, n in enumerate(nnets):
        if n == "VSS":
            m = ncols[i]
            c.rect("met1", m[0], 0, m[2], m[3])
    for i, n in enumerate(pnets):
        if n == "VDD":
            m = pcols[i]
            c.rect("met1", m[0], m[1], m[2], top)

    # the output
    land = R.via1_width + 2 * R.met1_via1_enclosure_end
    yn = [i for i, n in enumerate(nnets) if n == "Y"]
    yp = [i for i, n in enumerate(pnets) if n == "Y"]
    if yn == yp:  # drains one above the other: a straight column, its pad between them
        i = yn[0]
        mn, mp = ncols[i], pcols[i]
        c.rect("met1", mn[0], mn[1], mn[2], mp[3])
        a = pads[inputs[0]]
        w = max(land, a[2] - a[0])
        pads["Y"] = c.rect("met1", mn[0], a[1], mn[0] + w, a[3])
    elif yn[0] < yp[0]:  # NMOS drains in parallel, PMOS in series: a track over the PMOS
        i, j = yn[0], yp[0]
        mi, mj = ncols[i], pcols[j]
        track = c.rect("met1", mi[0], mj[1], mj[2], mj[1] + max(land, R.met1_width))
        c.rect("met1", mi[0], mi[1], mi[2], track[3])
        pads["Y"] = track
    else:  # PMOS drains in parallel, NMOS in series: a track over the NMOS
        i, j = yp[0], yn[0]
        mi, mj = pcols[i], ncols[j]
        track = c.rect("met1", mi[0], mj[3] - max(land, R.met1_width), mj[2], mj[3])
        c.rect("met1", mi[0], track[1], mi[2], mi[3])
        pads["Y"] = track

    # the width: diffusion insets, and half a met1 space beyond any met1 that reaches out
    m1 = c.bbox(["met1"])
    half_m1 = _half(R.met1_space, g)
    if m1[0] < half_m1:
        raise ParamError(f"{c.name}: met1 reaches {m1[0]} dbu from the cell's left side")
    width = snap_up(max(dx2 + p.diff_inset, m1[2] + half_m1), g)

    # rails over their own taps, and the full-width bands
    vss = _rail(c, R, p.ptap_inset, width - p.ptap_inset, p.ptap[0], p.ptap[1] - p.ptap[0],
                (0, 0, width, p.ptap[1]))
    vdd = _rail(c, R, p.ntap_inset, width - p.ntap_inset, p.ntap[0], p.ntap[1] - p.ntap[0],
                (0, p.ntap[0], width, top))
    for layer, y1, y2 in p.bands:
        c.rect(layer, 0, y1, width, y2)

    for name in inputs:
        c.add_port(name, "met1", pads[name])
    c.add_port("Y", "met1", pads["Y"])
    c.add_port("VDD", "met1", vdd)
    c.add_port("VSS", "met1", vss)
    c.port_order = inputs + ["Y", "VDD", "VSS"]

    # netlist: one device per gate and diffusion, left to right
    lines = [f".subckt {c.name} {' '.join(c.port_order)}"]
    for side, dev, nets, w, body in (("N", nmos, nnets, wn, "VSS"), ("P", pmos, pnets, wp, "VDD")):
        for k, name in enumerate(inputs):
            left, right = nets[k] or "x", nets[k + 1] or "x"
            # source on the rail side, drain toward the output
            s, d = (left, right) if left == body or right == "Y" else (right, left)
            lines.append(device_line(kit, f"M{side}{k + 1}", d, name, s, body, dev, w, l))
    lines.append(".ends")
    c.netlist = "\n".join(lines) + "\n"
    c.info.update(width=width, height=top, wn=wn, wp=wp, l=l,
                  vss_rail=(0, p.ptap[1]), vdd_rail=(p.ntap[0], top),
                  nwell=(p.pdiff[0] - R.well_diff_enclosure, top) if pmos.well else None)
    return c


def inv(kit: Kit, params: dict) -> Cell:
    """Inverter. Ports A Y VDD VSS."""
    return _gate(kit, params, "inv")


def nand2(kit: Kit, params: dict) -> Cell:
    """Two-input NAND: series NMOS (A at VSS), parallel PMOS. Ports A B Y VDD VSS."""
    return _gate(kit, params, "nand2")


def nor2(kit: Kit, params: dict) -> Cell:
    """Two-input NOR: parallel NMOS, series PMOS (A at VDD). Ports A B Y VDD VSS."""
    return _gate(kit, params, "nor2")
