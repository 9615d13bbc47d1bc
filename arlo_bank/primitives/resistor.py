"""resistor: an extra-high-sheet poly resistor (res_xhigh_po on SKY130), in straight segments in series.

Each segment is a vertical poly stripe of the kit's fixed width, its body l um long between two heads
that carry a 0.19 by 2.0 um contact (licon.1b, licon.1c). Neighbouring segments are joined head to head
in local interconnect, alternately at the top and the bottom, so the resistor is one series string; its
two ends carry metal 1. The segment's lower-left poly corner is at (k * pitch, 0).
"""

from __future__ import annotations

from ..layout import Box, Drawing
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, positive

HEAD = 2.08  # poly from the body's end to the poly's end: the contact's 2.0 and 0.08 beyond it
LI_OVER = 0.08  # local interconnect beyond the head contact, towards the body (li.5)
NPC_OVER, URPM_OVER_X, URPM_OVER_Y = 0.095, 0.46, 0.2
MCON_PITCH = 0.36
M1_HALF = 0.125


def resistor(kit, l: float, segments: int = 1, w: float = 0.35, pitch: float = 0.8, nets: dict | None = None,
             name: str = "resistor", layout=None) -> Primitive:
    l, segments, pitch = positive("l", l, kit), count("segments", segments), positive("pitch", pitch, kit)
    if w not in kit.XHIGH_PO_WIDTHS:
        raise SizeError(f"{name}: the kit's res_xhigh_po comes in widths {sorted(kit.XHIGH_PO_WIDTHS)} um, not {w!r}")
    if pitch < w + 0.45:
        raise SizeError(f"{name}: a pitch of {pitch:g} um leaves under 0.45 um between segments")
    nets = {"r0": "R0", "r1": "R1", "sub": "SUB"} | (nets or {})
    drawing = Drawing(kit, name, layout)
    length = round(l + 2 * HEAD, 6)
    polys, heads = [], []
    for k in range(segments):
        x0 = round(k * pitch, 6)
        poly = drawing.rect("poly", Box(x0, 0, round(x0 + w, 6), length))
        polys.append(poly)
        drawing.rect("polyres", Box(x0, HEAD, poly.x1, round(length - HEAD, 6)))
        pair = []
        for y0 in (0.0, round(length - HEAD, 6)):  # the bottom head, then the top head
            contact_y0 = y0 + 0.08 if y0 == 0 else y0
            cx = round(x0 + w / 2, 6)
            half = kit.RULES["licon.1b"] / 2
            drawing.rect("licon", Box(round(cx - half, 6), round(contact_y0, 6), round(cx + half, 6), round(contact_y0 + 2.0, 6)))
            li = Box(x0, round(contact_y0 - LI_OVER, 6), poly.x1, round(contact_y0 + 2.0 + LI_OVER, 6))
            drawing.rect("li", li)
            pair.append(li)
        heads.append(pair)
    whole = Box(polys[0].x0, 0, polys[-1].x1, length)
    drawing.rect("npc", whole.grown(NPC_OVER))
    drawing.rect("psdm", whole.grown(kit.RULES["rpm.4"]))
    drawing.rect("urpm", Box(whole.x0 - URPM_OVER_X, -URPM_OVER_Y, whole.x1 + URPM_OVER_X, length + URPM_OVER_Y))
    # The series string: segment k joins k + 1 at the top where k is even, at the bottom where k is odd.
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        drawing.rect("li", Box(a.x0, a.y0, b.x1, a.y1))
    ends = [heads[0][0], heads[-1][0 if segments % 2 == 0 else 1]]
    terminals = []
    for li in ends:
        mcons = []
        for j in range(6):
            y = round(li.y0 + 0.095 + j * MCON_PITCH, 6)
            mcons.append(drawing.rect("mcon", Box(round(li.cx - 0.085, 6), y, round(li.cx + 0.085, 6), round(y + 0.17, 6))))
        terminals.append(drawing.rect("met1", Box(round(li.cx - M1_HALF, 6), round(mcons[0].y0 - 0.065, 6),
                                                  round(li.cx + M1_HALF, 6), round(mcons[-1].y1 + 0.065, 6))))
    model = kit.XHIGH_PO_WIDTHS[w]
    circuit = Circuit(name, ["R0", "R1", "SUB"])
    circuit.add(Device("R0", model, [nets["r0"], nets["r1"], nets["sub"]], {"l": round(l * segments, 6)}, needs=("l",)))
    return Primitive(drawing, circuit, {"r0": [("met1", terminals[0])], "r1": [("met1", terminals[1])], "polys": polys})
