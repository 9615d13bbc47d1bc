"""Poly resistor in straight segments in series, drawn by the kit's own rules."""

from __future__ import annotations

from ..layout import Drawing
from ..netlist import Circuit
from . import Primitive, SizeError, count, positive


def resistor(kit, l: float, segments: int = 1, w: float = 0.35, pitch: float = 0.8, nets: dict | None = None,
             name: str = "resistor", layout=None) -> Primitive:
    """segments of l um each; segment k's lower-left poly corner at (k * pitch, 0), its ends in metal 1."""
    l, segments, pitch = positive("l", l, kit), count("segments", segments), positive("pitch", pitch, kit)
    model, problem = kit.resistor_model(w)
    if problem:
        raise SizeError(f"{name}: {problem}")
    least = kit.RESISTOR["least_gap"]
    if pitch < w + least:
        raise SizeError(f"{name}: a pitch of {pitch:g} um leaves under {least:g} um between segments")
    nets = {"r0": "R0", "r1": "R1", "sub": "SUB"} | (nets or {})
    drawing = Drawing(kit, name, layout)
    polys, ends = kit.poly_resistor(drawing, l, segments, w, pitch)
    circuit = Circuit(name, ["R0", "R1", "SUB"])
    for device in kit.resistor_devices("R0", model, l, segments, w, [nets["r0"], nets["r1"], nets["sub"]]):
        circuit.add(device)
    return Primitive(drawing, circuit, {"r0": [("met1", ends[0])], "r1": [("met1", ends[1])], "polys": polys})
