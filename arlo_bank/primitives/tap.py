"""Substrate taps: a contacted p+ tap bar, and a closed guard ring of them."""

from __future__ import annotations

from ..layout import Box, Drawing, snap
from ..netlist import Circuit
from . import Primitive, SizeError, positive

def substrate_tap(drawing: Drawing, box: Box, vertical: bool = False, corners: bool = True) -> Box:
    """Tap, p+ implant, contacts and metal 1 over box; the metal-1 box. A vertical bar's contacts run along
    y; corners=False keeps them clear of the bar's two ends, where other bars meet it."""
    kit = drawing.kit
    implant, enclosure = kit.TAP_IMPLANT
    drawing.rect("tap", box)
    drawing.rect(implant, box.grown(enclosure))
    return kit.tap_contacts(drawing, box, vertical, corners)


def guard_ring(kit, inner: Box, width: float = 0.6, net: str = "VSS", name: str = "guard_ring", layout=None) -> Primitive:
    """A closed p+ tap ring of the given width around inner, contacted and strapped in metal 1 all round."""
    width = positive("width", width, kit)
    for value in (inner.x0, inner.y0, inner.x1, inner.y1):
        if abs(snap(value, kit.GRID) - value) > 1e-9:
            raise SizeError(f"{name}: the enclosed box {inner} is off the kit's {kit.GRID:g} um grid")
    cut = kit.TAP_CUT
    if min(inner.w, inner.h) < 2 * cut["end"] + cut["size"]:
        raise SizeError(f"{name}: the enclosed box {inner} is too small for a contact on each side")
    if width < 2 * cut["side"] + cut["size"]:
        raise SizeError(f"{name}: a ring {width:g} um wide can't hold a contact")
    drawing = Drawing(kit, name, layout)
    outer = inner.grown(width)

    # top and bottom bars over the corners, sides between them
    bottom = substrate_tap(drawing, Box(outer.x0, outer.y0, outer.x1, inner.y0))
    top = substrate_tap(drawing, Box(outer.x0, inner.y1, outer.x1, outer.y1))
    left = substrate_tap(drawing, Box(outer.x0, inner.y0, inner.x0, inner.y1), vertical=True, corners=False)
    right = substrate_tap(drawing, Box(inner.x1, inner.y0, outer.x1, inner.y1), vertical=True, corners=False)
    sides = {"bottom": bottom, "top": top, "left": left, "right": right}
    return Primitive(drawing, Circuit(name, [net]), {side: [("met1", box)] for side, box in sides.items()})
