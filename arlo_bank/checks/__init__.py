"""Layout checks on built GDS."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import klayout.db as db


class CheckError(ValueError):
    """A check that can't run: a missing or unreadable file, cell or layer."""


@dataclasses.dataclass(frozen=True)
class Finding:
    """A failure at a place in the cell (x0, y0, x1, y1 in um)."""

    cell: str
    place: tuple
    message: str
    detail: str = ""

    def __str__(self):
        line = f"{self.cell}: {self.message} at {place_text(self.place)}"
        return f"{line}: {self.detail}" if self.detail else line


@dataclasses.dataclass(frozen=True)
class Result:
    """What a check found in one cell, and how many shapes it checked."""

    cell: str
    checked: int
    findings: list


def place_text(place) -> str:
    x0, y0, x1, y1 = place
    return f"({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) um"


def read_cell(path, name: str):
    """The layout in a GDS file and its cell called name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} can't be read: {str(error).split(' in Layout.read')[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        found = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError(f"{path} has no cell {name} (top cells: {found})")
    return layout, cell


def region(layout, cell, kit, name: str, needed: bool = True) -> db.Region:
    """A kit layer's shapes in the cell, hierarchy flattened and merged. A layer absent from the file is empty
    unless needed."""
    if name not in kit.LAYERS:
        raise CheckError(f"unreadable layer {name}: kit {kit.NAME} names no such layer")
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        if needed:
            raise CheckError(f"unreadable layer {name} ({number}/{datatype}): it is not in the file")
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(shape, dbu: float) -> tuple:
    """A polygon's or region's bounding box in um."""
    box = shape.bbox()
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))
