"""AC-coupled NMOS cross-coupled pair with end dummies, inside a substrate guard ring."""

from __future__ import annotations

from ..layout import Box, Drawing, snap
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, lengths, positive, table_sizes
from .mim import plate_size, plate_vias
from .resistor import resistor
from .tap import guard_ring

PORTS = ["P", "N", "TAIL", "VG", "VSS"]
GATE_GAP = 0.4  # diffusion edge to a gate bar: the other device's poly end-caps stay poly.2 clear of it
STRAP_H = 0.8
RING_GAP = 0.7  # gate bars and dummy pads to the ring's inner edge
RING_WIDTH = 0.6
PAD_X = 0.7  # a dummy's gate pad reaches this far beyond the diffusion
STACK = 1.0
STACK_GAP = 1.5  # bottom plate to the gate's via stack (capm.2b asks 1.2)
TAB = 1.0  # tab on each bottom plate where its drain strap climbs to the plate's metal
RES_GAP = 0.5
FINGER_STEP = 4  # each device's fingers: two-finger units in ABBA order
VG_BUS = 0.6


def sizes_of(table: dict) -> dict:
    """The pair's sizes from the [cross_pair] table of the design; bias_segments and bias_w are
    one segment and the kit's bias width where the table has none."""
    sizes = table_sizes(table, "cross_pair", ("finger_w", "finger_l", "fingers", "coupling_side", "bias_l"))
    return sizes | {key: table[key] for key in ("bias_segments", "bias_w") if key in table}


