"""MOS primitives. The diffusion runs along y; gates are horizontal poly across it.

strip(): one diffusion with gates in series and contacted or bare source/drain regions
between them; mos() and stack() are built on it.
"""
from __future__ import annotations

from ..geom import Cell, ParamError, new_cell
from ..kit import Kit
from .base import (Rules, check_params, device_layers, diff_contact, met1_area, poly_contact,
                   thick_oxide, um, via1)


def sd_length(R: Rules, contacted: bool, end: bool) -> int:
    """Length along the strip of one source/drain region."""
    if contacted:
        inner = R.cut_width + R.diff_cut_gate_space
        outer = R.diff_cut_enclosure_end if end else R.diff_cut_gate_space
        return max(inner + outer, R.diff_past_gate)
    return max(R.diff_past_gate, R.poly_space)


def strip(c: Cell, R: Rules, x0: int, y0: int, w: int, gates: list[int], contacted: list[bool],
          poly_left: int, poly_right: int) -> dict:
    """Draw one diffusion x0..x0+w from y0 upward with the given gate lengths.

    contacted[i] tells whether source/drain region i (0 = bottom end) gets contacts.
    Poly runs poly_left past the left edge of the diffusion and poly_right past the right.
    Returns the regions, gates and contact met1 pads (None where bare).
    """
    if len(contacted) != len(gates) + 1:
        raise ParamError("strip: one contact flag per source/drain region")
    y = y0
    sds, gys, pads = [], [], []
    n = len(gates)
    for i in range(n + 1):
        end = i in (0, n)
        length = sd_length(R, contacted[i], end)
        sds.append((y, y + length))
        if contacted[i]:
            if i == 0:
                cy = y + R.diff_cut_enclosure_end if end else y + R.diff_cut_gate_space
            else:
                cy = y + R.diff_cut_gate_space
            pads.append(diff_contact(c, R, x0, x0 + w, cy))
        else:
            pads.append(None)
        y += length
        if i < n:
            gys.append((y, y + gates[i]))
            c.rect("poly", x0 - poly_left, y, x0 + w + poly_right, y + gates[i])
            y += gates[i]
    c.rect("diff", x0, y0, x0 + w, y)
    return {"sd": sds, "gates": gys, "pads": pads, "diff": (x0, y0, x0 + w, y)}


def _fmt(kit: Kit, dbu: int) -> str:
    value = dbu * kit.dbu_um
    return f"{value:.3f}".rstrip("0").rstrip(".") + kit.size_suffix


def device_line(kit: Kit, name: str, d: str, g: str, s: str, b: str, device, w: int, l: int) -> str:
    return (f"{kit.instance_prefix}{name} {d} {g} {s} {b} {device.model} "
            f"W={_fmt(kit, w)} L={_fmt(kit, l)} {kit.netlist_extra}")


def check_size(kit: Kit, device, w: int, l: int, wname: str = "w", lname: str = "l") -> None:
    R = Rules(kit)
    wmin = max(kit.dbu(device.w_min, "w_min"), R.diff_width)
    if w < wmin:
        raise ParamError(f"parameter {wname} = {w * kit.dbu_um:g} um is below the kit's minimum "
                         f"{wmin * kit.dbu_um:g} um for {device.model}")
    lmin = max(kit.dbu(device.l_min, "l_min"), R.gate_length_min)
    if l < lmin:
        raise ParamError(f"parameter {lname} = {l * kit.dbu_um:g} um is below the kit's minimum "
                         f"{lmin * kit.dbu_um:g} um for {device.model}")
    if l > kit.dbu(device.l_max, "l_max"):
        raise ParamError(f"parameter {lname} = {l * kit.dbu_um:g} um is above the longest "
                         f"{device.l_max:g} um that {device.model}'s models cover")


MOS_PARAMS = {"device", "w", "l", "nf", "dummies", "name"}


