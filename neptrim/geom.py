"""Boxes on the kit grid, in database units, and the Cell that a primitive returns.

All drawing is in integer database units; a coordinate off the kit grid is an error.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .kit import Kit, KitError


class ParamError(Exception):
    """A primitive's parameter that the kit cannot draw (names the parameter)."""


@dataclass
class Port:
    name: str
    layer: str
    box: tuple[int, int, int, int]  # dbu


@dataclass
class Cell:
    """A drawn cell: klayout.db cell, labelled ports and its SPICE subcircuit."""

    kit: Kit
    layout: db.Layout
    cell: db.Cell
    ports: dict[str, Port] = field(default_factory=dict)
    port_order: list[str] = field(default_factory=list)
    netlist: str = ""
    info: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.cell.name

    def grid(self) -> int:
        return int(round(self.kit.grid_um / self.kit.dbu_um))

    def check(self, *values: int) -> None:
        g = self.grid()
        for v in values:
            if v % g:
                raise KitError(f"{self.name}: coordinate {v} dbu is off the {g} dbu grid")

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> tuple[int, int, int, int]:
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        self.check(x1, y1, x2, y2)
        if x2 <= x1 or y2 <= y1:
            raise KitError(f"{self.name}: empty box on {layer}: {(x1, y1, x2, y2)}")
        li = self.layout.layer(*self.kit.layer(layer))
        self.cell.shapes(li).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def add_port(self, name: str, layer: str, box: tuple[int, int, int, int]) -> None:
        if name not in self.ports:
            self.port_order.append(name)
        self.ports[name] = Port(name, layer, box)

    def bbox(self, layers: list[str] | None = None) -> tuple[int, int, int, int]:
        if layers is None:
            b = self.cell.bbox()
        else:
            b = db.Box()
            for name in layers:
                b += self.cell.bbox(self.layout.layer(*self.kit.layer(name)))
        return (b.left, b.bottom, b.right, b.top)

    def label_ports(self) -> None:
        """Text and pin shape for every port, on its metal, in this (top) cell."""
        for port in self.ports.values():
            x1, y1, x2, y2 = port.box
            pin = self.layout.layer(*self.kit.layer(port.layer + "_pin"))
            lab = self.layout.layer(*self.kit.layer(port.layer + "_label"))
            self.cell.shapes(pin).insert(db.Box(x1, y1, x2, y2))
            cx = (x1 + x2) // 2 // self.grid() * self.grid()
            cy = (y1 + y2) // 2 // self.grid() * self.grid()
            self.cell.shapes(lab).insert(db.Text(port.name, db.Trans(cx, cy)))

    def write_gds(self, path) -> None:
        self.layout.write(str(path))


def new_cell(kit: Kit, name: str, layout: db.Layout | None = None) -> Cell:
    if layout is None:
        layout = db.Layout()
        layout.dbu = kit.dbu_um
    return Cell(kit=kit, layout=layout, cell=layout.create_cell(name))


def snap_down(v: int, g: int) -> int:
    return (v // g) * g


def snap_up(v: int, g: int) -> int:
    return -((-v) // g) * g


def cut_row(start: int, stop: int, width: int, space: int, g: int) -> list[int]:
    """Left edges of as many cuts as fit in [start, stop], centred on the grid."""
    span = stop - start
    if span < width:
        return []
    n = (span - width) // (width + space) + 1
    used = n * width + (n - 1) * space
    first = snap_down(start + (span - used) // 2, g)
    if first < start:
        first = snap_up(start, g)
    return [first + i * (width + space) for i in range(n)]
