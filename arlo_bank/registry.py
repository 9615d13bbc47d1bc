"""The cells that each kit builds, and the parts that the layout checks look for in them."""

from __future__ import annotations

import dataclasses

from . import kits
from .compiler.bank import band_array
from .primitives.band_unit import band_unit
from .primitives.cross_pair import cross_pair
from .primitives.varactor import varactor_cell

# parts
PAIR = "cross-coupled pair"
POLY_RESISTOR = "poly resistor"
VARACTOR_ARRAY = "varactor array"
PARTS = (PAIR, POLY_RESISTOR, VARACTOR_ARRAY)


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    build: object  # function of a kit and the cell's table of the design files
    holds: frozenset = frozenset()
    merged: bool = False
    whole_design: bool = False  # built from every table of the design, not its own alone
    extracted: bool = True  # klayout-pex's netlist written by make views (SG13G2)
    signals: tuple = ()  # a reduced cell's ports that carry signal; its other ports are AC grounds

    def make(self, kit, design: dict):
        """The cell's Primitive from the design's tables."""
        return self.build(kit, design if self.whole_design else design.get(self.name, {}))

    def __post_init__(self):
        unknown = set(self.holds) - set(PARTS)
        if unknown:
            raise ValueError(f"cell {self.name}: no such part {', '.join(sorted(unknown))}")


# A merged cell is signed off on Magic's extraction with identical parallel devices merged: ngspice's cost
# grows about with the square of the number of cap_var_lvt instances. A reduced cell is signed off on Magic's rc
# extraction reduced to what its figures need (arlo_bank.reduction).
BUILT = {
    "sky130": (
        Cell("band_unit", band_unit, frozenset({POLY_RESISTOR})),
        Cell("varactor", varactor_cell, frozenset({POLY_RESISTOR, VARACTOR_ARRAY}), merged=True),
        Cell("cross_pair", cross_pair, frozenset({PAIR, POLY_RESISTOR})),
        Cell("band_array", band_array, frozenset({POLY_RESISTOR}), whole_design=True, signals=("P", "N")),
    ),
    "sg13g2": (
        Cell("band_unit", band_unit, frozenset({POLY_RESISTOR})),
        # Its varactor is the kit's NMOS, whose source and drain stripes LVS reads as nets: it holds no
        # varactor array of cap_var_lvt's kind, whose taps only the tap check sees.
        Cell("varactor", varactor_cell, frozenset({POLY_RESISTOR})),
        Cell("cross_pair", cross_pair, frozenset({PAIR, POLY_RESISTOR})),
        # klayout-pex takes 12 to 17 min on it, over the views' budget; its netlist comes with the SG13G2 budget step
        Cell("band_array", band_array, frozenset({POLY_RESISTOR}), whole_design=True, extracted=False),
    ),
}


def cells(kit_name: str) -> tuple:
    kits.get(kit_name)
    if kit_name not in BUILT:
        raise kits.KitError(f"kit {kit_name} builds no cells yet")
    return BUILT[kit_name]


def names(kit_name: str) -> tuple:
    return tuple(cell.name for cell in cells(kit_name))


def cell(kit_name: str, name: str) -> Cell:
    for candidate in cells(kit_name):
        if candidate.name == name:
            return candidate
    raise kits.KitError(f"kit {kit_name} builds no cell {name!r}: its cells are {', '.join(names(kit_name))}")


def extracted(kit_name: str) -> tuple:
    return tuple(cell.name for cell in cells(kit_name) if cell.extracted)


def reduced(kit_name: str) -> tuple:
    return tuple(cell.name for cell in cells(kit_name) if cell.signals)


def merged(kit_name: str) -> tuple:
    return tuple(cell.name for cell in cells(kit_name) if cell.merged)


def holding(kit_name: str, part: str) -> tuple:
    if part not in PARTS:
        raise ValueError(f"no such part {part!r}")
    return tuple(cell.name for cell in cells(kit_name) if part in cell.holds)
