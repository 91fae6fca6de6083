"""The array check: current-source arrays read back from a cell's GDS.

Everything is read from the drawn shapes with the kit's rule table: layers from [layers],
conduction from the [connect] stack, net names from each conductor's `<name>_label` layer.

Devices. For each device of the table, its gates are poly AND diff under the layers that
mark it (its implant, well and oxide, where the table names one) and outside the marking
layers of the other devices that it lacks; its source/drain regions are diff NOT poly
likewise, and NOT its tap implant. Its body taps are the tap layer AND its tap implant (a
device with no tap implant: the tap layer NOT its own implant), inside its well or, for a
device with no well, outside every other device's well. So a kit whose tap is a layer of
its own (SKY130) and one whose tap is the diffusion under another implant (SG13G2) are
read from the table alone. klayout.db's LayoutToNetlist extracts them from a flattened
copy of the cell. A gate shape (poly AND diff) that no device of the table claims fails
the cell: a device the check cannot read is not passed over.

Arrays. Four or more MOS of one device, W and L whose gates share a net, lying together,
and joined to each other through source/drain nets that two or more of them share: units
on one source net, or an M-2M ladder, whose sources sit on successive ladder nodes (second
review, case 2). The net that most of their terminals sit on is the array's source; one
MOS of four or more fingers is such a group too. A device belongs to one array only, and
so does every device in series with it (joined through nodes that hold exactly two
source/drain terminals and nothing else, as a cascode's inner node): the largest group is
taken first, so an array's cascodes, which share their drains in groups, are not arrays of
their own. A device is a dummy when both ends of its current path, followed through
series devices, are the array's source net; a path that ends on the gate net is a diode
(a bias reference's unit) and counts as active, and so does an inner finger of a series
stack whose path leads to an output. A labelled node is a port,
never a series node: an output is told from an inner node by its label, so a cell is
checked as `neptrim build` writes it, with its ports labelled.

Each array must have a closed guard ring (one shape of its device's merged body tap holds
every device of the array in its holes: a ring, or a ring joined by tap strips across the
array) and an occupied site left, right, above and below
every active unit (sites: the grid of the devices' positions, pitch inferred). A marker
shape on the table's `array_marker` layer names an array; a marker that holds no whole
array fails. Each cell's number of arrays must equal its entry in the configuration table
(designs/trim/arrays_KIT.toml: `[cell] arrays = N`); a cell that the table lacks fails.
A check that cannot run (missing, empty or garbled GDS or table, a rule table without
the layers it needs) fails; nothing passes unread.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import Kit

MARKER = "array_marker"
MIN_UNITS = 4                      # the fewest equal devices that make an array
GDS_HEADER = b"\x00\x06\x00\x02"   # the first record of every GDSII stream: HEADER
SIDES = (("left of", -1, 0), ("right of", 1, 0), ("below", 0, -1), ("above", 0, 1))
SHOWN = 3                          # sites named in a message; the rest are counted


class CheckError(Exception):
    """A check that cannot run: an input that is missing, empty or garbled."""


# -- configuration -----------------------------------------------------------------------

def load_config(path: Path) -> dict[str, int]:
    """{cell: number of arrays} from designs/trim/arrays_KIT.toml."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no array table {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise CheckError(f"{path}: garbled array table: {exc}") from None
    if not data:
        raise CheckError(f"{path}: the array table names no cell")
    config = {}
    for cell, entry in data.items():
        n = entry.get("arrays") if isinstance(entry, dict) else None
        if not isinstance(n, int) or isinstance(n, bool) or n < 0:
            raise CheckError(f"{path}: [{cell}] needs arrays = a whole number >= 0, got {n!r}")
        config[cell] = n
    return config


# -- the rule table's layers ---------------------------------------------------------------

@dataclass
class DeviceLayers:
    """What marks one device of the table: layers its shapes lie under, and outside."""
    name: str
    marks: frozenset[str]          # its implant, well and oxide (those it has)
    tap_implant: str
    implant: str
    well: str


