"""The fine DAC's M-2M ladder: identical unit NMOS on one gate net, in a grid of fingers
with a ring of dummy fingers and a guard ring.

Current division (Bult and Geelen): a leg is two units in series from ladder node N_i to
its top T_i, the series element between N_i and N_i+1 is one unit, and the last node ends
in a termination of two units to TT. N_1 is VSS, so the ladder is itself the current
source: with every top at one potential, leg i carries 2^-i of the total and the
termination 2^-bits. Two more units, gate on drain (VG), are the bias diode that sets the
gate, so the ladder copies the current fed into VG in the ratio of their conductances
(one unit against the diode's units in parallel).

A unit is `fingers` equal series fingers of w x l side by side in one row, joined at their
tops and bottoms by met1 in turn, so both of its ends are bottom contacts. Units take the
sites of a grid of rows x cols in common centroid (array.common_centroid): the two units of
each leg, of the termination and of the diode sit point-symmetric about the centre, and the
series units fill the rest from the centre out (S1, which carries half the current, nearest).
Each row's gates are one poly strip, contacted at its left end. A unit's end rises on met2
to a met1 track of its net over the row's gates; each net's tracks meet on a met2 trunk
right of the grid. Dummy fingers have both ends on VSS.
"""
from __future__ import annotations

from ..geom import Cell, ParamError, new_cell, snap_up
from ..kit import Kit
from .array import common_centroid, guard_ring
from .assemble import land, stub_via
from .base import Rules, check_params, device_layers, grow_to_area, poly_contact, um, via1
from .mos import check_size, device_line, strip
from .ring import _side, tap_width

LADDER_PARAMS = {"w", "l", "fingers", "rows", "cols", "bits", "diode_units", "device", "name",
                 "guard_ring"}


def ladder_units(bits: int, diode_units: int) -> list[tuple[str, str, str]]:
    """(unit, end a, end b) of every unit: legs, series units, termination, diode."""
    node = lambda i: "VSS" if i == 1 else f"N{i}"
    units = []
    for i in range(1, bits + 1):
        units += [(f"L{i}A", node(i), f"M{i}"), (f"L{i}B", f"M{i}", f"T{i}")]
    units += [(f"S{i}", node(i), node(i + 1)) for i in range(1, bits)]
    units += [("TA", node(bits), "MT"), ("TB", "MT", "TT")]
    units += [(f"D{i}", "VSS", "VG") for i in range(1, diode_units + 1)]
    return units


def place_units(rows: int, cols: int, bits: int, diode_units: int) -> list[list[str | None]]:
    """Unit names on the rows x cols grid: pairs point-symmetric, S1 nearest the centre."""
    segs = [(f"L{i}", 2) for i in range(1, bits + 1)] + [("T", 2)]
    if diode_units:
        segs.append(("D", diode_units))
    segs.append(("S", bits - 1))
    grid = common_centroid(rows, cols, segs)
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    names = {f"L{i}": [f"L{i}A", f"L{i}B"] for i in range(1, bits + 1)}
    names["T"] = ["TA", "TB"]
    names["D"] = [f"D{i}" for i in range(1, diode_units + 1)]
    names["S"] = [f"S{i}" for i in range(1, bits)]
    for seg, todo in names.items():
        sites = sorted(((r, c) for r in range(rows) for c in range(cols) if grid[r][c] == seg),
                       key=lambda s: ((s[0] - cr) ** 2 + (s[1] - cc) ** 2, s))
        for (r, c), n in zip(sites, todo):
            grid[r][c] = n
    return grid


def _whole(params: dict, name: str, low: int) -> int:
    v = params.get(name)
    if not isinstance(v, int) or isinstance(v, bool) or v < low:
        raise ParamError(f"parameter {name} = {v!r} must be a whole number >= {low}")
    return v


