"""The offset-trim block's own cells: bias, cdac, fdac, comp and the top cell trim.

Each is a channel (assemble.py) of parts drawn by the other primitives; sizes come from
the kit's sizing table (designs/trim/sizing_KIT.toml), which the build hands over whole.
"""
from __future__ import annotations

from ..geom import Cell, ParamError
from ..kit import Kit
from .array import cs_array
from .assemble import channel, gate_row, mos_row, pins_up_array
from .base import Rules, check_params
from .ladder import m2m_ladder
from .pair import pair


def _section(table: dict, name: str) -> dict:
    if name not in table:
        raise ParamError(f"sizing table has no section [{name}]")
    d = dict(table[name])
    d.pop("primitive", None)
    return d


def _array_part(kit: Kit, params: dict, name: str) -> Cell:
    p = dict(params)
    p["name"] = name
    return pins_up_array(cs_array(kit, p), Rules(kit))


BIAS_PARAMS = {"sizing", "name", "reference", "leg", "vc_diode", "p_mirror", "fine_mirror",
               "comp_mirror"}


def bias_parts(kit: Kit, params: dict) -> list:
    """IREF into a diode-connected reference of cascoded units (a cs_array with its dummy
    ring), whose cascode gate VC comes from a diode fed through a PMOS mirror. The fine
    leg (segment FL of the same array, five cascoded units) sinks 5 Iu from the diode of a
    PMOS mirror (MPF1, MPF2; fine_mirror = {w, l, w_out}, MPF2 w_out wide, default w), which
    sources the fine ladder's bias current at IF: a unit copy at the units' own drain
    voltage, so the ratio to the coarse unit holds. MPC (comp_mirror = {w, l}), a third
    device on PF, sources the comparator's bias current at IC."""
    check_params(params, BIAS_PARAMS, "bias")
    table = params["sizing"]
    ref = _section(table, params.get("reference", "cs_ref"))
    leg, vcd, pm = params.get("leg"), params.get("vc_diode"), params.get("p_mirror")
    fm, cm = params.get("fine_mirror"), params.get("comp_mirror")
    for n, v in (("leg", leg), ("vc_diode", vcd), ("p_mirror", pm), ("fine_mirror", fm),
                 ("comp_mirror", cm)):
        if not isinstance(v, dict) or "w" not in v or "l" not in v:
            raise ParamError(f"bias: parameter {n} must be {{w = um, l = um}}")
    ref_cell = _array_part(kit, ref, "cs_ref")
    nrow = mos_row(kit, {"device": "nmos", "ring": "VSS", "name": "bias_n", "devices": [
        {"name": "MLEG", "w": leg["w"], "l": leg["l"], "gates": ["VB"], "regions": ["VSS", "PG"]},
        {"name": "MVC", "w": vcd["w"], "l": vcd["l"], "gates": ["VC"], "regions": ["VSS", "VC"]}]})
    prow = mos_row(kit, {"device": "pmos", "ring": "VDD", "name": "bias_p", "devices": [
        {"name": "MP1", "w": pm["w"], "l": pm["l"], "gates": ["PG"], "regions": ["VDD", "PG"]},
        {"name": "MP2", "w": pm["w"], "l": pm["l"], "gates": ["PG"], "regions": ["VDD", "VC"]},
        {"name": "MPF1", "w": fm["w"], "l": fm["l"], "gates": ["PF"], "regions": ["VDD", "PF"]},
        {"name": "MPF2", "w": fm.get("w_out", fm["w"]), "l": fm["l"], "gates": ["PF"],
         "regions": ["VDD", "IF"]},
        {"name": "MPC", "w": cm["w"], "l": cm["l"], "gates": ["PF"], "regions": ["VDD", "IC"]}]})
    return [(ref_cell, {"REF": "VB", "FL": "PF", "VS": "VSS", "GR": "VSS"}), (nrow, {}), (prow, {})]


def bias(kit: Kit, params: dict) -> Cell:
    """Ports: VB (IREF flows in here), VC, IF (the fine ladder's bias current out), IC (the
    comparator's bias current out), VDD, VSS."""
    return channel(kit, params.get("name", "bias"), bias_parts(kit, params),
                   ["VB", "VC", "IF", "IC", "VDD", "VSS"])


SEGMENTS = ["D1", "D2", "D4", "D8", "D16A", "D16B", "D16C"]