def device_layers(kit: Kit) -> list[DeviceLayers]:
    """Each device's marking layers; a layer the table lacks, or two devices that the
    layers cannot tell apart, is a CheckError."""
    found, seen = [], {}
    for dev in kit.devices.values():
        for role in ("implant", "tap_implant", "well", "oxide"):
            lname = getattr(dev, role)
            if lname and lname not in kit.layers:
                raise CheckError(f"{kit.path}: device '{dev.name}' names {role} '{lname}', "
                                 f"which [layers] lacks")
        marks = frozenset(n for n in (dev.implant, dev.well, dev.oxide) if n)
        key = (marks, dev.tap_implant)
        if key in seen:
            raise CheckError(f"{kit.path}: devices '{seen[key]}' and '{dev.name}' are drawn with "
                             f"the same layers; the array check cannot tell them apart")
        seen[key] = dev.name
        found.append(DeviceLayers(dev.name, marks, dev.tap_implant, dev.implant, dev.well))
    if not found:
        raise CheckError(f"{kit.path}: the rule table names no device")
    return found


def needed_layers(kit: Kit) -> None:
    """The layers and [connect] stack the check reads; a table without them is an error."""
    for lname in ("diff", "poly", "tap"):
        if lname not in kit.layers:
            raise CheckError(f"{kit.path}: no layer '{lname}' in the rule table; "
                             f"the array check needs it")
    if not kit.connect:
        raise CheckError(f"{kit.path}: no [connect] stack in the rule table; the array check "
                         f"reads how the layers conduct from it")
    lowers = {kit.layers[lo] for lo, _, _ in kit.connect}
    for lname in ("diff", "poly"):
        if kit.layers[lname] not in lowers:
            raise CheckError(f"{kit.path}: the [connect] stack joins no '{lname}' to a metal; "
                             f"the array check cannot read device nets without it")
    device_layers(kit)


# -- reading a GDS -------------------------------------------------------------------------

