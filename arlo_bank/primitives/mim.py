"""mim: a metal-insulator-metal capacitor (cap_mim_m3_1 on SKY130).

The top plate (capm) is w by l um with its lower-left at (0, 0); the bottom plate is metal 3 around it
(capm.3), and the top plate is reached from metal 4 through a via-3 array (capm.4, m4.3).
"""

from __future__ import annotations

from ..layout import Box, Drawing
from ..netlist import Circuit, Device
from . import Primitive, SizeError, positive

BOTTOM_MARGIN = 0.2  # metal 3 around the top plate (capm.3 asks 0.14)
M4_INSET = 0.195  # metal 4 inside the top plate's edge
VIA_PITCH = 0.8  # via-3 pitch over the top plate


def mim(kit, w: float, l: float, nets: dict | None = None, name: str = "mim", layout=None) -> Primitive:
    w, l = plate_size(kit, w, l, name)
    nets = {"top": "TOP", "bottom": "BOT"} | (nets or {})
    drawing = Drawing(kit, name, layout)
    top = drawing.rect("capm", Box(0, 0, w, l))
    bottom = drawing.rect("met3", top.grown(BOTTOM_MARGIN))
    metal4 = drawing.rect("met4", top.grown(-M4_INSET))
    plate_vias(drawing, kit, top)
    circuit = Circuit(name, ["TOP", "BOT"])
    circuit.add(Device("C0", kit.MIM, [nets["top"], nets["bottom"]], {"w": w, "l": l}, needs=("w", "l")))
    return Primitive(drawing, circuit, {"top": [("met4", metal4)], "bottom": [("met3", bottom)]})


def plate_size(kit, w, l, name: str = "mim") -> tuple:
    """(w, l) of a top plate, each positive, on the grid and within the kit's plate sizes."""
    w, l = positive("w", w, kit), positive("l", l, kit)
    low, high = kit.MIM_LIMITS["min"], kit.MIM_LIMITS["max"]
    if not (low <= w <= high and low <= l <= high):
        raise SizeError(f"{name}: a {kit.MIM} plate is {low:g} to {high:g} um on a side, not {w:g} x {l:g}")
    return w, l


def plate_vias(drawing, kit, plate: Box) -> None:
    """The via-3 array that joins a top plate (capm box) to its metal 4."""
    size = kit.VIAS["via3"]["size"]
    inner = plate.grown(-M4_INSET - kit.RULES["m4.3"])
    nx, ny = int((inner.w - size) // VIA_PITCH) + 1, int((inner.h - size) // VIA_PITCH) + 1
    x0 = round(inner.cx - ((nx - 1) * VIA_PITCH + size) / 2, 2)
    y0 = round(inner.cy - ((ny - 1) * VIA_PITCH + size) / 2, 2)
    for i in range(nx):
        for j in range(ny):
            x, y = round(x0 + i * VIA_PITCH, 6), round(y0 + j * VIA_PITCH, 6)
            drawing.rect("via3", Box(x, y, round(x + size, 6), round(y + size, 6)))