# The code drivers: each segment's switch pair takes Bk (to OUTP) and BBk (to OUTN).
# C3..C0 drive the binary segments; C5 and C4 decode to the thermometer segments,
# D16A on from code 16 (C4 or C5), D16B from 32 (C5), D16C from 48 (C4 and C5).
DRIVERS = [
    ("inv", {"A": "C0", "Y": "BB0"}), ("inv", {"A": "BB0", "Y": "B0"}),
    ("inv", {"A": "C1", "Y": "BB1"}), ("inv", {"A": "BB1", "Y": "B1"}),
    ("inv", {"A": "C2", "Y": "BB2"}), ("inv", {"A": "BB2", "Y": "B2"}),
    ("inv", {"A": "C3", "Y": "BB3"}), ("inv", {"A": "BB3", "Y": "B3"}),
    ("nor2", {"A": "C4", "B": "C5", "Y": "BB4"}), ("inv", {"A": "BB4", "Y": "B4"}),
    ("inv", {"A": "C5", "Y": "BB5"}), ("inv", {"A": "BB5", "Y": "B5"}),
    ("nand2", {"A": "C4", "B": "C5", "Y": "BB6"}), ("inv", {"A": "BB6", "Y": "B6"}),
]

CDAC_PARAMS = {"sizing", "name", "array", "switch_l", "switch_w_unit", "switch_w_max"}


def switch_row(kit: Kit, params: dict, units: dict[str, int]) -> Cell:
    """One differential NMOS pair per segment on one diffusion: OUTP at the bottom, the
    segment's drain in the middle, OUTN at the top. Width in proportion to the segment's
    units (capped), so every pair drops about the same voltage."""
    l = params.get("switch_l")
    wu = params.get("switch_w_unit")
    wmax = params.get("switch_w_max")
    devs = []
    for k, seg in enumerate(SEGMENTS):
        w = round(min(wu * units[seg], wmax), 3)
        devs.append({"name": f"MSW{k}", "w": w, "l": l, "gates": [f"B{k}", f"BB{k}"],
                     "regions": ["OUTP", seg, "OUTN"]})
    return mos_row(kit, {"device": "nmos", "devices": devs, "ring": "VSS", "name": "cdac_sw"})


# The DAC outputs' tracks run between VDD's and VSS's, and a VSS column rises left of
# OUTP's: with the tracks in the order of their first stubs, C5's track ran beside OUTP's
# and F0's beside OUTN's, 68.5 fF and 19.7 fF in the extracted SG13G2 trim (40.0 and 13.4 fF
# on SKY130), so that each edge of C5 or F0 kicked the outputs by tens of mV behind the
# amplifier's 100 kOhm and flipped the comparator ("Residual offset: the search on the
# extracted trim", The code lines' tracks)
OUTPUT_FENCE = ("VDD", ["OUTP", "OUTN"], "VSS")


def cdac_parts(kit: Kit, params: dict) -> list:
    check_params(params, CDAC_PARAMS, "cdac")
    table = params["sizing"]
    arr = _section(table, params.get("array", "cs_array"))
    segs = {str(n): k for n, k in arr.get("segments", [])}
    if sorted(segs) != sorted(SEGMENTS):
        raise ParamError(f"cdac: the array's segments must be {', '.join(SEGMENTS)}")
    array = _array_part(kit, arr, "cs_array")
    sw = switch_row(kit, params, segs)
    gates = gate_row(kit, [(_section(table, kind) | {"kind": kind}, nets) for kind, nets in DRIVERS],
                     "cdac_drv")
    return [(array, {"VS": "VSS", "GR": "VSS"}), (sw, {}), (gates, {})]


def cdac(kit: Kit, params: dict) -> Cell:
    """Ports: VB VC VDD VSS C0..C5 OUTP OUTN."""
    return channel(kit, params.get("name", "cdac"), cdac_parts(kit, params),
                   ["VB", "VC", "VDD", "VSS"] + [f"C{i}" for i in range(6)] + ["OUTP", "OUTN"],
                   shields={"OUTP": "VSS"}, between=OUTPUT_FENCE)


FINE_BITS = 8

# The fine drivers: F7 is the MSB, whose leg is the ladder's T1.
FINE_DRIVERS = [d for b in range(FINE_BITS) for d in (
    ("inv", {"A": f"F{b}", "Y": f"FBB{b}"}), ("inv", {"A": f"FBB{b}", "Y": f"FB{b}"}))]

FDAC_PARAMS = {"sizing", "name", "ladder", "switch_w", "switch_l"}


