"""The band bank: band units switched on in thermometer order."""

from __future__ import annotations

from ..primitives import SizeError, count, table_sizes
from ..primitives.band_unit import band_unit
from .array import compile_array
from .order import Group, Rule


def band_array(kit, design: dict, name: str = "band_array"):
    if "band_unit" not in design:
        raise SizeError("[band_unit] is missing: the array is built from it")
    table = table_sizes(design.get("band_array", {}), "band_array", ("columns", "rows"))
    columns, rows = count("columns", table["columns"]), count("rows", table["rows"])
    unit = band_unit(kit, design["band_unit"])
    groups = [Group(f"B{index}", 1) for index in range(columns * rows)]
    return compile_array(kit, unit, groups, Rule("common_centroid", columns, rows), name)
