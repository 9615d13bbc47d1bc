"""NMOS of nf fingers; source and drain stripes alternate from the left, the source first."""

from __future__ import annotations

from ..layout import Box, Drawing
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, lengths, positive


def mos(kit, w: float, l: float, nf: int = 1, nets: dict | None = None, name: str = "mos",
        layout=None) -> Primitive:
    """An nf-finger NMOS with each finger w um wide and l um long, its diffusion's lower-left at (0, 0)."""
    w, l, nf = positive("w", w, kit), positive("l", l, kit), count("nf", nf)
    if w < kit.NFET_MIN["w"] or l < kit.NFET_MIN["l"]:
        raise SizeError(f"{name}: {kit.NFET} needs w >= {kit.NFET_MIN['w']} and l >= {kit.NFET_MIN['l']} um, not w={w:g} l={l:g}")
    nets = {"d": "D", "g": "G", "s": "S", "b": "B"} | (nets or {})
    geometry, drawing = kit.MOS, Drawing(kit, name, layout)
    sd = geometry["sd"]
    pitch = l + sd
    diff = drawing.rect("diff", Box(0, 0, round(nf * l + (nf + 1) * sd, 6), w))
    kit.mos_implant(drawing, diff)

    # gate fingers and the poly bar above the diffusion
    bar_y0 = round(w + geometry["gate_gap"], 6)
    bar_h = geometry["bar_h"]
    bar_x0, bar_x1 = sd, sd + (nf - 1) * pitch + l
    if bar_x1 - bar_x0 < bar_h:
        grow = round((bar_h - (bar_x1 - bar_x0)) / 2 + 0.0025, 2)
        bar_x0, bar_x1 = round(bar_x0 - grow, 6), round(bar_x1 + grow, 6)
    bar = Box(bar_x0, bar_y0, bar_x1, round(bar_y0 + bar_h, 6))
    for k in range(nf):
        x0 = round(sd + k * pitch, 6)
        drawing.rect("poly", Box(x0, -geometry["endcap"], round(x0 + l, 6), bar.y1))
    drawing.rect("poly", bar)
    gate = kit.gate_contacts(drawing, bar)

    # source and drain stripes
    stripes = []
    for k in range(nf + 1):
        x0 = round(k * pitch, 6)
        metal = kit.stripe_contacts(drawing, Box(x0, 0, round(x0 + sd, 6), w))
        stripes.append(("s" if k % 2 == 0 else "d", metal))

    circuit = Circuit(name, ["D", "G", "S", "B"])
    circuit.add(Device("M0", kit.NFET, [nets["d"], nets["g"], nets["s"], nets["b"]],
                       {"w": round(w * nf, 6), "l": l, kit.FINGERS: nf}, needs=("w", "l"), units=lengths(kit, "w", "l")))
    return Primitive(drawing, circuit, {"stripes": stripes, "gate": [("met1", gate)], "diff": [("diff", diff)]})