def m2m_ladder(kit: Kit, params: dict) -> Cell:
    """The ladder. Ports: T1..T<bits> (leg tops, T1 the MSB), TT, VG, VSS, GR."""
    check_params(params, LADDER_PARAMS, "m2m_ladder")
    dev = kit.device(params.get("device", "nmos"))
    w = um(kit, params.get("w"), "w")
    l = um(kit, params.get("l"), "l")
    check_size(kit, dev, w, l)
    k = _whole(params, "fingers", 2)
    if k % 2:
        raise ParamError(f"parameter fingers = {k} must be even: both ends of a unit are bottom contacts")
    rows, cols = _whole(params, "rows", 1), _whole(params, "cols", 1)
    bits = _whole(params, "bits", 2)
    nd = params.get("diode_units", 2)
    if not isinstance(nd, int) or isinstance(nd, bool) or nd < 0:
        raise ParamError(f"parameter diode_units = {nd!r} must be a whole number >= 0")
    units = ladder_units(bits, nd)
    grid = place_units(rows, cols, bits, nd)
    ends = {u: (a, b) for u, a, b in units}
    R = Rules(kit)
    c = new_cell(kit, params.get("name", "ladder"))
    g = c.grid()
    L = land(R)
    e1 = R.met1_via1_enclosure_end

    # --- pitches (as cs_array): a via1 column right of each finger's diffusion ------------
    stub_dx = R.met1_space
    pitch_x = snap_up(w + stub_dx + L + 2 * R.met1_space, 10 * g)
    sd_c = max(R.diff_cut_enclosure_end + R.cut_width + R.diff_cut_gate_space, R.diff_past_gate)
    height = 2 * sd_c + l
    # between rows a body-tap strip (the kit's latch-up distance), spaced from the n+
    # diffusion, its tip implant and both implants
    tw = tap_width(R)
    sp = R.ndiff_ptap_space
    if dev.tip:
        sp = max(sp, R.n_tip_enclosure + R.n_tip_ptap_space)
    sp = max(sp, R.implant_enclosure + R.implant_opposite_space, R.met1_space)
    pitch_y = snap_up(height + 2 * sp + tw, 10 * g)
    if height // 2 + sp > R.latchup_tap_distance:
        raise ParamError(f"m2m_ladder: a finger of l = {l * kit.dbu_um:g} um is too long for "
                         f"the tap strips between its rows")
    track_pitch = L + 2 * R.met1_space
    nr, nc = rows + 2, cols * k + 2           # finger sites with the ring of dummies
    gate_cx = R.poly_cut_diff_space
    poly_left = gate_cx + R.cut_width + R.poly_cut_enclosure_end
    vx = lambda col: col * pitch_x + w + stub_dx    # via1 column of a finger site

    # finger sites: (unit, finger) or None for a dummy
    site = [[None] * nc for _ in range(nr)]
    for r in range(rows):
        for j in range(cols):
            u = grid[r][j]
            if u is not None:
                for f in range(k):
                    site[r + 1][1 + j * k + f] = (u, f)

    # nets each row's tracks carry, in order of first use
    row_nets = []
    for r in range(nr):
        nets = ["VG"] + (["VSS"] if any(s is None for s in site[r]) else [])
        for s in site[r]:
            if s is not None and s[1] in (0, k - 1):
                n = ends[s[0]][0 if s[1] == 0 else 1]
                if n not in nets:
                    nets.append(n)
        row_nets.append(nets)
    first = sd_c + R.met1_space + L              # above the bottom pad's met1
    most = max(len(n) for n in row_nets)
    if first + most * track_pitch > sd_c + l - R.met1_space:
        raise ParamError(f"m2m_ladder: {most} tracks do not fit over a gate of l = "
                         f"{l * kit.dbu_um:g} um")
    all_nets = []
    for nets in row_nets:
        all_nets += [n for n in nets if n not in all_nets]
    x_trunk0 = (nc - 1) * pitch_x + w + L + 4 * R.met2_space
    trunk_pitch = L + 2 * R.met2_space
    trunk_x = {n: x_trunk0 + i * trunk_pitch for i, n in enumerate(all_nets)}

    guard = params.get("guard_ring", True)
    body = "GR" if guard else "VSS"
    lines, diffs = [], []
    trunk_y: dict[str, list[int]] = {n: [] for n in all_nets}
    for r in range(nr):
        y0 = r * pitch_y
        ty = {n: y0 + first + i * track_pitch for i, n in enumerate(row_nets[r])}
        span: dict[str, list[int]] = {}
        pads, row_diffs = [], []
        for col in range(nc):
            x0 = col * pitch_x
            wf = w
            s = site[r][col]
            st = strip(c, R, x0, y0, wf, [l], [True, True], poly_left if col == 0 else 0,
                       R.poly_past_diff if col == nc - 1 else 0)
            row_diffs.append(st["diff"])
            if col < nc - 1:             # the row's gate runs on to the next finger
                ga, gb = st["gates"][0]
                c.rect("poly", x0 + wf, ga, x0 + pitch_x, gb)
            pads.append(st["pads"])
            xv = vx(col)
            bot, top = st["pads"]
            yb = bot[1] + R.met1_m1cut_enclosure
            yt = top[1] + R.met1_m1cut_enclosure
            if s is None:                # a dummy: both ends on VSS
                for pad, yv in ((bot, yb), (top, yt)):
                    c.rect("met1", pad[0], pad[1], xv + R.via1_width + e1, pad[3])
                    via1(c, R, xv, yv)
                via1(c, R, xv, ty["VSS"])
                c.rect("met2", xv - e1, yb - e1, xv + R.via1_width + e1, yt + R.via1_width + e1)
                span.setdefault("VSS", []).append(xv)
                lines.append(device_line(kit, f"MDUM{r}_{col}", "VSS", "VG", "VSS", body, dev, wf, l))
                continue
            u, f = s
            nodes = [ends[u][0]] + [f"{u}_{i}" for i in range(1, k)] + [ends[u][1]]
            # finger f joins nodes f and f+1; even fingers have node f at the bottom
            lo, hi = (nodes[f], nodes[f + 1]) if f % 2 == 0 else (nodes[f + 1], nodes[f])
            lines.append(device_line(kit, f"M{u}_{f + 1}", hi, "VG", lo, body, dev, wf, l))
            if f in (0, k - 1):          # an end of the unit: a stub to its net's track
                n = lo
                c.rect("met1", bot[0], bot[1], xv + R.via1_width + e1, bot[3])
                via1(c, R, xv, yb)
                via1(c, R, xv, ty[n])
                c.rect("met2", xv - e1, yb - e1, xv + R.via1_width + e1, ty[n] + R.via1_width + e1)
                span.setdefault(n, []).append(xv)
        # jumpers between the fingers of a unit: tops after even fingers, bottoms after odd
        for col in range(nc - 1):
            s, t = site[r][col], site[r][col + 1]
            if s is None or t is None or s[0] != t[0]:
                continue
            which = 1 if s[1] % 2 == 0 else 0
            a, b = pads[col][which], pads[col + 1][which]
            c.rect("met1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
        # the row's gate, contacted at its left end, joins the row's VG track there
        ga, gb = y0 + sd_c, y0 + sd_c + l
        m1, _, _ = poly_contact(c, R, -gate_cx, ga, gb, max_span=4 * R.cut_width)
        c.rect("met1", m1[0], min(m1[1], ty["VG"] - e1), m1[2], max(m1[3], ty["VG"] + L - e1))
        span.setdefault("VG", []).append(m1[0] + e1)
        rb = (min(b[0] for b in row_diffs), min(b[1] for b in row_diffs),
              max(b[2] for b in row_diffs), max(b[3] for b in row_diffs))
        device_layers(c, R, dev, rb)
        diffs.append(rb)
        # tracks to their trunks
        for n, xs in span.items():
            c.rect("met1", min(xs) - e1, ty[n] - e1, trunk_x[n] + R.via1_width + e1,
                   ty[n] + R.via1_width + e1)
            via1(c, R, trunk_x[n], ty[n])
            trunk_y[n].append(ty[n])
    ports = {}
    for n, ys in trunk_y.items():
        box = c.rect("met2", trunk_x[n] - e1, min(ys) - e1, trunk_x[n] + R.via1_width + e1,
                     max(ys) + R.via1_width + e1)
        ports[n] = grow_to_area(c, "met2", box)

    box = (min(b[0] for b in diffs), min(b[1] for b in diffs),
           max(b[2] for b in diffs), max(b[3] for b in diffs))
    if "array_marker" in kit.layers:  # names the array for the array check
        c.rect("array_marker", *box)
    rg = guard_ring(c, R, dev, draw=guard)
    # the tap strips between rows, from the ring's left side to its right (they join it)
    xi1, _, xi2, _ = rg.get("inner", rg["outer"])
    for r in range(nr - 1):
        ys = diffs[r][3] + sp
        _side(c, R, xi1, ys, xi2, ys + tw, True, dev.tap_implant, 0)

    # every outside net a pin up: trunks (and the gate's trunk on the left) to the top edge
    y_top = c.bbox()[3]
    outside = [f"T{i}" for i in range(1, bits + 1)] + ["TT", "VG", "VSS"]
    pins = []
    for n in outside:
        if n not in ports:
            raise ParamError(f"m2m_ladder: net {n} has no trunk")
        x1, y1, x2, _ = ports[n]
        c.rect("met2", x1, y1, x2, y_top)
        pins.append((n, x1, x2, y_top))
    if guard:
        side = rg["sides"]["top"]
        rx = rg["inner"][0]
        ry = snap_up((side[1] + side[3] - L) // 2, g)
        stub_via(c, R, rx, ry)
        c.rect("met2", rx, ry, rx + L, y_top)
        pins.append(("GR", rx, rx + L, y_top))
    order = outside + (["GR"] if guard else [])
    for n in order:
        p = next(p for p in pins if p[0] == n)
        c.add_port(n, "met2", (p[1], p[3] - L, p[2], p[3]))
    c.port_order = order
    c.info["pins"] = pins
    c.netlist = f".subckt {c.name} {' '.join(order)}\n" + "\n".join(lines) + "\n.ends\n"
    c.info.update(grid=grid, units=len(units), fingers=k, pitch_x=pitch_x, pitch_y=pitch_y,
                  sites=(nr, nc), guard_ring=guard, ring=rg)
    return c