def read_gds(path: Path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise CheckError("no GDS file")
    with path.open("rb") as f:
        head = f.read(len(GDS_HEADER))
    if not head:
        raise CheckError("empty GDS file")
    if head != GDS_HEADER:
        raise CheckError("garbled GDS: no GDSII header")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise CheckError(f"garbled GDS: {str(exc).splitlines()[0]}") from None
    if not layout.top_cells():
        raise CheckError("the GDS holds no cell")
    return layout


@dataclass
class Mos:
    index: int
    device: str
    w: int                          # dbu
    l: int
    gate: int                       # nets: keys of Drawn.names (any hashable in tests)
    sd: tuple[int, int]
    x: int                          # gate centre, dbu
    y: int
    gates: db.Region                # its gate shapes


@dataclass
class Drawn:
    """A cell read back: its devices, nets and the regions the checks need."""
    mos: list[Mos]
    # net -> [(mos index, terminal name)] for every terminal, and net names from labels
    terminals: dict[int, list[tuple[int, str]]]
    labelled: set[int]
    names: dict[int, str]          # net -> its label, or the extractor's $N
    taps: dict[str, db.Region]      # device -> merged body tap
    bodies: dict[str, db.Region]    # device -> gates and source/drain regions
    markers: db.Region | None       # None: the table has no marker layer
    unclaimed: db.Region            # gate shapes of no device of the table


def _flat(region: db.Region) -> db.Region:
    """A merged copy that outlives the extractor (its regions live in its shape store)."""
    r = region.merged()
    r.flatten()
    return db.Region(list(r.each()))


def flat_copy(layout: db.Layout, top: db.Cell) -> tuple[db.Layout, db.Cell]:
    """top and all that it places, flattened into one cell of a layout of its own (the
    extractor then has one cell and one circuit to report)."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return flat, cell


def extract(kit: Kit, layout: db.Layout, top: db.Cell) -> Drawn:
    """Devices and nets of top, flat."""
    devs = device_layers(kit)
    layout, top = flat_copy(layout, top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made: dict[tuple[int, int], db.Region] = {}

    def drawn(lname: str) -> db.Region:
        pair = kit.layers[lname]
        if pair not in made:
            index = layout.find_layer(*pair)
            if index is None:
                index = layout.layer(*pair)
            made[pair] = l2n.make_polygon_layer(index, f"l{pair[0]}_{pair[1]}")
        return made[pair]

    diff, poly, tap = drawn("diff"), drawn("poly"), drawn("tap")
    # The diffusion conducts beside the gates only; the same layer pair under another
    # name (SG13G2's tap is Activ) is the same conductor.
    diff_cond = diff - poly
    l2n.register(diff_cond, "diff_conductor")
    conductors: dict[tuple[int, int], db.Region] = {kit.layers["diff"]: diff_cond}
    for lower, cut, upper in kit.connect:
        for lname in (lower, cut, upper):
            pair = kit.layers[lname]
            if pair not in conductors:
                conductors[pair] = drawn(lname)
    for region in conductors.values():
        l2n.connect(region)
    for lower, cut, upper in kit.connect:
        l2n.connect(conductors[kit.layers[lower]], conductors[kit.layers[cut]])
        l2n.connect(conductors[kit.layers[cut]], conductors[kit.layers[upper]])
    for lname in {n for entry in kit.connect for n in entry}:
        if f"{lname}_label" in kit.layers:
            pair = kit.layers[f"{lname}_label"]
            index = layout.find_layer(*pair)
            if index is not None:
                texts = l2n.make_text_layer(index, f"t{pair[0]}_{pair[1]}")
                l2n.connect(conductors[kit.layers[lname]], texts)

    every_mark = set().union(*(d.marks for d in devs))
    wells = {d.well for d in devs if d.well}
    taps, bodies = {}, {}
    unclaimed = (poly & diff).merged()
    for d in devs:
        inside = diff.dup()
        for m in sorted(d.marks):
            inside &= drawn(m)
        for m in sorted(every_mark - d.marks):
            inside -= drawn(m)
        if d.tap_implant:
            inside -= drawn(d.tap_implant)
        gate = inside & poly
        sd = inside - poly
        l2n.register(gate, f"gate_{d.name}")
        l2n.register(sd, f"sd_{d.name}")
        l2n.connect(sd)
        l2n.connect(sd, diff_cond)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(d.name), {"SD": sd, "G": gate, "P": poly})
        if d.tap_implant:
            body_tap = tap & drawn(d.tap_implant)
        elif d.implant:  # no tap implant: the tap is the tap layer without the device's own
            body_tap = tap - drawn(d.implant)
        else:
            body_tap = tap.dup()
        if d.well:
            body_tap &= drawn(d.well)
        else:
            for w in sorted(wells):
                body_tap -= drawn(w)
        unclaimed -= gate
        taps[d.name] = _flat(body_tap)
        bodies[d.name] = _flat(gate + sd)
    l2n.extract_netlist()

    circuits = list(l2n.netlist().each_circuit())
    if len(circuits) != 1:  # the cell is flat: devices anywhere else would go unread
        raise CheckError(f"the extractor returned {len(circuits)} circuits for the flat cell {top.name}, "
                         f"not one")
    mos: list[Mos] = []
    terminals: dict[int, list[tuple[int, str]]] = {}
    labelled: set[int] = set()
    names: dict[int, str] = {}
    dbu = layout.dbu
    circuit = circuits[0]
    # nets by identity: two unjoined pieces that carry the same label stay two nets
    for net in circuit.each_net():
        names[net.cluster_id] = net.expanded_name()
        if net.name:
            labelled.add(net.cluster_id)
    for dev in circuit.each_device():
        cls = dev.device_class()
        nets = {}
        for t in ("S", "G", "D"):
            net = dev.net_for_terminal(cls.terminal_id(t))
            if net is None:  # a terminal on no net shares it with nothing
                key = -1 - len(names)
                names[key] = "(no net)"
            else:
                key = net.cluster_id
            nets[t] = key
        gates = db.Region()
        for region in l2n.shapes_of_terminal(dev.terminal_ref(cls.terminal_id("G"))).values():
            gates += region
        i = len(mos)
        mos.append(Mos(i, cls.name, round(dev.parameter("W") / dbu), round(dev.parameter("L") / dbu),
                       nets["G"], (nets["S"], nets["D"]), round(dev.trans.disp.x / dbu),
                       round(dev.trans.disp.y / dbu), gates.merged()))
        for t, n in nets.items():
            terminals.setdefault(n, []).append((i, t))
    markers = None
    if MARKER in kit.layers:
        index = layout.find_layer(*kit.layers[MARKER])
        markers = db.Region() if index is None else \
            db.Region(top.begin_shapes_rec(index)).merged()
    return Drawn(mos, terminals, labelled, names, taps, bodies, markers, _flat(unclaimed))


# -- arrays --------------------------------------------------------------------------------

@dataclass
class Array:
    device: str
    w: int
    l: int
    gate: int
    source: int
    units: list[Mos]
    dummies: set[int] = field(default_factory=set)   # Mos.index
    marked: bool = False


def series_nets(drawn: Drawn) -> set[int]:
    """Nodes that join exactly two source/drain terminals and nothing else (no gate, no
    label)."""
    found = set()
    for net, refs in drawn.terminals.items():
        if net not in drawn.labelled and len(refs) == 2 and all(t in "SD" for _, t in refs):
            found.add(net)
    return found


def roots(n: int, pairs) -> list[int]:
    """Union-find over n items joined by pairs (i, j): each item's group number."""
    parent = list(range(n))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, j in pairs:
        parent[root(j)] = root(i)
    return [root(i) for i in range(n)]


def stacks(mos: list[Mos], series: set) -> list[int]:
    """Each device's stack: devices joined through series nodes share one number."""
    by_net: dict = {}
    for m in mos:
        for n in set(m.sd):
            if n in series:
                by_net.setdefault(n, []).append(m.index)
    return roots(len(mos), ((members[0], other) for members in by_net.values()
                            for other in members[1:]))


def clusters(ms: list[Mos]) -> list[list[Mos]]:
    """Devices apart by no more than a device's longer side, joined in chains: two arrays
    that share their nets but lie apart (a reference and the array it feeds) stay two."""
    # a device read without its shapes stands at its gate centre
    boxes = [m.gates.bbox() if not m.gates.is_empty() else db.Box(m.x, m.y, m.x, m.y) for m in ms]
    near = [b.enlarged(max(m.w, m.l), max(m.w, m.l)) for m, b in zip(ms, boxes)]
    return _grouped(ms, roots(len(ms), ((i, j) for i in range(len(ms)) for j in range(i + 1, len(ms))
                                        if near[i].touches(boxes[j]))))


def joined(ms: list[Mos]) -> list[list[Mos]]:
    """Devices joined to each other through source/drain nets that two or more of them
    share, in chains: units on one source net, and an M-2M ladder, whose sources sit on
    successive ladder nodes."""
    by_net: dict = {}
    for k, m in enumerate(ms):
        for n in set(m.sd):
            by_net.setdefault(n, []).append(k)
    return _grouped(ms, roots(len(ms), ((members[0], other) for members in by_net.values()
                                        for other in members[1:])))


def _grouped(ms: list[Mos], group: list[int]) -> list[list[Mos]]:
    """The devices of each group number, in order of first appearance."""
    out: dict[int, list[Mos]] = {}
    for g, m in zip(group, ms):
        out.setdefault(g, []).append(m)
    return list(out.values())


def source_net(ms: list[Mos], names: dict | None = None):
    """The source/drain net that most of the devices' terminals sit on (the array's
    source); of nets equally used, the first by name."""
    count: dict = {}
    for m in ms:
        for n in m.sd:
            count[n] = count.get(n, 0) + 1
    name = (lambda n: names.get(n, str(n))) if names else str
    return min(count, key=lambda n: (-count[n], name(n)))


def find_arrays(mos: list[Mos], series: set, names: dict | None = None) -> list[Array]:
    """Groups of MIN_UNITS or more devices of one device, W and L with a common gate net,
    lying together (clusters) and joined through shared source/drain nets (joined),
    largest first; a stack joins one array at most. The array's source is the net most
    of its terminals sit on.

    Of two groups equally large, the one of the larger gate area is taken: that is a
    current source's side of a stack rather than its cascode's. They tie only where every
    unit drives one output and none is a dummy; either side then sits on the same sites
    and inside the same ring, so the verdict is the same.
    """
    groups: dict[tuple, list[Mos]] = {}
    for m in mos:
        groups.setdefault((m.device, m.w, m.l, m.gate), []).append(m)
    candidates = []
    for (dev, w, l, gate), members in groups.items():
        for near in clusters(members):
            for part in joined(near):
                if len(part) >= MIN_UNITS:
                    net = source_net(part, names)
                    candidates.append((-len(part), -w * l, dev, w, l, gate, net, part))
    name = (lambda n: names.get(n, str(n))) if names else str
    candidates.sort(key=lambda c: (*c[:5], name(c[5]), name(c[6])))
    stack_of = stacks(mos, series)
    claimed: set[int] = set()
    arrays = []
    for _, _, dev, w, l, gate, net, ms in candidates:
        free = [m for m in ms if stack_of[m.index] not in claimed]
        if len(free) < MIN_UNITS:
            continue
        claimed |= {stack_of[m.index] for m in free}
        arrays.append(Array(dev, w, l, gate, net, free))
    return arrays


def _path_end(m: Mos, node, mos: list[Mos], drawn: Drawn, series: set):
    """Where the current path leaving device m through node ends: the first node that is
    not a series node (None on a loop or a fork)."""
    here, seen = m.index, {m.index}
    while node in series:
        nxt = [i for i, _ in drawn.terminals[node] if i != here]
        if len(nxt) != 1 or nxt[0] in seen:
            return None
        here = nxt[0]
        seen.add(here)
        a, b = mos[here].sd
        node = b if a == node else a
    return node


def is_dummy(m: Mos, source, gate, mos: list[Mos], drawn: Drawn, series: set) -> bool:
    """Both ends of the device's current path (followed through series nodes) are the
    array's source net. A path that ends on the gate net is a diode (a reference's unit),
    which is active; so is an inner finger of a stack whose path leads to an output."""
    a, b = m.sd
    return all(_path_end(m, n, mos, drawn, series) == source for n in (a, b))


def pitch(values: list[int]) -> int | None:
    """The site pitch along one axis: the least step between distinct positions, which
    every position must be a whole number of steps from the first. None: one position."""
    distinct = sorted(set(values))
    if len(distinct) < 2:
        return None
    step = min(b - a for a, b in zip(distinct, distinct[1:]))
    off = [v for v in distinct if (v - distinct[0]) % step]
    if off:
        raise ValueError(f"position {off[0]} dbu is not a whole number of {step} dbu steps "
                         f"from {distinct[0]} dbu")
    return step


def sites(units: list[Mos]) -> dict[int, tuple[int, int]]:
    """Mos.index -> (column, row) on the array's grid of sites."""
    xs, ys = [m.x for m in units], [m.y for m in units]
    px, py = pitch(xs), pitch(ys)
    x0, y0 = min(xs), min(ys)
    return {m.index: ((m.x - x0) // px if px else 0, (m.y - y0) // py if py else 0) for m in units}


def missing_neighbours(place: dict[int, tuple[int, int]], active: list[int]) -> dict[str, list[int]]:
    """side -> active units (Mos.index) with no occupied site on that side."""
    taken = set(place.values())
    missing: dict[str, list[int]] = {}
    for side, dc, dr in SIDES:
        for i in active:
            c, r = place[i]
            if (c + dc, r + dr) not in taken:
                missing.setdefault(side, []).append(i)
    return missing


# -- one cell ------------------------------------------------------------------------------

def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def _box(b: db.Box, dbu: float) -> str:
    return f"({_um(b.left, dbu)}, {_um(b.bottom, dbu)}; {_um(b.right, dbu)}, {_um(b.top, dbu)}) um"


@dataclass
class CellResult:
    name: str
    summary: str
    faults: list[str]
    arrays: int = 0


def gates_of(a: Array) -> db.Region:
    gates = db.Region()
    for m in a.units:
        gates += m.gates
    return gates


def holds(marker: db.Polygon, a: Array) -> bool:
    """The marker shape holds every gate of the array."""
    return (gates_of(a) - db.Region(marker)).is_empty()


def ring_fault(a: Array, drawn: Drawn) -> str | None:
    """None when one shape of the device's merged body tap holds every device of a in its
    holes: a ring, or a ring joined by tap strips across the array (rows between them)."""
    gates = gates_of(a)
    body = drawn.bodies[a.device].interacting(gates) + gates
    taps = drawn.taps[a.device]
    for poly in taps.each():
        holes = db.Region()
        for h in range(poly.holes()):
            holes.insert(db.Polygon(list(poly.each_point_hole(h))))
        if poly.holes() and (body - holes).is_empty():
            return None
    b = body.bbox()
    reach = max(b.width(), b.height())
    near = taps.interacting(db.Region(b.enlarged(reach, reach)))
    name = f"array of {len(a.units)} units (gate {drawn.names[a.gate]}, source {drawn.names[a.source]})"
    if near.is_empty():
        return f"missing guard ring: no body tap of {a.device} around the {name}"
    return (f"open guard ring: the body tap of {a.device} around the {name} has no holes "
            f"that hold all its devices")


def check_cell(kit: Kit, layout: db.Layout, top: db.Cell, config: dict[str, int],
               config_name: str) -> CellResult:
    dbu = layout.dbu
    drawn = extract(kit, layout, top)
    series = series_nets(drawn)
    arrays = find_arrays(drawn.mos, series, drawn.names)
    faults: list[str] = []
    parts = []
    if not drawn.unclaimed.is_empty():
        faults.append(f"{drawn.unclaimed.count()} gate shapes (poly AND diff) are no device of "
                      f"the rule table, within {_box(drawn.unclaimed.bbox(), dbu)}; "
                      f"the check cannot read them")
    for a in arrays:
        a.dummies = {m.index for m in a.units if is_dummy(m, a.source, a.gate, drawn.mos, drawn, series)}
        active = [m.index for m in a.units if m.index not in a.dummies]
        gate, source = drawn.names[a.gate], drawn.names[a.source]
        name = f"array (gate {gate}, source {source})"
        try:
            place = sites(a.units)
        except ValueError as exc:
            faults.append(f"{name}: its devices are not on a grid of sites: {exc}")
            place = None
        if place is not None:
            cols = max(c for c, _ in place.values()) + 1
            rows = max(r for _, r in place.values()) + 1
            for side, idx in missing_neighbours(place, active).items():
                idx = sorted(idx, key=lambda i: place[i][::-1])
                first = [drawn.mos[i] for i in idx[:SHOWN]]
                at = ", ".join(f"row {place[m.index][1]} col {place[m.index][0]} "
                               f"(x {_um(m.x, dbu)} um, y {_um(m.y, dbu)} um)" for m in first)
                more = f" and {len(idx) - SHOWN} more" if len(idx) > SHOWN else ""
                faults.append(f"missing dummy {side} {len(idx)} active unit"
                              f"{'s' if len(idx) > 1 else ''} of the {name}: {at}{more}")
            grid = f"{cols} x {rows} sites"
        else:
            grid = "no grid"
        fault = ring_fault(a, drawn)
        if fault:
            faults.append(fault)
        if drawn.markers is not None:
            a.marked = any(holds(p, a) for p in drawn.markers.each())
            marks = "marked" if a.marked else "unmarked"
        else:
            marks = "markers not read"
        parts.append(f"{a.device} W {_um(a.w, dbu)} um L {_um(a.l, dbu)} um, gate {gate}, "
                     f"source {source}: {len(a.units)} units ({len(active)} active, "
                     f"{len(a.dummies)} dummies) on {grid}, "
                     f"{marks}, guard ring {'open or missing' if fault else 'closed'}")
    if drawn.markers is not None:
        for p in drawn.markers.each():
            if not any(holds(p, a) for a in arrays):
                faults.append(f"marker without an array: the {MARKER} shape at "
                              f"{_box(p.bbox(), dbu)} holds no whole array")
    name = top.name
    want = config.get(name)
    if want is None:
        faults.append(f"unconfigured: {config_name} has no [{name}] table")
    elif len(arrays) != want:
        if want and not arrays:
            faults.append(f"configured to hold {want} array{'s' if want > 1 else ''}, none found")
        else:
            faults.append(f"configured to hold {want} array{'s' if want != 1 else ''}, "
                          f"found {len(arrays)}")
    units = sum(len(a.units) for a in arrays)
    dummies = sum(len(a.dummies) for a in arrays)
    summary = (f"{name}: {len(arrays)} array{'s' if len(arrays) != 1 else ''}, {units} units, "
               f"{dummies} dummies, {len(drawn.mos)} MOS in the cell"
               + (f"; {'; '.join(parts)}" if parts else ""))
    return CellResult(name, summary, faults, len(arrays))


# -- a run ---------------------------------------------------------------------------------

def check_files(kit: Kit, config: dict[str, int], config_name: str,
                paths: list[Path]) -> tuple[list[str], bool]:
    """Lines to print and whether every cell passed."""
    needed_layers(kit)
    lines, failed, cells, arrays = [], 0, 0, 0
    if not paths:
        lines.append("FAIL: no GDS given (make layouts builds them)")
        failed, cells = 1, 1
    for path in paths:
        try:
            layout = read_gds(path)
        except CheckError as exc:
            lines.append(f"FAIL {path}: {exc}")
            failed += 1
            cells += 1
            continue
        for top in layout.top_cells():
            cells += 1
            try:
                if top.bbox().empty():
                    raise CheckError("the cell holds no shapes")
                known = [layout.find_layer(*pair) for pair in set(kit.layers.values())]
                if all(i is None or top.bbox(i).empty() for i in known):
                    raise CheckError(f"the cell holds no shape on a layer of the rule table "
                                     f"{kit.path.name}")
                result = check_cell(kit, layout, top, config, config_name)
            except CheckError as exc:
                lines.append(f"FAIL {top.name} ({path}): {exc}")
                failed += 1
                continue
            arrays += result.arrays
            lines.append(result.summary)
            for f in result.faults:
                lines.append(f"FAIL {result.name}: {f}")
            failed += bool(result.faults)
    if MARKER not in kit.layers:
        lines.append(f"note: the rule table {kit.path.name} has no layer {MARKER}; "
                     f"markers were not read, arrays were found from the devices alone")
    if failed:
        lines.append(f"check arrays ({kit.name}): FAIL, {failed} of {cells} cells failed")
    else:
        lines.append(f"check arrays ({kit.name}): PASS, {cells} cell{'s' if cells != 1 else ''}, "
                     f"{arrays} array{'s' if arrays != 1 else ''}")
    return lines, not failed
