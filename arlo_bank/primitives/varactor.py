"""MOS varactor array, and the varactor cell of one half-circuit."""

from __future__ import annotations

from ..layout import Box, Drawing, snap
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, positive, table_sizes
from .mim import plate_size, plate_vias
from .resistor import resistor
from .tap import substrate_tap

PORTS = ["TANK", "VTUNE", "VBIAS", "VSS"]
GATE_GAP = 0.30  # tap edge to the poly bar, so the bar's contacts clear licon.14
STRAP_MARGIN = 1.0  # the well strap sits this far inside each row's tap
BUS = 1.0  # width of the gate and well buses
CAPM_GAP = 1.2
TANK_STRIP = 2.0  # bottom plate left of the top plates, where the TANK pin sits
STACK_GAP = 1.5  # bottom plate to the gate's via stack (capm.2b asks 1.2)
TAP_H = 0.6


def varactor(kit, w: float, l: float, fingers: int, rows: int, nets: dict | None = None,
             name: str = "varactor_array", layout=None) -> Primitive:
    """rows x fingers gates of w by l um, each over an n+ tap in one n-well."""
    w, l = positive("w", w, kit), positive("l", l, kit)
    fingers, rows = count("fingers", fingers), count("rows", rows)
    r = kit.RULES
    if l < r["varac.1"] or w < r["varac.2"]:
        raise SizeError(f"{name}: {kit.VARACTOR} needs l >= {r['varac.1']} (varac.1) and w >= {r['varac.2']} um "
                        f"(varac.2), not l={l:g} w={w:g}")
    nets = {"gate": "G", "well": "W", "sub": "SUB"} | (nets or {})
    drawing = Drawing(kit, name, layout)
    stripe = round(2 * r["varac.4"] + r["licon.1"], 6)
    pitch = round(l + stripe, 6)
    bar_h = round(r["licon.1"] + 2 * r["licon.8a"], 6)
    row_pitch = round(w + 2 * GATE_GAP + bar_h, 6)
    width = round(fingers * l + (fingers + 1) * stripe, 6)

    # poly bars below, between and above the rows
    bars = []
    first, last = stripe, round(stripe + (fingers - 1) * pitch + l, 6)
    for b in range(rows + 1):
        y0 = round(b * row_pitch - GATE_GAP - bar_h, 6)
        bars.append(drawing.rect("poly", Box(first, y0, last, round(y0 + bar_h, 6))))
    for k in range(fingers):
        x0 = round(stripe + k * pitch, 6)
        drawing.rect("poly", Box(x0, bars[0].y0, round(x0 + l, 6), bars[-1].y1))

    # gate contacts along each bar, and the gate bus on the left
    bus_x0 = round(-BUS - 0.5, 6)
    for bar in bars:
        contacts = drawing.cuts("licon", bar, r["licon.8a"])
        drawing.rect("npc", Box(min(c.x0 for c in contacts), min(c.y0 for c in contacts),
                                max(c.x1 for c in contacts), max(c.y1 for c in contacts)).grown(r["licon.15"]))
        drawing.rect("li", bar)
        drawing.cuts("mcon", bar, 0.06)
        drawing.rect("met1", Box(bus_x0, bar.y0, bar.x1, bar.y1))
    gate_bus = drawing.rect("met1", Box(bus_x0, bars[0].y0, round(bus_x0 + BUS, 6), bars[-1].y1))

    # taps, their contact stripes and the well straps
    strap_x1 = round(width + 0.5 + BUS, 6)
    inset = min(STRAP_MARGIN, snap(w / 2 - 0.2, kit.GRID, up=False))
    for row in range(rows):
        y0 = round(row * row_pitch, 6)
        tap = drawing.rect("tap", Box(0, y0, width, round(y0 + w, 6)))
        strap = drawing.rect("met2", Box(0, round(y0 + inset, 6), strap_x1, round(y0 + w - inset, 6)))
        for k in range(fingers + 1):
            area = Box(round(k * pitch, 6), tap.y0, round(k * pitch + stripe, 6), tap.y1)
            cuts = drawing.cuts("licon", area, (r["varac.4"], r["licon.7"]))
            span = Box(cuts[0].x0, min(c.y0 for c in cuts), cuts[0].x1, max(c.y1 for c in cuts))
            li = drawing.rect("li", span.grown(0, r["li.5"]))
            mcons = drawing.cuts("mcon", li, 0.0)
            half = kit.MOS["m1_stripe"] / 2
            metal = drawing.rect("met1", Box(round(area.cx - half, 6), round(min(c.y0 for c in mcons) - r["m1.5"], 6),
                                             round(area.cx + half, 6), round(max(c.y1 for c in mcons) + r["m1.5"], 6)))
            drawing.cuts("via", Box(metal.x0, strap.y0, metal.x1, strap.y1), (0.055, 0.085))
    well_bus = drawing.rect("met2", Box(round(width + 0.5, 6), inset, strap_x1, round((rows - 1) * row_pitch + w - inset, 6)))

    # implant and well
    taps = Box(0, 0, width, round((rows - 1) * row_pitch + w, 6))
    drawing.rect("nsdm", taps.grown(r["nsd.5a"]))
    poly = Box(first, bars[0].y0, last, bars[-1].y1)
    drawing.rect("nwell", taps.grown(r["difftap.10"]).union(poly.grown(r["varac.5"])))

    # The third pin is the substrate, as Magic's extraction names it; the model puts only 0.15 fF there.
    circuit = Circuit(name, ["G", "W", "SUB"])
    circuit.add(Device("V0", kit.VARACTOR, [nets["gate"], nets["well"], nets["sub"]],
                       {"w": w, "l": l, "m": fingers * rows}, needs=("w", "l")))
    return Primitive(drawing, circuit, {"gate": [("met1", gate_bus)], "well": [("met2", well_bus)]})


