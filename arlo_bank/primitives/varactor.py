"""MOS varactor arrays, and the varactor cell of one half-circuit."""

from __future__ import annotations

from ..layout import Box, Drawing, snap
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, lengths, positive, table_sizes
from .mim import plate_size, plate_vias
from .mos import mos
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
ROW_TAP_GAP, ROW_TAP_H = 0.5, 0.4  # a row's substrate tap below its diffusion
ROW_GAP = 0.5  # gate bar to the next row's tap
STRAP_H = 1.0  # metal-2 strap across a row's stripes


def varactor(kit, w: float, l: float, fingers: int, rows: int, nets: dict | None = None,
             name: str = "varactor_array", layout=None) -> Primitive:
    """rows x fingers gates of w by l um, each over an n+ tap in one n-well."""
    w, l = positive("w", w, kit), positive("l", l, kit)
    fingers, rows = count("fingers", fingers), count("rows", rows)
    r = kit.RULES
    if l < r["varac.1"] or w < r["varac.2"]:
        raise SizeError(f"{name}: {kit.VARACTOR} needs l >= {r['varac.1']} (varac.1) and w >= {r['varac.2']} um "
                        f"(varac.2), not l={l:g} w={w:g}")
    nets = {"gate": "G", "tune": "W", "sub": "SUB"} | (nets or {})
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
    circuit.add(Device("V0", kit.VARACTOR, [nets["gate"], nets["tune"], nets["sub"]],
                       {"w": w, "l": l, "m": fingers * rows}, needs=("w", "l")))
    return Primitive(drawing, circuit, {"gate": [("met1", gate_bus)], "tune": [("met2", well_bus)]})


def nmos_varactor(kit, w: float, l: float, fingers: int, rows: int, nets: dict | None = None,
                  name: str = "varactor_array", layout=None) -> Primitive:
    """rows of an NMOS of fingers gates, w by l um each, its sources and drains tied; a substrate tap under each row."""
    fingers, rows = count("fingers", fingers), count("rows", rows)
    row = mos(kit, w, l, fingers, name="varactor_row")
    nets = {"gate": "G", "tune": "T", "sub": "SUB"} | (nets or {})
    drawing = Drawing(kit, name, layout)
    bar = row.terminals["gate"][0][1]
    width = row.terminals["diff"][0][1].x1
    pitch = round(bar.y1 + ROW_GAP + ROW_TAP_GAP + ROW_TAP_H, 6)
    bus = max(BUS, kit.WIDTH[kit.MIM_DRAW["top"]])  # the gate bus carries the stack up to the plates' metal
    gate_x0 = round(-0.5 - bus, 6)
    tune_x0 = round(width + 0.5, 6)
    strap_y0 = round(snap(w / 2 - STRAP_H / 2, kit.GRID), 6)
    top_y = round((rows - 1) * pitch + bar.y1, 6)
    for k in range(rows):
        y0 = round(k * pitch, 6)
        drawing.place(row.drawing, 0, y0)
        drawing.rect("met1", Box(gate_x0, round(y0 + bar.y0, 6), bar.x0, round(y0 + bar.y1, 6)))
        strap = drawing.rect("met2", Box(0, round(y0 + strap_y0, 6), round(tune_x0 + BUS, 6), round(y0 + strap_y0 + STRAP_H, 6)))
        for _, stripe in row.terminals["stripes"]:
            drawing.cuts("via", Box(stripe.x0, strap.y0, stripe.x1, strap.y1), kit.VIAS["via"]["below"][1])
        tap = Box(0, round(y0 - ROW_TAP_GAP - ROW_TAP_H, 6), width, round(y0 - ROW_TAP_GAP, 6))
        metal = substrate_tap(drawing, tap)
        drawing.rect("met1", Box(metal.x1, metal.y0, round(tune_x0 + BUS, 6), metal.y1))
    bottom = round(-ROW_TAP_GAP - ROW_TAP_H, 6)
    gate_bus = drawing.rect("met1", Box(gate_x0, bar.y0, round(gate_x0 + bus, 6), top_y))
    tune_bus = drawing.rect("met2", Box(tune_x0, strap_y0, round(tune_x0 + BUS, 6), round((rows - 1) * pitch + strap_y0 + STRAP_H, 6)))
    vss_bus = drawing.rect("met1", Box(tune_x0, bottom, round(tune_x0 + BUS, 6), round((rows - 1) * pitch - ROW_TAP_GAP, 6)))

    circuit = Circuit(name, ["G", "T", "SUB"])
    circuit.add(Device("V0", kit.NFET, [nets["tune"], nets["gate"], nets["tune"], nets["sub"]],
                       {"w": round(w * fingers * rows, 6), "l": l, kit.FINGERS: fingers * rows}, needs=("w", "l"),
                       units=lengths(kit, "w", "l")))
    return Primitive(drawing, circuit, {"gate": [("met1", gate_bus)], "tune": [("met2", tune_bus)], "sub": [("met1", vss_bus)]})