def fine_switch_row(kit: Kit, params: dict) -> Cell:
    """One differential NMOS pair per leg (bit 1 steers the leg to OUTP, bit 0 to OUTN),
    and the termination's switch, always on (gate at VDD), to OUTN: every pair alike."""
    w, l = params.get("switch_w"), params.get("switch_l")
    devs = []
    for i in range(1, FINE_BITS + 1):
        b = FINE_BITS - i
        devs.append({"name": f"MSW{b}", "w": w, "l": l, "gates": [f"FB{b}", f"FBB{b}"],
                     "regions": ["OUTP", f"T{i}", "OUTN"]})
    devs.append({"name": "MSWT", "w": w, "l": l, "gates": ["VDD"], "regions": ["TT", "OUTN"]})
    return mos_row(kit, {"device": "nmos", "devices": devs, "ring": "VSS", "name": "fdac_sw"})


def fdac_parts(kit: Kit, params: dict) -> list:
    check_params(params, FDAC_PARAMS, "fdac")
    table = params["sizing"]
    lad = _section(table, params.get("ladder", "ladder"))
    lad["name"] = "ladder"
    if lad.get("bits", FINE_BITS) != FINE_BITS:
        raise ParamError(f"fdac: the ladder must have {FINE_BITS} bits")
    ladder = m2m_ladder(kit, lad)
    sw = fine_switch_row(kit, params)
    gates = gate_row(kit, [(_section(table, kind) | {"kind": kind}, nets)
                           for kind, nets in FINE_DRIVERS], "fdac_drv")
    return [(ladder, {"GR": "VSS"}), (sw, {}), (gates, {})]


def fdac(kit: Kit, params: dict) -> Cell:
    """Ports: VG (the bias current flows in here), VDD VSS F0..F7 OUTP OUTN."""
    return channel(kit, params.get("name", "fdac"), fdac_parts(kit, params),
                   ["VG", "VDD", "VSS"] + [f"F{i}" for i in range(FINE_BITS)] + ["OUTP", "OUTN"],
                   shields={"OUTP": "VSS"}, between=OUTPUT_FENCE)


COMP_PARAMS = {"sizing", "name", "pair", "bias_diode", "tail", "pbias_n", "pbias_p", "latch_tail",
               "pre_load", "latch_pair", "load", "cross", "out_n", "out_p", "inv_n", "inv_p"}


def _size(params: dict, key: str) -> dict:
    v = params.get(key)
    if not isinstance(v, dict) or "w" not in v or "l" not in v:
        raise ParamError(f"comp: parameter {key} must be {{w = um, l = um}}")
    return v


