"""Primitives: each a function of a kit and sizes that returns a Primitive (its drawing, its Circuit and
where its terminals lie). The Circuit is written from the intended devices, never read from the shapes."""

from __future__ import annotations

import dataclasses

from ..layout import Box, Drawing, LayoutError
from ..netlist import Circuit


class SizeError(ValueError):
    """A size that the kit can't draw: not positive, off the grid, or outside the device's range."""


@dataclasses.dataclass
class Primitive:
    drawing: Drawing
    circuit: Circuit
    terminals: dict  # name: [(metal, Box)]
    plan: dict = dataclasses.field(default_factory=dict)  # an array's pitch, sites and origins


def positive(name: str, value, kit=None) -> float:
    """A size in um that is a positive number and, given a kit, on its grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value != value:
        raise SizeError(f"{name} must be a positive number, not {value!r}")
    if kit is not None:
        units = value / kit.GRID
        if abs(units - round(units)) > 1e-6:
            raise SizeError(f"{name} = {value:g} um is off the kit's {kit.GRID:g} um grid")
    return float(value)


def table_sizes(table: dict, section: str, wanted: tuple) -> dict:
    """The sizes named in wanted, from one table of the design; a missing one is an error."""
    missing = [key for key in wanted if key not in table]
    if missing:
        raise SizeError(f"[{section}] lacks {', '.join(missing)}")
    return {key: table[key] for key in wanted}


def lengths(kit, *names) -> dict:
    """The netlist suffix of each named length parameter in the kit's units."""
    return {name: kit.LENGTH_SUFFIX for name in names if kit.LENGTH_SUFFIX}


def count(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizeError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


__all__ = ["Box", "Drawing", "LayoutError", "Primitive", "SizeError", "count", "lengths", "positive", "table_sizes"]