def sizes_of(table: dict) -> dict:
    """The cell's sizes from the [varactor] table of designs/lc_core/<kit>.toml."""
    return table_sizes(table, "varactor", ("finger_w", "finger_l", "fingers", "rows", "coupling_side", "coupling_columns",
                                           "coupling_rows", "bias_l"))


def varactor_cell(kit, sizes: dict, name: str = "varactor") -> Primitive:
    """Coupling MIM from TANK to the gate VARG, the varactor from VARG to the well VTUNE, and a bias
    resistor from VARG to VBIAS."""
    sizes = sizes_of(sizes)
    margin, inset = kit.MIM_DRAW["margin"], kit.MIM_DRAW["inset"]
    side, _ = plate_size(kit, sizes["coupling_side"], sizes["coupling_side"], f"{name} coupling_side")
    columns, plate_rows = count("coupling_columns", sizes["coupling_columns"]), count("coupling_rows", sizes["coupling_rows"])
    bias_l = positive("bias_l", sizes["bias_l"], kit)
    top = Drawing(kit, name)

    # coupling MIM: top plates on one bottom plate, joined in metal 4
    x_capm = round(TANK_STRIP + margin, 6)
    plates = []
    for i in range(columns):
        for j in range(plate_rows):
            x0, y0 = round(x_capm + i * (side + CAPM_GAP), 6), round(margin + j * (side + CAPM_GAP), 6)
            plates.append(top.rect("capm", Box(x0, y0, round(x0 + side, 6), round(y0 + side, 6))))
            plate_vias(top, kit, plates[-1])
    capms = Box(plates[0].x0, plates[0].y0, plates[-1].x1, plates[-1].y1)
    bottom = top.rect("met3", Box(0, 0, round(capms.x1 + margin, 6), round(capms.y1 + margin, 6)))
    top.label("met3", "TANK", Box(0.2, round(bottom.cy - 1.0, 6), round(TANK_STRIP - 0.2, 6), round(bottom.cy + 1.0, 6)))
    plate_metal = top.rect("met4", capms.grown(-inset))

    # varactor array right of the MIM, its gate bus on a via stack to metal 4
    array = varactor(kit, sizes["finger_w"], sizes["finger_l"], sizes["fingers"], sizes["rows"], name="varactor_array")
    gate_bus = array.terminals["gate"][0][1]
    stack_x0 = round(bottom.x1 + STACK_GAP, 6)
    dx = round(stack_x0 - gate_bus.x0, 6)
    dy = round(snap(bottom.cy - array.drawing.bbox().cy, kit.GRID), 6)
    top.place(array.drawing, dx, dy)
    gate = gate_bus.moved(dx, dy)
    stack = Box(gate.x0, round(bottom.cy - 2.0, 6), gate.x1, round(bottom.cy + 2.0, 6))
    top.stack("met1", "met4", stack)
    top.rect("met4", Box(plate_metal.x1 - 1.0, stack.y0, stack.x1, stack.y1))
    top.name_net("met1", "VARG", Box(gate.x0, round(gate.y1 - 2.0, 6), gate.x1, round(gate.y1 - 1.0, 6)))
    well = array.terminals["well"][0][1].moved(dx, dy)
    top.label("met2", "VTUNE", Box(well.x0, round(well.cy - 1.0, 6), well.x1, round(well.cy + 1.0, 6)))

    # bias resistor below the gate bus, its top head up to the bus
    nwell = top.region("nwell").bbox()
    res = resistor(kit, bias_l, 1, name="bias")
    head = res.terminals["r1"][0][1]
    res_top = round(nwell.bottom / 1000 - 2.0, 6)
    x_res = round(snap(gate.cx - head.cx, kit.GRID), 6)
    y_res = round(res_top - res.drawing.bbox().y1, 6)
    top.place(res.drawing, x_res, y_res)
    upper = head.moved(x_res, y_res)
    top.rect("met1", Box(upper.x0, upper.y0, upper.x1, gate.y0 + 0.5))
    lower = res.terminals["r0"][0][1].moved(x_res, y_res)
    pad = top.rect("met1", Box(round(lower.x0 - 0.5, 6), lower.y0, round(lower.x1 + 0.5, 6), lower.y1))
    top.label("met1", "VBIAS", pad)

    # substrate tap below all
    floor = min(top.bbox().y0, bottom.y0)
    tap = Box(0, round(floor - 1.5 - TAP_H, 6), round(top.bbox().x1, 6), round(floor - 1.5, 6))
    vss = substrate_tap(top, tap)
    top.label("met1", "VSS", Box(round(snap(tap.cx, kit.GRID) - 0.5, 6), vss.y0, round(snap(tap.cx, kit.GRID) + 0.5, 6), vss.y1))

    circuit = Circuit(name, list(PORTS))
    circuit.add(Device("CC", kit.MIM, ["VARG", "TANK"], {"w": side, "l": side, "m": columns * plate_rows}, needs=("w", "l")))
    varactor_device = array.circuit.devices[0]
    circuit.add(Device("CV", kit.VARACTOR, ["VARG", "VTUNE", "VSS"], dict(varactor_device.params), needs=("w", "l")))
    circuit.add(Device("RB", res.circuit.devices[0].model, ["VARG", "VBIAS", "VSS"], {"l": bias_l}, needs=("l",)))
    return Primitive(top, circuit, {})

