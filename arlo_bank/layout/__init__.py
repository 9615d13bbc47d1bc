"""Small helpers on klayout.db: boxes on the grid, cut arrays, via stacks, labels and pins.

Lengths are in um. Each coordinate must lie on the kit's grid: a size off the grid is an error, never
silently rounded.
"""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db


class LayoutError(ValueError):
    """A shape that can't be drawn on the kit's grid or within its rules."""


@dataclasses.dataclass(frozen=True)
class Box:
    """A rectangle in um."""

    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def mirrored_x(self, axis: float) -> "Box":
        return Box(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)


def on_grid(value: float, grid: float, what: str = "a size") -> int:
    """value (um) in database units of 1 nm, or a LayoutError where it is off the grid."""
    units = round(value * 1000)
    step = round(grid * 1000)
    if abs(value * 1000 - units) > 1e-6 or units % step:
        raise LayoutError(f"{what} {value:g} um is off the {grid:g} um grid")
    return units


def snap(value: float, grid: float, up: bool = True) -> float:
    """value rounded onto the grid, outward (up) or inward."""
    steps = value / grid
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
    return round(steps * grid, 6)


class Drawing:
    """One cell being drawn for one kit."""

    def __init__(self, kit, name: str, layout: db.Layout | None = None):
        self.kit = kit
        self.layout = layout or db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer: str) -> int:
        number, datatype = self.kit.LAYERS[layer]
        return self.layout.layer(number, datatype)

    def dbox(self, box: Box) -> db.Box:
        grid = self.kit.GRID
        return db.Box(*(on_grid(value, grid, f"{self.name}: an edge") for value in (box.x0, box.y0, box.x1, box.y1)))

    def rect(self, layer: str, box: Box) -> Box:
        if box.w <= 0 or box.h <= 0:
            raise LayoutError(f"{self.name}: an empty {layer} box {box}")
        self.cell.shapes(self.index(layer)).insert(self.dbox(box))
        return box

    def cuts(self, cut: str, area: Box, enclosure=0.0) -> list:
        """As many cuts as fit in area less enclosure on each side (one number, or x and y), centred; at least
        one, else an error."""
        rule = self.kit.VIAS[cut] if cut in self.kit.VIAS else {"size": self.kit.RULES["licon.1"], "space": self.kit.RULES["licon.2"]}
        size, space = rule["size"], rule["space"]
        ex, ey = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
        inner = area.grown(-ex, -ey)
        placed = []
        counts = [max(0, int((length + space + 1e-9) // (size + space))) for length in (inner.w, inner.h)]
        if not all(counts):
            raise LayoutError(f"{self.name}: no {cut} fits in {area} with {enclosure:g} um enclosure")
        spans = [count * size + (count - 1) * space for count in counts]
        x = snap(inner.cx - spans[0] / 2, self.kit.GRID, up=False)
        y = snap(inner.cy - spans[1] / 2, self.kit.GRID, up=False)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x0, y0 = round(x + i * (size + space), 6), round(y + j * (size + space), 6)
                placed.append(self.rect(cut, Box(x0, y0, x0 + size, y0 + size)))
        return placed

    def via(self, cut: str, area: Box) -> Box:
        """A cut array joining the metals below and above it over area; both metals are drawn over area."""
        below = next(metal for metal, up in self.kit.CUTS.items() if up == cut)
        above = self.kit.METALS[self.kit.METALS.index(below) + 1]
        rule = self.kit.VIAS[cut]
        margin = max(rule["below"][1], rule["above"][1])
        self.cuts(cut, area, margin)
        self.rect(below, area)
        self.rect(above, area)
        return area

    def stack(self, bottom: str, top: str, area: Box) -> Box:
        """Cut arrays from metal bottom up to metal top, all over area."""
        metals = self.kit.METALS
        for metal in metals[metals.index(bottom):metals.index(top)]:
            self.via(self.kit.CUTS[metal], area)
        return area

    def name_net(self, metal: str, text: str, box: Box) -> None:
        """A net's name on the metal's label layer at the box's centre, with no pin: a net that benches probe."""
        x, y = (on_grid(snap(value, self.kit.GRID), self.kit.GRID) for value in (box.cx, box.cy))
        self.cell.shapes(self.index(f"{metal}_label")).insert(db.Text(text, db.Trans(x, y)))

    def label(self, metal: str, text: str, box: Box) -> None:
        """A port: its name on the metal's label layer at the box's centre, and a pin shape over the box."""
        self.name_net(metal, text, box)
        self.rect(f"{metal}_pin", box)

    def place(self, other: "Drawing", dx: float = 0.0, dy: float = 0.0, mirror_x: bool = False) -> None:
        """other's cell, flattened into this one, moved by (dx, dy) um; mirror_x flips it about x = 0 first."""
        shift = db.Trans(db.Vector(on_grid(dx, self.kit.GRID), on_grid(dy, self.kit.GRID)))
        trans = shift * db.Trans(db.Trans.M90) if mirror_x else shift
        source = other.cell
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            target = self.layout.layer(info.layer, info.datatype)
            for shape in source.shapes(index).each():
                if shape.is_text():
                    continue
                self.cell.shapes(target).insert(shape.polygon.transformed(trans) if shape.is_polygon() else shape.box.transformed(trans))

    def bbox(self) -> Box:
        box = self.cell.bbox()
        return Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))
