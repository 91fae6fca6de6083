"""The unit-cell current-source array: common-centroid placement, a ring of dummy units,
a guard ring, and routing of gates, sources and per-segment drains.

Each unit is a cascoded sink on one diffusion (source at the bottom, current-source gate,
cascode gate, drain at the top). Gates of a row are one poly strip each, contacted at the
row's left end; sources join on a met1 rail per row; each drain rises on met2 to the met1
track of its segment over the row, and tracks join on met2 trunks right of the array.
Dummy units have their drain on the source rail.
"""
from __future__ import annotations

import math

from ..geom import Cell, ParamError, new_cell, snap_down, snap_up
from ..kit import Kit
from .base import (Rules, check_params, device_layers, grow_to_area, poly_contact, thick_oxide,
                   um, via1)
from .mos import check_size, device_line, strip
from .ring import _side, draw_ring, tap_width

SPARE = None  # a site left to a dummy


def common_centroid(rows: int, cols: int, segments: list[tuple[str, int]]) -> list[list[str | None]]:
    """Assign segments to a rows x cols grid so that each has its centroid at the centre.

    Sites are taken in point-symmetric pairs (r, c) <-> (rows-1-r, cols-1-c), so a segment
    made of whole pairs has its centroid exactly at the centre. A segment of odd size puts
    its odd unit on one of the sites nearest the centre, and that site's mirror goes to the
    next odd unit or to a spare (dummy) site. Pairs are dealt from the centre outward, each
    to the segment with the largest share of its pairs still to place, so every segment
    spreads from the middle to the edge.
    """
    if rows < 1 or cols < 1:
        raise ParamError(f"array of {rows} x {cols} sites has no site")
    names = [n for n, _ in segments]
    if len(set(names)) != len(names):
        raise ParamError("segment names must differ")
    for n, k in segments:
        if not isinstance(k, int) or isinstance(k, bool) or k < 1:
            raise ParamError(f"segment {n} must hold a whole number of units >= 1, got {k!r}")
    total = sum(k for _, k in segments)
    sites = rows * cols
    if total > sites:
        raise ParamError(f"{total} units do not fit {rows} x {cols} = {sites} sites")

    cr, cc = (rows - 1) / 2, (cols - 1) / 2

    def key(site):
        r, c = site
        return (round((r - cr) ** 2 + (c - cc) ** 2, 9), round(math.atan2(r - cr, c - cc), 9), r, c)

    pairs, centre = [], None
    for r in range(rows):
        for c in range(cols):
            m = (rows - 1 - r, cols - 1 - c)
            if (r, c) == m:
                centre = (r, c)
            elif (r, c) < m:
                pairs.append(((r, c), m))
    pairs.sort(key=lambda p: key(p[0]))

    grid: list[list[str | None]] = [[SPARE] * cols for _ in range(rows)]
    singles = [n for n, k in segments if k % 2] + [SPARE] * (sites - total)
    # the odd units first, nearest the centre; a lone centre site takes one of them
    if centre is not None and len(singles) % 2 == 1:
        grid[centre[0]][centre[1]] = singles.pop(0)
    elif len(singles) % 2 == 1:
        raise ParamError("the odd units and spare sites cannot be paired on this grid")
    while singles:
        a, b = pairs.pop(0)
        grid[a[0]][a[1]] = singles.pop(0)
        grid[b[0]][b[1]] = singles.pop(0)
    need = {n: k // 2 for n, k in segments}
    left = dict(need)
    order = {n: i for i, n in enumerate(names)}
    for a, b in pairs:
        live = [n for n in names if left[n] > 0]
        if not live:
            break
        pick = max(live, key=lambda n: (left[n] / need[n], -order[n]))
        grid[a[0]][a[1]] = pick
        grid[b[0]][b[1]] = pick
        left[pick] -= 1
    return grid


def centroid(grid, name) -> tuple[float, float]:
    pts = [(r, c) for r, row in enumerate(grid) for c, v in enumerate(row) if v == name]
    if not pts:
        raise ParamError(f"segment {name} has no site")
    return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))


ARRAY_PARAMS = {"rows", "cols", "segments", "w", "l", "l_cascode", "device", "name", "unit_name",
                "guard_ring"}


