"""Primitives: each a function (kit, params) -> Cell with its ports and netlist."""
from .array import common_centroid, cs_array, cs_unit
from .logic import inv, nand2, nor2
from .mos import mos
from .ring import ring, tap

PRIMITIVES = {"mos": mos, "tap": tap, "ring": ring, "cs_unit": cs_unit, "cs_array": cs_array,
              "inv": inv, "nand2": nand2, "nor2": nor2}

# The trim block's own cells: channels of parts whose sizes come from the same table.
from .assemble import mos_row  # noqa: E402
from .ladder import m2m_ladder  # noqa: E402
from .trim import bias, cdac, comp, fdac, trim  # noqa: E402

PRIMITIVES.update({"mos_row": mos_row, "bias": bias, "cdac": cdac, "fdac": fdac, "comp": comp,
                   "trim": trim, "m2m_ladder": m2m_ladder})
COMPOSITES = {"bias", "cdac", "fdac", "comp", "trim"}

# The comparator's input pair: ABBA common centroid with dummy ends, in a guard ring.
from .pair import pair  # noqa: E402

PRIMITIVES["pair"] = pair
