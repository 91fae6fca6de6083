"""Kit: one rule table per process kit (neptrim/kits/NAME.toml).

A primitive asks the kit for every number it draws with; a rule that the table does
not hold is an error naming the rule and the file, never a default.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS_DIR = Path(__file__).parent / "kits"


class KitError(Exception):
    """A rule table that is missing, garbled or asked for something it lacks."""


@dataclass
class Device:
    name: str
    model: str
    well: str
    implant: str
    tap_implant: str
    oxide: str
    tip: str
    w_min: float
    l_min: float
    l_max: float


@dataclass
class Kit:
    name: str
    path: Path
    grid_um: float
    dbu_um: float
    document: str
    layers: dict[str, tuple[int, int]]
    rules: dict[str, float]
    rule_names: dict[str, str]
    devices: dict[str, Device]
    size_suffix: str = ""
    instance_prefix: str = "X"
    signoff_kit: str = ""
    netlist_extra: str = "nf=1 m=1"
    # (lower conductor, cut, upper conductor) for reading a drawn cell back
    connect: list[tuple[str, str, str]] = field(default_factory=list)
    extra: dict = field(default_factory=dict)

    # -- lookup ---------------------------------------------------------------------
    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"{self.path}: no rule '{name}' in the rule table") from None

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"{self.path}: no layer '{name}' in the rule table") from None

    def device(self, name: str) -> Device:
        try:
            return self.devices[name]
        except KeyError:
            raise KitError(f"{self.path}: no device '{name}' in the rule table") from None

    # -- grid -----------------------------------------------------------------------
    def dbu(self, um: float, what: str = "value") -> int:
        """um -> database units; a value off the kit grid is an error naming it."""
        steps = um / self.grid_um
        if abs(steps - round(steps)) > 1e-6:
            raise KitError(f"{what} = {um} um is off the {self.grid_um} um grid of {self.name}")
        return int(round(um / self.dbu_um))

    def snap_up(self, um: float) -> float:
        """Round a derived size up to the grid (derived sizes may not shrink a rule)."""
        steps = math.ceil(um / self.grid_um - 1e-9)
        return round(steps * self.grid_um, 6)

    def on_grid(self, um: float) -> bool:
        steps = um / self.grid_um
        return abs(steps - round(steps)) <= 1e-6


def _need(table: dict, key: str, path: Path, where: str):
    if key not in table:
        raise KitError(f"{path}: missing '{key}' in [{where}]")
    return table[key]


def load(name: str, kits_dir: Path | None = None) -> Kit:
    """Load neptrim/kits/NAME.toml. Unknown kit, missing or garbled file: KitError."""
    kits_dir = Path(kits_dir) if kits_dir else KITS_DIR
    path = kits_dir / f"{name}.toml"
    if not path.is_file():
        known = sorted(p.stem for p in kits_dir.glob("*.toml"))
        raise KitError(f"unknown kit '{name}': no rule table {path} (known: {', '.join(known)})")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise KitError(f"{path}: garbled rule table: {exc}") from None

    head = _need(data, "kit", path, "top")
    layers_t = _need(data, "layers", path, "top")
    rules_t = _need(data, "rules", path, "top")
    devices_t = _need(data, "devices", path, "top")

    layers: dict[str, tuple[int, int]] = {}
    for lname, value in layers_t.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) for v in value)):
            raise KitError(f"{path}: layer '{lname}' must be [layer, datatype], got {value!r}")
        layers[lname] = (value[0], value[1])

    rules: dict[str, float] = {}
    rule_names: dict[str, str] = {}
    for rname, value in rules_t.items():
        if not isinstance(value, dict) or "um" not in value or "rule" not in value:
            raise KitError(f"{path}: rule '{rname}' must be {{um = number, rule = \"name\"}}")
        um = value["um"]
        if not isinstance(um, (int, float)) or isinstance(um, bool) or um < 0:
            raise KitError(f"{path}: rule '{rname}' has no valid value: {um!r}")
        rules[rname] = float(um)
        rule_names[rname] = str(value["rule"])

    devices: dict[str, Device] = {}
    for dname, d in devices_t.items():
        try:
            devices[dname] = Device(
                name=dname, model=d["model"], well=d.get("well", ""), implant=d["implant"],
                tap_implant=d["tap_implant"], oxide=d.get("oxide", ""), tip=d.get("tip", ""),
                w_min=float(d["w_min"]), l_min=float(d["l_min"]), l_max=float(d["l_max"]))
        except (KeyError, TypeError, ValueError) as exc:
            raise KitError(f"{path}: device '{dname}' is incomplete: {exc}") from None

    connect: list[tuple[str, str, str]] = []
    for entry in data.get("connect", {}).get("stack", []):
        if (not isinstance(entry, list) or len(entry) != 3
                or not all(isinstance(n, str) for n in entry)):
            raise KitError(f"{path}: [connect] stack entry must be [lower, cut, upper], got {entry!r}")
        for n in entry:
            if n not in layers:
                raise KitError(f"{path}: [connect] names layer '{n}', which [layers] lacks")
        connect.append((entry[0], entry[1], entry[2]))

    net = data.get("netlist", {})
    kit = Kit(
        name=_need(head, "name", path, "kit"), path=path,
        grid_um=float(_need(head, "grid_um", path, "kit")),
        dbu_um=float(_need(head, "dbu_um", path, "kit")),
        document=str(head.get("document", "")),
        layers=layers, rules=rules, rule_names=rule_names, devices=devices,
        size_suffix=str(net.get("size_suffix", "")),
        instance_prefix=str(net.get("instance_prefix", "X")),
        netlist_extra=str(net.get("extra", "nf=1 m=1")),
        connect=connect,
        signoff_kit=str(head.get("signoff_kit", "")),
    )
    if kit.name != name:
        raise KitError(f"{path}: [kit] name is '{kit.name}', expected '{name}'")
    return kit