def sizes_of(table: dict) -> dict:
    """The cell's sizes from the [varactor] table of the design; bias_segments and bias_w are
    one segment and the kit's bias width where the table has none."""
    sizes = table_sizes(table, "varactor", ("finger_w", "finger_l", "fingers", "rows", "coupling_side", "coupling_columns",
                                            "coupling_rows", "bias_l"))
    return sizes | {key: table[key] for key in ("bias_segments", "bias_w") if key in table}


def varactor_array(kit, sizes: dict, nets: dict) -> Primitive:
    """The kit's varactor: cap_var_lvt gates over n+ taps in an n-well, or its NMOS with source and drain tied."""
    if kit.VARACTOR == kit.NFET:
        return nmos_varactor(kit, sizes["finger_w"], sizes["finger_l"], sizes["fingers"], sizes["rows"], nets)
    return varactor(kit, sizes["finger_w"], sizes["finger_l"], sizes["fingers"], sizes["rows"], nets)


def varactor_cell(kit, sizes: dict, name: str = "varactor") -> Primitive:
    """Coupling MIM from TANK to the gate VARG, the varactor from VARG to VTUNE, and a bias resistor from VARG
    to VBIAS."""
    sizes = sizes_of(sizes)
    draw = kit.MIM_DRAW
    margin, inset, bottom_metal, top_metal = draw["margin"], draw["inset"], draw["bottom"], draw["top"]
    side, _ = plate_size(kit, sizes["coupling_side"], sizes["coupling_side"], f"{name} coupling_side")
    columns, plate_rows = count("coupling_columns", sizes["coupling_columns"]), count("coupling_rows", sizes["coupling_rows"])
    bias_l = positive("bias_l", sizes["bias_l"], kit)
    segments = count("bias_segments", sizes.get("bias_segments", 1))
    if segments % 2 == 0:
        raise SizeError("bias_segments must be odd, so that the bias resistor's ends lie at its top and bottom")
    res_w = positive("bias_w", sizes.get("bias_w", kit.BAND["res_w"]), kit)
    res_pitch = round(max(kit.BAND["res_pitch"], res_w + kit.RESISTOR["least_gap"]), 6)
    top = Drawing(kit, name)

    # coupling MIM: top plates on one bottom plate, joined in the metal above
    x_capm = round(TANK_STRIP + margin, 6)
    plates = []
    for i in range(columns):
        for j in range(plate_rows):
            x0, y0 = round(x_capm + i * (side + CAPM_GAP), 6), round(margin + j * (side + CAPM_GAP), 6)
            plates.append(top.rect(draw["plate"], Box(x0, y0, round(x0 + side, 6), round(y0 + side, 6))))
            plate_vias(top, kit, plates[-1])
    capms = Box(plates[0].x0, plates[0].y0, plates[-1].x1, plates[-1].y1)
    bottom = top.rect(bottom_metal, Box(0, 0, round(capms.x1 + margin, 6), round(capms.y1 + margin, 6)))
    top.label(bottom_metal, "TANK", Box(0.2, round(bottom.cy - 1.0, 6), round(TANK_STRIP - 0.2, 6), round(bottom.cy + 1.0, 6)))
    plate_metal = top.rect(top_metal, capms.grown(-inset))

    # varactor array right of the MIM, its gate bus on a via stack to the plates' metal
    array = varactor_array(kit, sizes, {"gate": "VARG", "tune": "VTUNE", "sub": "VSS"})
    gate_bus = array.terminals["gate"][0][1]
    stack_x0 = round(bottom.x1 + STACK_GAP, 6)
    dx = round(stack_x0 - gate_bus.x0, 6)
    dy = round(snap(bottom.cy - array.drawing.bbox().cy, kit.GRID), 6)
    top.place(array.drawing, dx, dy)
    gate = gate_bus.moved(dx, dy)
    stack = Box(gate.x0, round(bottom.cy - 2.0, 6), gate.x1, round(bottom.cy + 2.0, 6))
    top.stack("met1", top_metal, stack)
    top.rect(top_metal, Box(plate_metal.x1 - 1.0, stack.y0, stack.x1, stack.y1))
    top.name_net("met1", "VARG", Box(gate.x0, round(gate.y1 - 2.0, 6), gate.x1, round(gate.y1 - 1.0, 6)))
    tune = array.terminals["tune"][0][1].moved(dx, dy)
    top.label("met2", "VTUNE", Box(tune.x0, round(tune.cy - 1.0, 6), tune.x1, round(tune.cy + 1.0, 6)))

    # bias resistor below the array, its top head up to the gate bus; a string runs right from there
    floor = round(array.drawing.bbox().y0 + dy, 6)
    res = resistor(kit, bias_l, segments, res_w, res_pitch, name="bias")
    mirror = segments > 1
    head, foot = (box if not mirror else Box(-box.x1, box.y0, -box.x0, box.y1)
                  for box in (res.terminals["r1"][0][1], res.terminals["r0"][0][1]))
    x_res = round(snap(gate.cx - head.cx, kit.GRID), 6)
    y_res = round(floor - 2.0 - res.drawing.bbox().y1, 6)
    top.place(res.drawing, x_res, y_res, mirror_x=mirror)
    upper = head.moved(x_res, y_res)
    top.rect("met1", Box(upper.x0, upper.y0, upper.x1, gate.y0 + 0.5))
    lower = foot.moved(x_res, y_res)
    pad = top.rect("met1", Box(round(lower.x0 - 0.5, 6), lower.y0, round(lower.x1 + 0.5, 6), lower.y1))
    top.label("met1", "VBIAS", pad)

    # substrate tap below all, joined to the array's own taps where it has them
    floor = min(top.bbox().y0, bottom.y0)
    tap = Box(0, round(floor - 1.5 - TAP_H, 6), round(top.bbox().x1, 6), round(floor - 1.5, 6))
    vss = substrate_tap(top, tap)
    top.label("met1", "VSS", Box(round(snap(tap.cx, kit.GRID) - 0.5, 6), vss.y0, round(snap(tap.cx, kit.GRID) + 0.5, 6), vss.y1))
    if "sub" in array.terminals:
        sub = array.terminals["sub"][0][1].moved(dx, dy)
        top.rect("met1", Box(sub.x0, vss.y0, sub.x1, sub.y1))

    units = lengths(kit, "w", "l")
    circuit = Circuit(name, list(PORTS))
    circuit.add(Device("CC", kit.MIM, ["VARG", "TANK"], {"w": side, "l": side, "m": columns * plate_rows}, needs=("w", "l"),
                       units=units))
    device = array.circuit.devices[0]
    circuit.add(Device("CV", device.model, list(device.nets), dict(device.params), needs=device.needs, units=device.units))
    for resistor_device in kit.resistor_devices("RB", res.circuit.devices[0].model, bias_l, segments, res_w, ["VARG", "VBIAS", "VSS"]):
        circuit.add(resistor_device)
    return Primitive(top, circuit, {})
