"""Primitives: each a function (kit, params) -> Cell with its ports and netlist."""
from .array import common_centroid, cs_array, cs_unit
from .mos import mos
from .ring import ring, tap

PRIMITIVES = {"mos": mos, "tap": tap, "ring": ring, "cs_unit": cs_unit, "cs_array": cs_array}