def cs_array(kit: Kit, params: dict) -> Cell:
    """Cascoded unit current sinks in common centroid, with dummy ring and guard ring.

    params: rows, cols (active sites), segments [[name, units], ...], w, l, l_cascode (um),
    device (default nmos). Ports: one drain per segment (its name), VB, VC, VS, GR.
    """
    check_params(params, ARRAY_PARAMS, "cs_array")
    dev = kit.device(params.get("device", "nmos"))
    rows, cols = params.get("rows"), params.get("cols")
    for pname, v in (("rows", rows), ("cols", cols)):
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise ParamError(f"parameter {pname} = {v!r} must be a whole number >= 1")
    segs = params.get("segments")
    if not isinstance(segs, list) or not segs:
        raise ParamError("parameter segments must be a list of [name, units]")
    try:
        segments = [(str(n), k) for n, k in segs]
    except (TypeError, ValueError):
        raise ParamError("parameter segments must be a list of [name, units]") from None
    w, l1, l2 = unit_sizes(kit, dev, params)
    R = Rules(kit)
    c = new_cell(kit, params.get("name", "cs_array"))
    g = c.grid()
    unit = params.get("unit_name", "cs_unit")

    grid = common_centroid(rows, cols, segments)
    nr, nc = rows + 2, cols + 2  # with the ring of dummies
    full = [[None] * nc for _ in range(nr)]
    for r in range(rows):
        for col in range(cols):
            full[r + 1][col + 1] = grid[r][col]
    seg_names = [n for n, _ in segments]
    clash = sorted(set(seg_names) & {"VB", "VC", "VS", "GR"})
    if clash:
        raise ParamError(f"parameter segments: name {', '.join(clash)} is taken by a port of the array")

    # --- pitches ----------------------------------------------------------------------
    e1 = R.met1_via1_enclosure_end
    land = R.via1_width + 2 * e1                      # via landing, met1 and met2
    stub_dx = R.met1_space                            # via1 column right of the diffusion
    pitch_x = w + stub_dx + land + 2 * R.met1_space
    pitch_x = -(-pitch_x // (10 * g)) * (10 * g)
    sd_c = max(R.diff_cut_enclosure_end + R.cut_width + R.diff_cut_gate_space, R.diff_past_gate)
    gap = max(R.diff_past_gate, R.poly_space)
    height = 2 * sd_c + l1 + gap + l2
    row_gap = max(R.diff_space, 2 * R.met1_space + 2 * land - 2 * R.cut_width)
    pitch_y = -(-(height + row_gap) // (10 * g)) * (10 * g)

    gate_cx = R.poly_cut_diff_space                    # poly contact right edge left of diff
    x_first = 0
    x_last = x_first + (nc - 1) * pitch_x
    poly_right = R.poly_past_diff
    poly_left = gate_cx + R.cut_width + R.poly_cut_enclosure_end

    track_y0 = sd_c + 4 * land                         # first track above the source rail
    track_pitch = land + 2 * R.met1_space
    if track_y0 + len(seg_names) * track_pitch > sd_c + l1:
        raise ParamError(f"cs_array: {len(seg_names)} drain tracks do not fit over a gate of "
                         f"l = {l1 * kit.dbu_um:g} um")

    # trunks right of the array: one met2 per segment
    x_trunk0 = x_last + w + land + 4 * R.met2_space
    trunk_pitch = land + 2 * R.met2_space
    trunk_x = {n: x_trunk0 + i * trunk_pitch for i, n in enumerate(seg_names)}
    # trunks left of the array: VS, VB, VC
    x_left_pad = x_first - gate_cx - R.cut_width - R.met1_m1cut_enclosure
    lt = {n: x_left_pad - 4 * R.met2_space - land - i * trunk_pitch for i, n in enumerate(["VS", "VB", "VC"])}

    # Body-tap strips between the rows (as the ladder's) where the ring alone would leave
    # the middle of a row farther from a tap than the kit's latch-up distance (LU.2, LU.b):
    # the ring lies outside the trunks on both sides and the guard ring's margin.
    tw = tap_width(R)
    space = R.ndiff_ptap_space
    if dev.tip:
        space = max(space, R.n_tip_enclosure + R.n_tip_ptap_space)
    margin = space + 4 * R.met1_space                  # as guard_ring() keeps it
    ring_x1 = lt["VC"] - e1 - margin
    ring_x2 = trunk_x[seg_names[-1]] + R.via1_width + e1 + margin
    mid = [max(0, min(x_first + col * pitch_x - ring_x1, ring_x2 - x_first - col * pitch_x - w))
           for col in range(nc)]
    strips = nr > 1 and max(mid) > R.latchup_tap_distance
    if strips:
        # a strip spaced from the n+ diffusion, its implants and the via landings (which
        # stand land - cut_width past the diffusion's ends) on both sides
        sp = max(space, R.implant_enclosure + R.implant_opposite_space,
                 land - R.cut_width + R.met1_space)
        pitch_y = snap_up(height + 2 * sp + tw, 10 * g)
        if height // 2 + sp > R.latchup_tap_distance:
            raise ParamError(f"cs_array: a unit of l = {l1 * kit.dbu_um:g} um is too long for "
                             f"the tap strips between its rows")

    vx = lambda col: x_first + col * pitch_x + w + stub_dx  # via1 column of a site
    lines = []
    rails, vb_pads, vc_pads = [], [], []
    track_spans: dict[str, list[tuple[int, int]]] = {n: [] for n in seg_names}
    diff_boxes = []
    for r in range(nr):
        y0 = r * pitch_y
        row_units = full[r]
        for col in range(nc):
            x0 = x_first + col * pitch_x
            s = strip(c, R, x0, y0, w, [l1, l2], [True, False, True], poly_left if col == 0 else 0,
                      poly_right if col == nc - 1 else 0)
            diff_boxes.append(s["diff"])
            if col < nc - 1:  # poly continues to the next site
                for (ga, gb) in s["gates"]:
                    c.rect("poly", x0 + w, ga, x0 + pitch_x, gb)
            dpad = s["pads"][2]
            seg = row_units[col]
            xv = vx(col)
            yd = dpad[1] + R.met1_m1cut_enclosure  # via1 level with the drain pad
            c.rect("met1", dpad[0], dpad[1], xv + R.via1_width + e1, dpad[3])
            via1(c, R, xv, yd)
            if seg is None:
                ys = y0 + R.diff_cut_enclosure_end
                via1(c, R, xv, ys)
                c.rect("met2", xv - e1, ys - e1, xv + R.via1_width + e1, yd + R.via1_width + e1)
                lines.append((f"u{r}_{col}", "VS"))
            else:
                k = seg_names.index(seg)
                yt = y0 + track_y0 + k * track_pitch
                via1(c, R, xv, yt)
                c.rect("met2", xv - e1, yt - e1, xv + R.via1_width + e1, yd + R.via1_width + e1)
                track_spans[seg].append((r, xv))
                lines.append((f"u{r}_{col}", seg))
        # source rail of the row, gate contacts at its left end
        spad = (x_first, y0 + R.diff_cut_enclosure_end - R.met1_m1cut_enclosure,
                vx(nc - 1) + R.via1_width + e1, y0 + R.diff_cut_enclosure_end + R.cut_width + R.met1_m1cut_enclosure)
        rails.append(c.rect("met1", lt["VS"] - e1, spad[1], spad[2], spad[3]))
        g1 = (y0 + sd_c, y0 + sd_c + l1)
        g2 = (y0 + sd_c + l1 + gap, y0 + sd_c + l1 + gap + l2)
        m1, _, _ = poly_contact(c, R, x_first - gate_cx, g1[0], g1[1], max_span=4 * R.cut_width)
        vb_pads.append(c.rect("met1", lt["VB"] - e1, m1[1], m1[2], m1[3]))
        m2, _, _ = poly_contact(c, R, x_first - gate_cx, g2[0], g2[1], max_span=4 * R.cut_width)
        vc_pads.append(c.rect("met1", lt["VC"] - e1, m2[1], m2[2], m2[3]))
        for n, y in (("VS", rails[-1]), ("VB", vb_pads[-1]), ("VC", vc_pads[-1])):
            vy = (y[1] + y[3] - R.via1_width) // 2 // g * g
            via1(c, R, lt[n], vy)
        # tracks of the segments present in this row
        for k, n in enumerate(seg_names):
            xs = [xv for (rr, xv) in track_spans[n] if rr == r]
            if not xs:
                continue
            yt = y0 + track_y0 + k * track_pitch
            c.rect("met1", min(xs) - e1, yt - e1, trunk_x[n] + R.via1_width + e1, yt + R.via1_width + e1)
            via1(c, R, trunk_x[n], yt)
    # trunks
    ports = {}
    for n in seg_names:
        ys = [r * pitch_y + track_y0 + seg_names.index(n) * track_pitch for r in range(nr)
              if any(rr == r for rr, _ in track_spans[n])]
        box = c.rect("met2", trunk_x[n] - e1, min(ys) - e1, trunk_x[n] + R.via1_width + e1,
                     max(ys) + R.via1_width + e1)
        ports[n] = grow_to_area(c, "met2", box)  # a one-row segment's trunk is one landing
    for n, pads in (("VS", rails), ("VB", vb_pads), ("VC", vc_pads)):
        box = c.rect("met2", lt[n] - e1, pads[0][1] - e1, lt[n] + R.via1_width + e1, pads[-1][3] + e1)
        ports[n] = box

    dx1 = min(b[0] for b in diff_boxes)
    dy1 = min(b[1] for b in diff_boxes)
    dx2 = max(b[2] for b in diff_boxes)
    dy2 = max(b[3] for b in diff_boxes)
    rows_drawn = [diff_boxes[r * nc:(r + 1) * nc] for r in range(nr)]
    row_boxes = [(dx1, min(b[1] for b in bs), dx2, max(b[3] for b in bs)) for bs in rows_drawn]
    for box in (row_boxes if strips else [(dx1, dy1, dx2, dy2)]):  # implants clear of the strips
        device_layers(c, R, dev, box)
    if "array_marker" in kit.layers:  # names the array for the array check
        c.rect("array_marker", dx1, dy1, dx2, dy2)
    guard = params.get("guard_ring", True)
    rg = guard_ring(c, R, dev, draw=guard)
    if guard:
        ports["GR"] = rg["sides"]["bottom"]
    if strips:  # from the ring's left side to its right (they join it)
        xi1, _, xi2, _ = rg.get("inner", rg["outer"])
        for r in range(nr - 1):
            ys = row_boxes[r][3] + sp
            # cuts kept a cut space clear of the ring sides' own cut columns
            _side(c, R, xi1, ys, xi2, ys + tw, True, dev.tap_implant, R.cut_space)

    order = seg_names + ["VB", "VC", "VS", "GR"]
    for n in order:
        if n in ports:
            c.add_port(n, "met2" if n != "GR" else "met1", ports[n])
    c.port_order = order
    body = "\n".join(f"X{name} {d} VB VC VS GR {unit}" for name, d in lines)
    c.netlist = (cs_unit_netlist(kit, dev, unit, w, l1, l2)
                 + f".subckt {c.name} {' '.join(order)}\n{body}\n.ends\n")
    c.info.update(grid=grid, full=full, pitch_x=pitch_x, pitch_y=pitch_y, segments=segments,
                  units=len(lines), guard_ring=guard, ring=rg, tap_strips=strips)
    return c


def guard_ring(c: Cell, R: Rules, dev, draw: bool = True) -> dict:
    """The body-tap guard ring around all that the cell holds so far, and the oxide over all.

    The ring keeps n+ diffusion (ndiff_ptap_space) and, where the device has one, its tip
    implant (n_tip_ptap_space) at their spacing, plus room for a metal track.
    draw=False leaves the ring out (oxide only).
    """
    g = c.grid()
    space = R.ndiff_ptap_space
    if dev.tip:
        space = max(space, R.n_tip_enclosure + R.n_tip_ptap_space)
    margin = space + 4 * R.met1_space
    b = c.bbox()
    inner = (snap_down(b[0] - margin, g), snap_down(b[1] - margin, g),
             snap_up(b[2] + margin, g), snap_up(b[3] + margin, g))
    rg = draw_ring(c, R, inner, dev.tap_implant) if draw else {"outer": inner}
    thick_oxide(c, R, dev, rg["outer"])
    return rg


def unit_sizes(kit: Kit, dev, params: dict) -> tuple[int, int, int]:
    """w, l and l_cascode of a unit in dbu, each checked against the kit."""
    w = um(kit, params.get("w"), "w")
    l1 = um(kit, params.get("l"), "l")
    l2 = um(kit, params.get("l_cascode"), "l_cascode")
    check_size(kit, dev, w, l1)
    check_size(kit, dev, w, l2, lname="l_cascode")
    return w, l1, l2


def cs_unit_netlist(kit: Kit, dev, name: str, w: int, l1: int, l2: int) -> str:
    return "\n".join([
        f".subckt {name} D VB VC VS B",
        device_line(kit, "M1", "x", "VB", "VS", "B", dev, w, l1),
        device_line(kit, "M2", "D", "VC", "x", "B", dev, w, l2),
        ".ends",
    ]) + "\n"


UNIT_PARAMS = {"w", "l", "l_cascode", "device", "name"}


def cs_unit(kit: Kit, params: dict) -> Cell:
    """One cascoded unit current sink with its gate contacts and a guard ring.

    Ports: D VB VC VS B.
    """
    check_params(params, UNIT_PARAMS, "cs_unit")
    dev = kit.device(params.get("device", "nmos"))
    w, l1, l2 = unit_sizes(kit, dev, params)
    R = Rules(kit)
    c = new_cell(kit, params.get("name", "cs_unit"))
    gate_cx = R.poly_cut_diff_space
    poly_left = gate_cx + R.cut_width + R.poly_cut_enclosure_end
    s = strip(c, R, 0, 0, w, [l1, l2], [True, False, True], poly_left, R.poly_past_diff)
    (g1, g2) = s["gates"]
    m1, _, _ = poly_contact(c, R, -gate_cx, g1[0], g1[1], max_span=4 * R.cut_width)
    m2, _, _ = poly_contact(c, R, -gate_cx, g2[0], g2[1], max_span=4 * R.cut_width)
    device_layers(c, R, dev, s["diff"])
    rg = guard_ring(c, R, dev)
    c.add_port("D", "met1", s["pads"][2])
    c.add_port("VB", "met1", m1)
    c.add_port("VC", "met1", m2)
    c.add_port("VS", "met1", s["pads"][0])
    c.add_port("B", "met1", rg["sides"]["bottom"])
    c.port_order = ["D", "VB", "VC", "VS", "B"]
    c.netlist = cs_unit_netlist(kit, dev, c.name, w, l1, l2)
    return c