def comp_parts(kit: Kit, params: dict) -> list:
    """The hysteresis comparator's parts: an NMOS row for the bias (diode MB, the preamp's
    tail MT1 and MT2, the PMOS bias's sink MBN), the preamp's input pair (an ABBA quad with
    dummy ends) and the latch's PMOS pair (an ABBA quad), each in its guard ring, the PMOS row (the
    bias diode MBP, the preamp's load diodes MLA and MLB, the latch's tail MPT, the output
    mirror P10 and P11, the inverter's MIP) and an NMOS row for the latch (loads N3 and
    N4, cross devices N6 and N7, the output devices N8 and N9, the inverter's MIN)."""
    check_params(params, COMP_PARAMS, "comp")
    sz = {k: _size(params, k) for k in sorted(COMP_PARAMS - {"sizing", "name"})}
    name = params.get("name", "comp")
    p, lp = sz["pair"], sz["latch_pair"]
    # the input quad's dummies shorted to PA, the latch's quad without dummies (pair.py:
    # dummies off made the dac benches' DC sweeps on the extracted trim fall back to gmin
    # stepping; shorted ones on XA slowed the latch)
    pre = pair(kit, {"device": "nmos", "w": p["w"], "l": p["l"], "ring": "VSS",
                     "name": f"{name}_pair", "dummies": "shorted",
                     "nets": {"ga": "OUTP", "gb": "OUTN", "da": "PA", "db": "PB", "s": "TAIL"}})
    latch = pair(kit, {"device": "pmos", "w": lp["w"], "l": lp["l"], "ring": "VDD",
                       "name": f"{name}_latch", "dummies": "none",
                       "nets": {"ga": "PA", "gb": "PB", "da": "XA", "db": "XB", "s": "LT"}})

    def dev(n, key, gate, lower, upper):
        return {"name": n, "w": sz[key]["w"], "l": sz[key]["l"], "gates": [gate],
                "regions": [lower, upper]}
    # left to right: the bias's NMOS, the preamp's pair, the PMOS row, the latch's pair and
    # the latch's NMOS loads, so that each latch and preamp node (XA, XB, PA, PB) joins
    # neighbours only and its wiring stays short
    nbias = mos_row(kit, {"device": "nmos", "ring": "VSS", "name": f"{name}_nb", "devices": [
        dev("MB", "bias_diode", "IB", "VSS", "IB"),
        dev("MT1", "tail", "IB", "VSS", "TAIL"), dev("MT2", "tail", "IB", "VSS", "TAIL"),
        dev("MBN", "pbias_n", "IB", "VSS", "PBIAS")]})
    prow = mos_row(kit, {"device": "pmos", "ring": "VDD", "name": f"{name}_p", "devices": [
        dev("MBP", "pbias_p", "PBIAS", "VDD", "PBIAS"),
        dev("MLA", "pre_load", "PA", "VDD", "PA"), dev("MLB", "pre_load", "PB", "VDD", "PB"),
        dev("MPT", "latch_tail", "PBIAS", "VDD", "LT"),
        dev("P10", "out_p", "DP", "VDD", "DP"), dev("P11", "out_p", "DP", "VDD", "O1"),
        dev("MIP", "inv_p", "O1", "VDD", "CMP")]})
    nload = mos_row(kit, {"device": "nmos", "ring": "VSS", "name": f"{name}_n", "devices": [
        dev("N3", "load", "XA", "VSS", "XA"), dev("N4", "load", "XB", "VSS", "XB"),
        dev("N6", "cross", "XA", "VSS", "XB"), dev("N7", "cross", "XB", "VSS", "XA"),
        dev("N8", "out_n", "XB", "VSS", "DP"), dev("N9", "out_n", "XA", "VSS", "O1"),
        dev("MIN", "inv_n", "O1", "VSS", "CMP")]})
    return [(nbias, {}), (pre, {}), (prow, {}), (latch, {}), (nload, {})]


def comp(kit: Kit, params: dict) -> Cell:
    """The continuous-time comparator: an NMOS preamplifier into a PMOS latch whose
    hysteresis comes from its cross devices (N6, N7 wider than the diodes N3, N4).
    CMP = 1 when V(OUTP) > V(OUTN). Ports: VDD VSS IB (its bias current flows in here)
    OUTP OUTN CMP."""
    # CMP's column shielded from OUTN's by a VSS column: side by side, the two rose
    # through trim's channel as adjacent stubs and coupled 12.7 fF (SKY130), so that CMP's
    # edge kicked OUTN by about 25 mV behind the amplifier's 100 kOhm, past the
    # hysteresis, and CMP oscillated near its trip point
    return channel(kit, params.get("name", "comp"), comp_parts(kit, params),
                   ["VDD", "VSS", "IB", "OUTP", "OUTN", "CMP"], shields={"CMP": "VSS"})


TRIM_PARAMS = {"sizing", "name", "bias", "cdac", "fdac", "comp"}


def trim(kit: Kit, params: dict) -> Cell:
    """The top cell: bias, cdac, fdac and comp. Ports: IREF VDD VSS C0..C5 F0..F7 OUTP
    OUTN CMP; IREF is the bias's VB, the reference's diode node; the bias's IC feeds the
    comparator's IB."""
    check_params(params, TRIM_PARAMS, "trim")
    table = params["sizing"]
    b = bias(kit, dict(_section(table, params.get("bias", "bias")), sizing=table, name="bias"))
    d = cdac(kit, dict(_section(table, params.get("cdac", "cdac")), sizing=table, name="cdac"))
    f = fdac(kit, dict(_section(table, params.get("fdac", "fdac")), sizing=table, name="fdac"))
    k = comp(kit, dict(_section(table, params.get("comp", "comp")), sizing=table, name="comp"))
    return channel(kit, params.get("name", "trim"),
                   [(b, {"VB": "IREF", "IF": "VG"}), (d, {"VB": "IREF"}), (f, {}),
                    (k, {"IB": "IC"})],
                   ["IREF", "VDD", "VSS"] + [f"C{i}" for i in range(6)]
                   + [f"F{i}" for i in range(FINE_BITS)] + ["OUTP", "OUTN", "CMP"],
                   shields={"OUTP": "VSS", "CMP": "VSS"}, between=OUTPUT_FENCE)