def finger_order(fingers: int) -> list:
    """Device of each gate, left to right: a dummy at each end, and two-finger units of A and B in ABBA order,
    so that both devices share one centroid."""
    units = "ABBA" * (fingers // 4)
    return ["dummy", *(device for unit in units for device in (unit, unit)), "dummy"]


def stripe_nets(order: list) -> list:
    """Net of each source/drain stripe: TAIL outside each unit and at both ends, the unit's drain inside it."""
    nets = ["TAIL"]
    for k, device in enumerate(order):
        paired = 0 < k < len(order) - 1 and order[k + 1] == device and (k - 1) % 2 == 0
        nets.append({"A": "P", "B": "N"}[device] if paired else "TAIL")
    return nets


def cross_pair(kit, sizes: dict, name: str = "cross_pair") -> Primitive:
    sizes = sizes_of(sizes)
    draw, geometry = kit.MIM_DRAW, kit.MOS
    sd, margin, inset = geometry["sd"], draw["margin"], draw["inset"]
    bottom_metal, top_metal = draw["bottom"], draw["top"]
    wf, l = positive("finger_w", sizes["finger_w"], kit), positive("finger_l", sizes["finger_l"], kit)
    fingers = count("fingers", sizes["fingers"])
    if fingers % FINGER_STEP:
        raise SizeError(f"fingers must be a multiple of {FINGER_STEP}: each device is drawn as two-finger units in ABBA order")
    if wf < kit.NFET_MIN["w"] or l < kit.NFET_MIN["l"]:
        raise SizeError(f"{name}: {kit.NFET} needs w >= {kit.NFET_MIN['w']} and l >= {kit.NFET_MIN['l']} um, not w={wf:g} l={l:g}")
    if wf < 3 * STRAP_H + 4 * 0.3:
        raise SizeError(f"finger_w must be at least {3 * STRAP_H + 1.2:g} um to carry the P, TAIL and N straps")
    side, _ = plate_size(kit, sizes["coupling_side"], sizes["coupling_side"], f"{name} coupling_side")
    bias_l = positive("bias_l", sizes["bias_l"], kit)
    segments = count("bias_segments", sizes.get("bias_segments", 1))
    if segments % 2 == 0:
        raise SizeError("bias_segments must be odd, so that each bias resistor's ends lie at its top and bottom")
    res_w = positive("bias_w", sizes.get("bias_w", kit.BAND["res_w"]), kit)
    res_pitch = round(max(kit.BAND["res_pitch"], res_w + kit.RESISTOR["least_gap"]), 6)
    stack_side = max(STACK, kit.WIDTH[top_metal])
    via_enclosure = kit.VIAS["via"]["below"]
    top = Drawing(kit, name)

    order = finger_order(fingers)
    nets = stripe_nets(order)
    pitch = round(l + sd, 6)
    width = round(len(order) * l + (len(order) + 1) * sd, 6)
    xc = width / 2
    diff = top.rect("diff", Box(0, 0, width, wf))
    kit.mos_implant(top, diff)

    # gate fingers, A up to the top bar, B down to the bottom one, dummies between the diffusion's ends
    bar_h = round(geometry["bar_h"], 6)
    top_bar_y, bottom_bar_y = round(wf + GATE_GAP, 6), round(-GATE_GAP - bar_h, 6)
    gates = {"A": [], "B": [], "dummy": []}
    for k, device in enumerate(order):
        x0 = round(sd + k * pitch, 6)
        y0 = bottom_bar_y if device == "B" else -geometry["endcap"]
        y1 = round(top_bar_y + bar_h, 6) if device in ("A", "dummy") else round(wf + geometry["endcap"], 6)
        gates[device].append(top.rect("poly", Box(x0, y0, round(x0 + l, 6), y1)))

    bars = {}
    for device, y0 in (("A", top_bar_y), ("B", bottom_bar_y)):
        fingers_of = gates[device]
        bar = top.rect("poly", Box(fingers_of[0].x0, y0, fingers_of[-1].x1, round(y0 + bar_h, 6)))
        bars[device] = kit.gate_contacts(top, bar)

    # dummy gates tied to their outer stripes (TAIL), so each dummy is off
    ring_inner = Box(round(-PAD_X - RING_GAP, 6), round(bottom_bar_y - RING_GAP, 6),
                     round(width + PAD_X + RING_GAP, 6), round(top_bar_y + bar_h + RING_GAP, 6))
    for finger, outward in ((gates["dummy"][0], -1), (gates["dummy"][-1], 1)):
        far = round(-PAD_X if outward < 0 else width + PAD_X, 6)
        pad = top.rect("poly", Box(min(far, finger.x0), top_bar_y, max(far, finger.x1), round(top_bar_y + bar_h, 6)))
        stripe = Box(0, 0, sd, wf) if outward < 0 else Box(round(width - sd, 6), 0, width, wf)
        kit.tie_gate(top, pad, stripe, outward)

    # source and drain stripes
    strap_y = {}
    for net, fraction in (("P", 1 / 6), ("TAIL", 1 / 2), ("N", 5 / 6)):
        y0 = snap(wf * fraction - STRAP_H / 2, kit.GRID)
        strap_y[net] = (y0, round(y0 + STRAP_H, 6))
    for k, net in enumerate(nets):
        x0 = round(k * pitch, 6)
        stripe = kit.stripe_contacts(top, Box(x0, 0, round(x0 + sd, 6), wf))
        y0, y1 = strap_y[net]
        top.cuts("via", Box(stripe.x0, y0, stripe.x1, y1), via_enclosure)

    ring = guard_ring(kit, ring_inner, RING_WIDTH, "VSS", name="guard_ring")
    top.place(ring.drawing)
    outer = ring_inner.grown(RING_WIDTH)

    # coupling MIMs: N to GA on the left, P to GB on the right
    plate = round(side + 2 * margin, 6)
    stack_left = round(outer.x0 - 0.6 - stack_side, 6)
    plate_left = round(stack_left - STACK_GAP - plate, 6)
    stack_right = round(outer.x1 + 0.6, 6)
    plate_right = round(stack_right + stack_side + STACK_GAP, 6)
    plate_y = snap(wf / 2 - plate / 2, kit.GRID)
    tops = {}
    for x0, gate in ((plate_left, "A"), (plate_right, "B")):
        capm = top.rect(draw["plate"], Box(round(x0 + margin, 6), round(plate_y + margin, 6),
                                           round(x0 + margin + side, 6), round(plate_y + margin + side, 6)))
        top.rect(bottom_metal, Box(x0, plate_y, round(x0 + plate, 6), round(plate_y + plate, 6)))
        tops[gate] = top.rect(top_metal, capm.grown(-inset))
        plate_vias(top, kit, capm)

    # drain straps out to their bottom plates' tabs, TAIL down to its pin
    tabs = {}
    for net, (x0, x1) in (("N", (round(plate_left + plate, 6), round(plate_left + plate + TAB, 6))),
                          ("P", (round(plate_right - TAB, 6), plate_right))):
        y0, y1 = strap_y[net]
        top.rect("met2", Box(min(x0, 0), y0, max(x1, width), y1))
        tabs[net] = top.stack("met2", bottom_metal, Box(x0, y0, x1, y1))
    top.rect("met2", Box(0, *strap_y["TAIL"][:1], width, strap_y["TAIL"][1]))
    riser = Box(round(snap(xc, kit.GRID) - 0.5, 6), round(outer.y0 - 2.0, 6), round(snap(xc, kit.GRID) + 0.5, 6), strap_y["TAIL"][1])
    top.rect("met3", riser)
    top.via("via2", Box(riser.x0, strap_y["TAIL"][0], riser.x1, strap_y["TAIL"][1]))
    top.label("met3", "TAIL", Box(riser.x0, riser.y0, riser.x1, round(riser.y0 + 1.0, 6)))

    # gate bars out in metal 2 to their stacks, up to the top plates
    stacks = {}
    for device, x0, end in (("A", stack_left, "left"), ("B", stack_right, "right")):
        bar = bars[device]
        via_box = Box(bar.x0, bar.y0, round(bar.x0 + 0.6, 6), bar.y1) if end == "left" else Box(round(bar.x1 - 0.6, 6), bar.y0, bar.x1, bar.y1)
        top.cuts("via", via_box, via_enclosure)
        # A wide stack grows away from the drain straps: up from the top bar, down from the bottom one.
        y0 = round(bar.cy - STACK / 2, 6) if device == "A" else round(bar.cy + STACK / 2 - stack_side, 6)
        stack = Box(x0, y0, round(x0 + stack_side, 6), round(y0 + stack_side, 6))
        top.rect("met2", Box(min(stack.x0, via_box.x0), bar.y0, max(stack.x1, via_box.x1), bar.y1))
        top.stack("met1", top_metal, stack)
        metal = tops[device]
        top.rect(top_metal, Box(min(metal.x1 - 1.0, stack.x0), stack.y0, max(metal.x0 + 1.0, stack.x1), stack.y1))
        stacks[device] = stack
    top.name_net("met1", "GA", stacks["A"])
    top.name_net("met1", "GB", stacks["B"])

    # Bias resistors down from the stacks to the VG bus. A string of segments hangs below its MIM's bottom
    # plate and runs outward.
    res = resistor(kit, bias_l, segments, res_w, res_pitch, name="bias")
    res_top = res.drawing.bbox().y1
    placed = []
    for device in ("A", "B"):
        stack = stacks[device]
        mirror = device == "B" and segments > 1
        head, foot = (box if not mirror else Box(-box.x1, box.y0, -box.x0, box.y1)
                      for box in (res.terminals["r1"][0][1], res.terminals["r0"][0][1]))
        ceiling = min(stack.y0, plate_y) if segments > 1 else stack.y0
        dx = round(snap(stack.cx - head.cx, kit.GRID), 6)
        dy = round(ceiling - RES_GAP - res_top, 6)
        top.place(res.drawing, dx, dy, mirror_x=mirror)
        upper = head.moved(dx, dy)
        top.rect("met1", Box(upper.x0, upper.y0, upper.x1, round(stack.y0 + 0.5, 6)))
        placed.append((foot.moved(dx, dy), dy))
    feet = [foot for foot, _ in placed]
    bus_y = round(min(dy for _, dy in placed) - 1.0, 6)
    bus = top.rect("met1", Box(round(feet[0].x0 - 0.3, 6), round(bus_y - VG_BUS, 6), round(feet[1].x1 + 0.3, 6), bus_y))
    for lower in feet:
        top.rect("met1", Box(lower.x0, bus.y0, lower.x1, lower.y1))
    top.label("met1", "VG", Box(round(snap(xc, kit.GRID) - 0.5, 6), bus.y0, round(snap(xc, kit.GRID) + 0.5, 6), bus.y1))

    # ports on the tabs and the ring
    top.label(bottom_metal, "N", tabs["N"])
    top.label(bottom_metal, "P", tabs["P"])
    bottom_side = ring.terminals["bottom"][0][1]
    top.label("met1", "VSS", Box(round(bottom_side.x0 + 0.5, 6), bottom_side.y0, round(bottom_side.x0 + 1.5, 6), bottom_side.y1))

    circuit = Circuit(name, list(PORTS))
    # Junctions as drawn: each device owns nf / 2 drain stripes and half of nf source stripes.
    stripes = fingers // 2
    junction = {"ad": round(stripes * sd * wf, 6), "as": round(stripes * sd * wf, 6),
                "pd": round(stripes * 2 * (sd + wf), 6), "ps": round(stripes * 2 * (sd + wf), 6)} if kit.JUNCTIONS else {}
    units = lengths(kit, "w", "l")
    for device, nets in (("MA", ["P", "GA", "TAIL", "VSS"]), ("MB", ["N", "GB", "TAIL", "VSS"])):
        circuit.add(Device(device, kit.NFET, nets, {"w": round(wf * fingers, 6), "l": l, kit.FINGERS: fingers} | junction,
                           needs=("w", "l"), units=units))
    # The end dummies, gate, source and drain on TAIL: the kit's KLayout LVS keeps such a device, so the
    # schematic holds it too.
    circuit.add(Device("MD", kit.NFET, ["TAIL", "TAIL", "TAIL", "VSS"], {"w": round(2 * wf, 6), "l": l, kit.FINGERS: 2},
                       needs=("w", "l"), units=units))
    circuit.add(Device("CA", kit.MIM, ["GA", "N"], {"w": side, "l": side}, needs=("w", "l"), units=units))
    circuit.add(Device("CB", kit.MIM, ["GB", "P"], {"w": side, "l": side}, needs=("w", "l"), units=units))
    model = res.circuit.devices[0].model
    for gate, end in (("GA", "RA"), ("GB", "RB")):
        for device in kit.resistor_devices(end, model, bias_l, segments, res_w, [gate, "VG", "VSS"]):
            circuit.add(device)
    return Primitive(top, circuit, {})