def mos(kit: Kit, params: dict) -> Cell:
    """A MOS of nf fingers on one shared diffusion, with optional dummy fingers at the ends.

    Source regions are the even ones; sources join on a met1 bus left of the diffusion,
    drains on a met2 bus over it, gates on a met1 bus right of the poly contacts.
    Dummy fingers (gate and outer region on the source bus) sit beyond both ends.
    Ports: D G S B (B is the body; the cell draws no tap: a ring or tap supplies it).
    """
    check_params(params, MOS_PARAMS, "mos")
    dev = kit.device(params.get("device", "nmos"))
    w = um(kit, params.get("w"), "w")
    l = um(kit, params.get("l"), "l")
    nf = params.get("nf", 1)
    dummies = params.get("dummies", 0)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ParamError(f"parameter nf = {nf!r} must be a whole number of fingers >= 1")
    if dummies not in (0, 1):
        raise ParamError(f"parameter dummies = {dummies!r} must be 0 or 1 (one at each end)")
    check_size(kit, dev, w, l)
    R = Rules(kit)
    c = new_cell(kit, params.get("name", "mos"))
    g = c.grid()

    gates = [l] * (nf + 2 * dummies)
    contacted = [True] * (len(gates) + 1)
    gate_x = R.poly_cut_diff_space + R.cut_width  # poly contact column right of the diffusion
    pr = gate_x + R.poly_cut_enclosure_end
    pl = R.poly_past_diff
    x0, y0 = 0, 0
    s = strip(c, R, x0, y0, w, gates, contacted, pl, pr)
    gy = s["gates"]
    # region k: its net. Dummies' outer regions join the source.
    nets = []
    for k in range(len(gates) + 1):
        if dummies and k == 0 or dummies and k == len(gates):
            nets.append("S")
        else:
            kk = k - dummies
            nets.append("S" if kk % 2 == 0 else "D")
    # source bus left, drain bus over the diffusion (met2), gate bus right
    sbus_x2 = x0 - R.met1_space - R.met1_space
    sbus_x1 = sbus_x2 - 2 * R.met1_width
    dbus_x1 = x0 + (w - R.via1_width) // 2 // g * g
    ymin = min(p[1] for p in s["pads"])
    ymax = max(p[3] for p in s["pads"])
    for k, pad in enumerate(s["pads"]):
        if nets[k] == "S":
            c.rect("met1", sbus_x1, pad[1], pad[0] + R.met1_width, pad[3])
        else:
            vy = (pad[1] + pad[3] - R.via1_width) // 2 // g * g
            via1(c, R, dbus_x1, vy)
    c.rect("met1", sbus_x1, ymin, sbus_x2, ymax)
    dpads = [p for k, p in enumerate(s["pads"]) if nets[k] == "D"]
    e2 = R.met2_via1_enclosure_end
    dy1 = min(p[1] for p in dpads) - e2
    dy2 = max(p[3] for p in dpads) + e2
    d_bus = c.rect("met2", dbus_x1 - e2, dy1, dbus_x1 + R.via1_width + e2, dy2)
    # gate contacts: right side for real gates, left side for dummies (onto the source bus)
    gpads = []
    for i, (ya, yb) in enumerate(gy):
        is_dummy = dummies and i in (0, len(gy) - 1)
        if is_dummy:
            m1, _, _ = poly_contact(c, R, x0 - R.poly_cut_diff_space, ya, yb)
            # one met1 block over the dummy's gate pad and its source-side pads: no notch
            same = [s["pads"][k] for k in (i, i + 1) if nets[k] == "S"]
            c.rect("met1", sbus_x1, min([m1[1]] + [p[1] for p in same]), m1[2],
                   max([m1[3]] + [p[3] for p in same]))
            c.rect("poly", x0 - R.poly_cut_diff_space - R.cut_width - R.poly_cut_enclosure_end, ya, x0, yb)
        else:
            m1, _, _ = poly_contact(c, R, x0 + w + gate_x, ya, yb)
            gpads.append(m1)
    gbus_x1 = max(p[2] for p in gpads) - R.met1_width - R.met1_m1cut_enclosure
    gbus_x2 = max(p[2] for p in gpads)
    gb = c.rect("met1", gbus_x1, min(p[1] for p in gpads), gbus_x2, max(p[3] for p in gpads))
    gb = met1_area(c, R, gb)
    device_layers(c, R, dev, s["diff"])
    thick_oxide(c, R, dev, c.bbox(["diff", "poly"]))

    c.add_port("D", "met2", d_bus)
    c.add_port("G", "met1", gb)
    c.add_port("S", "met1", (sbus_x1, ymin, sbus_x2, ymax))
    lines = [f".subckt {c.name} D G S B"]
    for i in range(len(gates)):
        dn, sn = nets[i + 1], nets[i]
        is_dummy = dummies and i in (0, len(gates) - 1)
        gn = "S" if is_dummy else "G"
        lines.append(device_line(kit, f"M{i + 1}", dn, gn, sn, "B", dev, w, l))
    lines.append(".ends")
    c.netlist = "\n".join(lines) + "\n"
    c.port_order = ["D", "G", "S", "B"]
    c.info.update(nf=nf, dummies=dummies, w=w, l=l)
    return c
