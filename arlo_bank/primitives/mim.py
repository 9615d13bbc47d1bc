"""MIM capacitor: the top plate w by l um from (0, 0), the bottom plate's metal around it."""

from __future__ import annotations

from ..layout import Box, Drawing
from ..netlist import Circuit, Device
from . import Primitive, SizeError, lengths, positive


def mim(kit, w: float, l: float, nets: dict | None = None, name: str = "mim", layout=None) -> Primitive:
    w, l = plate_size(kit, w, l, name)
    nets = {"top": "TOP", "bottom": "BOT"} | (nets or {})
    draw = kit.MIM_DRAW
    drawing = Drawing(kit, name, layout)
    top = drawing.rect(draw["plate"], Box(0, 0, w, l))
    bottom = drawing.rect(draw["bottom"], top.grown(draw["margin"]))
    top_metal = drawing.rect(draw["top"], top.grown(-draw["inset"]))
    plate_vias(drawing, kit, top)
    circuit = Circuit(name, ["TOP", "BOT"])
    circuit.add(Device("C0", kit.MIM, [nets["top"], nets["bottom"]], {"w": w, "l": l}, needs=("w", "l"),
                       units=lengths(kit, "w", "l")))
    return Primitive(drawing, circuit, {"top": [(draw["top"], top_metal)], "bottom": [(draw["bottom"], bottom)]})


def plate_size(kit, w, l, name: str = "mim") -> tuple:
    """(w, l) of a top plate, each positive, on the grid and within the kit's plate sizes."""
    w, l = positive("w", w, kit), positive("l", l, kit)
    low, high = kit.MIM_LIMITS["min"], kit.MIM_LIMITS["max"]
    if not (low <= w <= high and low <= l <= high):
        raise SizeError(f"{name}: a {kit.MIM} plate is {low:g} to {high:g} um on a side, not {w:g} x {l:g}")
    return w, l


def plate_vias(drawing, kit, plate: Box) -> None:
    """The via array that joins a top plate to the metal above it."""
    draw = kit.MIM_DRAW
    size, pitch = kit.VIAS[draw["via"]]["size"], draw["via_pitch"]
    inner = plate.grown(-draw["inset"] - draw["via_inset"])
    nx, ny = int((inner.w - size) // pitch) + 1, int((inner.h - size) // pitch) + 1
    x0 = round(inner.cx - ((nx - 1) * pitch + size) / 2, 2)
    y0 = round(inner.cy - ((ny - 1) * pitch + size) / 2, 2)
    for i in range(nx):
        for j in range(ny):
            x, y = round(x0 + i * pitch, 6), round(y0 + j * pitch, 6)
            drawing.rect(draw["via"], Box(x, y, round(x + size, 6), round(y + size, 6)))
