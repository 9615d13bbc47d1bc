"""mos: an NMOS of nf fingers, drawn with the kit's own layers.

Diffusion runs along x, gate fingers along y. Source and drain stripes alternate from the left, the
source first: stripe k is the source where k is even. Each stripe carries contacts, local interconnect
and a metal-1 stripe; the fingers meet in a poly bar above the diffusion that carries the gate contact
and a metal-1 bar. The body is the substrate: the cell that places a mos draws its taps.
"""

from __future__ import annotations

from ..layout import Box, Drawing
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, positive

SD = 0.36  # source/drain stripe width: contact 0.17 plus 0.095 to each gate (licon.11 asks 0.055)
M1_STRIPE = 0.26  # metal-1 stripe: a via's 0.15 with 0.055 each side (via.4a)
GATE_GAP = 0.30  # diffusion top to the poly bar: beyond poly.4 and licon.14


def mos(kit, w: float, l: float, nf: int = 1, nets: dict | None = None, name: str = "mos",
        layout=None) -> Primitive:
    """An nf-finger NMOS with each finger w um wide and l um long, its diffusion's lower-left at (0, 0)."""
    w, l, nf = positive("w", w, kit), positive("l", l, kit), count("nf", nf)
    if w < kit.NFET_MIN["w"] or l < kit.NFET_MIN["l"]:
        raise SizeError(f"{name}: {kit.NFET} needs w >= {kit.NFET_MIN['w']} and l >= {kit.NFET_MIN['l']} um, not w={w:g} l={l:g}")
    nets = {"d": "D", "g": "G", "s": "S", "b": "B"} | (nets or {})
    r, drawing = kit.RULES, Drawing(kit, name, layout)
    pitch = l + SD
    diff = drawing.rect("diff", Box(0, 0, nf * l + (nf + 1) * SD, w))
    drawing.rect("nsdm", diff.grown(max(r["nsd.5a"], (r["nsdm.2"] - min(diff.w, diff.h)) / 2 + 0.005)))

    # Gate fingers and the poly bar above the diffusion.
    bar_y0 = round(w + GATE_GAP, 6)
    bar_h = r["licon.1"] + 2 * r["licon.8a"]
    bar_x0, bar_x1 = SD, SD + (nf - 1) * pitch + l
    if bar_x1 - bar_x0 < bar_h:
        grow = round((bar_h - (bar_x1 - bar_x0)) / 2 + 0.0025, 2)
        bar_x0, bar_x1 = round(bar_x0 - grow, 6), round(bar_x1 + grow, 6)
    bar = Box(bar_x0, bar_y0, bar_x1, round(bar_y0 + bar_h, 6))
    for k in range(nf):
        x0 = round(SD + k * pitch, 6)
        drawing.rect("poly", Box(x0, -r["poly.7"], round(x0 + l, 6), bar.y1))
    drawing.rect("poly", bar)
    contacts = drawing.cuts("licon", bar, r["licon.8a"])
    drawing.rect("npc", Box(min(c.x0 for c in contacts), min(c.y0 for c in contacts),
                            max(c.x1 for c in contacts), max(c.y1 for c in contacts)).grown(r["licon.15"]))
    drawing.rect("li", bar)
    drawing.cuts("mcon", bar, 0.06)
    gate = drawing.rect("met1", bar)

    # Source and drain stripes.
    stripes = []
    for k in range(nf + 1):
        x0 = round(k * pitch, 6)
        area = Box(x0, 0, round(x0 + SD, 6), w)
        cuts = drawing.cuts("licon", area, r["licon.5c"])
        span = Box(cuts[0].x0, min(c.y0 for c in cuts), cuts[0].x1, max(c.y1 for c in cuts))
        li = drawing.rect("li", span.grown(0, r["li.5"]))
        mcons = drawing.cuts("mcon", Box(li.x0, li.y0, li.x1, li.y1), 0.0)
        top, bottom = max(c.y1 for c in mcons), min(c.y0 for c in mcons)
        half = M1_STRIPE / 2
        metal = drawing.rect("met1", Box(round(area.cx - half, 6), round(bottom - r["m1.5"], 6),
                                         round(area.cx + half, 6), round(top + r["m1.5"], 6)))
        stripes.append(("s" if k % 2 == 0 else "d", metal))

    circuit = Circuit(name, ["D", "G", "S", "B"])
    circuit.add(Device("M0", kit.NFET, [nets["d"], nets["g"], nets["s"], nets["b"]],
                       {"w": round(w * nf, 6), "l": l, "nf": nf}, needs=("w", "l")))
    return Primitive(drawing, circuit, {"stripes": stripes, "gate": [("met1", gate)], "diff": [("diff", diff)]})
