"""Differential band-switched capacitor unit."""

from __future__ import annotations

from ..layout import Box, Drawing, snap
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, lengths, positive, table_sizes
from .mim import mim
from .mos import mos
from .resistor import resistor
from .tap import substrate_tap

PORTS = ["P", "N", "B", "VOFF", "VSS"]
DEVICE_GAP = 0.6  # between neighbouring diffusions
TAP_GAP, TAP_H = 0.5, 0.4
STRAP_A, STRAP_B = (0.3, 1.4), (2.1, 3.2)  # metal-2 straps of a and b over the switch, as y ranges
STRING_GAP = 1.0  # between the two bias resistors' strings
SPINE_GAP = 0.4  # a spine to its pull-down's diffusion


def sizes_of(table: dict) -> dict:
    """The unit's sizes from the [band_unit] table of the design, each checked; bias_w, the bias
    resistors' width, is the kit's where the table has none."""
    sizes = table_sizes(table, "band_unit", ("mim_side", "switch_w_finger", "switch_l", "switch_nf", "pulldown_w", "pulldown_l",
                                             "bias_segments", "bias_l_segment"))
    return sizes | ({"bias_w": table["bias_w"]} if "bias_w" in table else {})


def band_unit(kit, sizes: dict, name: str = "band_unit") -> Primitive:
    sizes = sizes_of(sizes)
    side = positive("mim_side", sizes["mim_side"], kit)
    wf, lsw = positive("switch_w_finger", sizes["switch_w_finger"], kit), positive("switch_l", sizes["switch_l"], kit)
    nf = count("switch_nf", sizes["switch_nf"])
    if nf % 2:
        raise SizeError("switch_nf must be even: the switch is drawn as two halves with source and drain exchanged")
    wpd, lpd = positive("pulldown_w", sizes["pulldown_w"], kit), positive("pulldown_l", sizes["pulldown_l"], kit)
    segments, lseg = count("bias_segments", sizes["bias_segments"]), positive("bias_l_segment", sizes["bias_l_segment"], kit)
    if segments % 2:
        raise SizeError("bias_segments must be even, so that both ends of each bias resistor lie at its bottom")
    if wf < max(STRAP_B[1] + 0.3, wpd):
        raise SizeError(f"switch_w_finger must be at least {STRAP_B[1] + 0.3:g} um to carry the a and b straps")

    band, geometry = kit.BAND, kit.MOS
    bottom_metal, top_metal = kit.MIM_DRAW["bottom"], kit.MIM_DRAW["top"]
    margin, spine_w, sd = kit.MIM_DRAW["margin"], band["spine"], geometry["sd"]
    res_w = positive("bias_w", sizes.get("bias_w", band["res_w"]), kit)
    res_pitch = round(max(band["res_pitch"], res_w + kit.RESISTOR["least_gap"]), 6)
    top = Drawing(kit, name)
    half_nf = nf // 2
    sw_width = half_nf * lsw + (half_nf + 1) * sd
    pd_width = lpd + 2 * sd
    plate = round(side + 2 * margin, 6)

    # x positions, left to right; the cell is symmetric about xc. The two bias strings meet over the devices,
    # which move apart from the spines where the strings need more room.
    spine_a = round(plate + band["plate_gap"], 6)
    devices = 2 * pd_width + 2 * sw_width + 3 * DEVICE_GAP
    strings = 2 * ((segments - 1) * res_pitch + res_w) + STRING_GAP - spine_w
    spread = max(0.0, snap((strings - devices - 2 * SPINE_GAP) / 2, kit.GRID))
    pd_a = round(spine_a + spine_w + SPINE_GAP + spread, 6)
    sw_1 = round(pd_a + pd_width + DEVICE_GAP, 6)
    sw_2 = round(sw_1 + sw_width + DEVICE_GAP, 6)
    pd_b = round(sw_2 + sw_width + DEVICE_GAP, 6)
    spine_b = round(pd_b + pd_width + SPINE_GAP + spread, 6)
    right_plate = round(spine_b + spine_w + band["plate_gap"], 6)
    xc = (right_plate + plate) / 2

    # MIMs: bottom plates from y = -0.5, top plates facing a and b
    y_plate = -0.5
    for x0, node in ((0.0, "a"), (right_plate, "b")):
        cap = mim(kit, side, side, name=f"mim_{node}")
        top.place(cap.drawing, x0 + margin, y_plate + margin)

    # switch halves and pull-downs, diffusion tops level
    ytop = wf
    sw = mos(kit, wf, lsw, half_nf, name="switch_half")
    top.place(sw.drawing, sw_1, 0)
    top.place(sw.drawing, sw_2, 0)
    pd = mos(kit, wpd, lpd, 1, name="pulldown")
    top.place(pd.drawing, pd_a, round(ytop - wpd, 6))
    top.place(pd.drawing, round(pd_b + pd_width, 6), round(ytop - wpd, 6), mirror_x=True)
    nmos = Box(pd_a, 0, round(pd_b + pd_width, 6), ytop)
    kit.mos_implant(top, nmos)

    # gate bars joined in metal 1: the bit B
    gate = sw.terminals["gate"][0][1]
    pd_gate = pd.terminals["gate"][0][1]
    bar = top.rect("met1", Box(round(pd_a + pd_gate.x0, 6), round(gate.y0, 6), round(2 * xc - pd_a - pd_gate.x0, 6), round(gate.y1, 6)))
    top.label("met1", "B", Box(round(snap(xc, kit.GRID) - 0.2, 6), bar.y0, round(snap(xc, kit.GRID) + 0.2, 6), bar.y1))

    # metal-2 straps of a (low) and b (high) over the switch, vias on each stripe of their net
    top.rect("met2", Box(spine_a, STRAP_A[0], round(sw_2 + sw_width, 6), STRAP_A[1]))
    top.rect("met2", Box(sw_1, STRAP_B[0], round(spine_b + spine_w, 6), STRAP_B[1]))
    for x0, first in ((sw_1, "a"), (sw_2, "b")):
        for role, stripe in sw.terminals["stripes"]:
            net = first if role == "s" else ("b" if first == "a" else "a")
            y0, y1 = STRAP_A if net == "a" else STRAP_B
            top.cuts("via", Box(round(x0 + stripe.x0, 6), y0, round(x0 + stripe.x1, 6), y1), band["via_enclosure"])

    # pull-down drains to their straps, sources down to the tap
    tap = Box(pd_a, round(-TAP_GAP - TAP_H, 6), round(pd_b + pd_width, 6), -TAP_GAP)
    y_pd = round(ytop - wpd, 6)
    for role, stripe in pd.terminals["stripes"]:
        for x0, mirrored, node in ((pd_a, False, "a"), (round(pd_b + pd_width, 6), True, "b")):
            box = Box(round(x0 + stripe.x0, 6), round(y_pd + stripe.y0, 6), round(x0 + stripe.x1, 6), round(y_pd + stripe.y1, 6))
            if mirrored:
                box = Box(round(x0 - stripe.x1, 6), box.y0, round(x0 - stripe.x0, 6), box.y1)
            if role == "d":
                y0, y1 = STRAP_A if node == "a" else STRAP_B
                top.rect("met1", Box(box.x0, y0, box.x1, box.y1))
                top.cuts("via", Box(box.x0, y0, box.x1, y1), band["via_enclosure"])
            else:
                top.rect("met1", Box(box.x0, tap.y0, box.x1, box.y1))

    # substrate tap under the devices: VSS
    vss = substrate_tap(top, tap)
    top.label("met1", "VSS", Box(round(snap(xc, kit.GRID) - 0.2, 6), vss.y0, round(snap(xc, kit.GRID) + 0.2, 6), vss.y1))

    # bias resistors: a to VOFF on the left, b to VOFF on the right (mirrored), segment 0 over its spine
    res_y = band["res_y"]
    res = resistor(kit, lseg, segments, res_w, res_pitch, name="bias")
    x_res = round(spine_a + spine_w / 2 - res_w / 2, 6)
    top.place(res.drawing, x_res, res_y)
    top.place(res.drawing, round(2 * xc - x_res, 6), res_y, mirror_x=True)
    end_a = res.terminals["r0"][0][1].moved(x_res, res_y)
    end_voff = res.terminals["r1"][0][1].moved(x_res, res_y)
    low, high = band["voff_bar"]
    voff = top.rect("met1", Box(end_voff.x0, round(res_y + low, 6), round(2 * xc - end_voff.x0, 6), round(res_y + high, 6)))
    top.label("met1", "VOFF", Box(round(snap(xc, kit.GRID) - 0.2, 6), voff.y0, round(snap(xc, kit.GRID) + 0.2, 6), voff.y1))

    # spines: the top plate's metal down to the strap's metal 2 and up to the resistor's end in metal 1
    head_h = band["head_h"]
    for x0, strap, sign in ((spine_a, STRAP_A, 1), (spine_b, STRAP_B, -1)):
        x1 = round(x0 + spine_w, 6)
        top.rect(bottom_metal, Box(x0, strap[0], x1, round(end_a.y0 + head_h, 6)))
        top.via("via2", Box(x0, strap[0], x1, strap[1]))
        foot = Box(x0, strap[0], x1, round(strap[0] + band["bar_h"], 6))
        top.stack("met3", top_metal, foot)
        plate_edge = round(plate - band["bar_overlap"], 6) if sign > 0 else round(right_plate + band["bar_overlap"], 6)
        top.rect(top_metal, Box(min(plate_edge, x0), foot.y0, max(plate_edge, x1), foot.y1))
        head = Box(x0, round(end_a.y0, 6), x1, round(end_a.y0 + head_h, 6))
        top.stack("met1", bottom_metal, head)

    # Switch nodes are labelled too (not ports), so that a bench can probe them on any extraction
    # (design review DR3).
    for x0, text in ((spine_a, "SWA"), (spine_b, "SWB")):
        y0 = round(STRAP_B[1] + 0.5, 6)
        top.name_net(bottom_metal, text, Box(x0, y0, round(x0 + spine_w, 6), round(y0 + 1.0, 6)))

    # ports P and N in the bottom plates' margin, outside the top plates
    for x0, text in ((0.0, "P"), (round(right_plate + plate - margin, 6), "N")):
        top.label(bottom_metal, text, Box(x0, round(y_plate + plate / 2 - 0.5, 6), round(x0 + margin, 6), round(y_plate + plate / 2 + 0.5, 6)))

    units = lengths(kit, "w", "l")
    circuit = Circuit(name, list(PORTS))
    circuit.add(Device("CA", kit.MIM, ["SWA", "P"], {"w": side, "l": side}, needs=("w", "l"), units=units))
    circuit.add(Device("CB", kit.MIM, ["SWB", "N"], {"w": side, "l": side}, needs=("w", "l"), units=units))
    # Junction areas and perimeters as drawn: each switch node has half_nf + 1 stripes of sd by wf um,
    # counted with their whole perimeter as Magic counts them; each pull-down has one stripe a side.
    stripes = half_nf + 1
    sw_junction = {"ad": round(stripes * sd * wf, 6), "as": round(stripes * sd * wf, 6),
                   "pd": round(stripes * 2 * (sd + wf), 6), "ps": round(stripes * 2 * (sd + wf), 6)}
    pd_junction = {"ad": round(sd * wpd, 6), "as": round(sd * wpd, 6), "pd": round(2 * (sd + wpd), 6), "ps": round(2 * (sd + wpd), 6)}
    if not kit.JUNCTIONS:
        sw_junction, pd_junction = {}, {}
    fingers = kit.FINGERS
    circuit.add(Device("MSW", kit.NFET, ["SWA", "B", "SWB", "VSS"], {"w": round(wf * nf, 6), "l": lsw, fingers: nf} | sw_junction,
                       needs=("w", "l"), units=units))
    circuit.add(Device("MPDA", kit.NFET, ["SWA", "B", "VSS", "VSS"], {"w": wpd, "l": lpd, fingers: 1} | pd_junction, needs=("w", "l"),
                       units=units))
    circuit.add(Device("MPDB", kit.NFET, ["SWB", "B", "VSS", "VSS"], {"w": wpd, "l": lpd, fingers: 1} | pd_junction, needs=("w", "l"),
                       units=units))
    model = res.circuit.devices[0].model
    for device in [*kit.resistor_devices("RA", model, lseg, segments, res_w, ["SWA", "VOFF", "VSS"]),
                   *kit.resistor_devices("RB", model, lseg, segments, res_w, ["SWB", "VOFF", "VSS"])]:
        circuit.add(device)

    # where an array reaches the unit: plates, bars, probes, and the free lane between the spines
    extent = top.bbox()
    terminals = {
        "P": [(bottom_metal, Box(0.0, y_plate, plate, round(y_plate + plate, 6)))],
        "N": [(bottom_metal, Box(right_plate, y_plate, round(right_plate + plate, 6), round(y_plate + plate, 6)))],
        "B": [("met1", bar)], "VOFF": [("met1", voff)], "VSS": [("met1", vss)],
        "SWA": [(bottom_metal, Box(spine_a, STRAP_A[0], round(spine_a + spine_w, 6), round(end_a.y0 + head_h, 6)))],
        "SWB": [(bottom_metal, Box(spine_b, STRAP_B[0], round(spine_b + spine_w, 6), round(end_a.y0 + head_h, 6)))],
        "mim": [(kit.MIM_DRAW["plate"], Box(round(x0 + margin, 6), round(y_plate + margin, 6), round(x0 + margin + side, 6),
                                            round(y_plate + margin + side, 6))) for x0 in (0.0, right_plate)],
        "lane": [(bottom_metal, Box(round(spine_a + spine_w, 6), extent.y0, spine_b, extent.y1))],
    }
    return Primitive(top, circuit, terminals)
