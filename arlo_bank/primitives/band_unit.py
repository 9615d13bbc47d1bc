"""Differential band-switched capacitor unit."""

from __future__ import annotations

from ..layout import Box, Drawing, snap
from ..netlist import Circuit, Device
from . import Primitive, SizeError, count, positive, table_sizes
from .mim import BOTTOM_MARGIN, mim
from .mos import SD, mos
from .resistor import resistor
from .tap import substrate_tap

PORTS = ["P", "N", "B", "VOFF", "VSS"]
PLATE_GAP = 1.2  # a bottom plate to other metal 3 (capm.2b)
SPINE = 1.0  # width of the via stacks that bring a and b down from the top plates
DEVICE_GAP = 0.6  # between neighbouring diffusions
TAP_GAP, TAP_H = 0.5, 0.4
RES_Y = 5.0  # the bias resistors' poly starts here, clear of the gate bars and the diffusion
STRAP_A, STRAP_B = (0.3, 1.4), (2.1, 3.2)  # metal-2 straps of a and b over the switch, as y ranges


def sizes_of(table: dict) -> dict:
    """The unit's sizes from the [band_unit] table of designs/lc_core/<kit>.toml, each checked."""
    return table_sizes(table, "band_unit", ("mim_side", "switch_w_finger", "switch_l", "switch_nf", "pulldown_w", "pulldown_l",
                                            "bias_segments", "bias_l_segment"))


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

    top = Drawing(kit, name)
    half_nf = nf // 2
    sw_width = half_nf * lsw + (half_nf + 1) * SD
    pd_width = lpd + 2 * SD
    plate = round(side + 2 * BOTTOM_MARGIN, 6)

    # x positions, left to right; the cell is symmetric about xc.
    spine_a = round(plate + PLATE_GAP, 6)
    pd_a = round(spine_a + SPINE + 0.4, 6)
    sw_1 = round(pd_a + pd_width + DEVICE_GAP, 6)
    sw_2 = round(sw_1 + sw_width + DEVICE_GAP, 6)
    pd_b = round(sw_2 + sw_width + DEVICE_GAP, 6)
    spine_b = round(pd_b + pd_width + 0.4, 6)
    right_plate = round(spine_b + SPINE + PLATE_GAP, 6)
    xc = (right_plate + plate) / 2

    # The two MIMs: bottom plates from y = -0.5, top plates facing a and b.
    y_plate = -0.5
    for x0, node in ((0.0, "a"), (right_plate, "b")):
        cap = mim(kit, side, side, name=f"mim_{node}")
        top.place(cap.drawing, x0 + BOTTOM_MARGIN, y_plate + BOTTOM_MARGIN)

    # The switch in two halves, and the pull-downs, all with their diffusion tops level.
    ytop = wf
    sw = mos(kit, wf, lsw, half_nf, name="switch_half")
    top.place(sw.drawing, sw_1, 0)
    top.place(sw.drawing, sw_2, 0)
    pd = mos(kit, wpd, lpd, 1, name="pulldown")
    top.place(pd.drawing, pd_a, round(ytop - wpd, 6))
    top.place(pd.drawing, round(pd_b + pd_width, 6), round(ytop - wpd, 6), mirror_x=True)
    nmos = Box(pd_a, 0, round(pd_b + pd_width, 6), ytop)
    top.rect("nsdm", nmos.grown(kit.RULES["nsd.5a"]))

    # Gate bars joined in metal 1: the bit B.
    gate = sw.terminals["gate"][0][1]
    pd_gate = pd.terminals["gate"][0][1]
    bar = top.rect("met1", Box(round(pd_a + pd_gate.x0, 6), round(gate.y0, 6), round(2 * xc - pd_a - pd_gate.x0, 6), round(gate.y1, 6)))
    top.label("met1", "B", Box(round(snap(xc, kit.GRID) - 0.2, 6), bar.y0, round(snap(xc, kit.GRID) + 0.2, 6), bar.y1))

    # Metal-2 straps of a (low) and b (high) over the switch, with vias on each stripe of their net.
    top.rect("met2", Box(spine_a, STRAP_A[0], round(sw_2 + sw_width, 6), STRAP_A[1]))
    top.rect("met2", Box(sw_1, STRAP_B[0], round(spine_b + SPINE, 6), STRAP_B[1]))
    for x0, first in ((sw_1, "a"), (sw_2, "b")):
        for role, stripe in sw.terminals["stripes"]:
            net = first if role == "s" else ("b" if first == "a" else "a")
            y0, y1 = STRAP_A if net == "a" else STRAP_B
            top.cuts("via", Box(round(x0 + stripe.x0, 6), y0, round(x0 + stripe.x1, 6), y1), 0.055)

    # The pull-downs' stripes: drain (right on the left one) to its strap, source down to the tap.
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
                top.cuts("via", Box(box.x0, y0, box.x1, y1), 0.055)
            else:
                top.rect("met1", Box(box.x0, tap.y0, box.x1, box.y1))

    # The substrate tap under the devices: VSS.
    vss = substrate_tap(top, tap)
    top.label("met1", "VSS", Box(round(snap(xc, kit.GRID) - 0.2, 6), vss.y0, round(snap(xc, kit.GRID) + 0.2, 6), vss.y1))

    # The bias resistors, a to VOFF on the left and b to VOFF on the right (mirrored), segment 0 over its spine.
    res = resistor(kit, lseg, segments, name="bias")
    x_res = round(spine_a + SPINE / 2 - 0.175, 6)
    top.place(res.drawing, x_res, RES_Y)
    top.place(res.drawing, round(2 * xc - x_res, 6), RES_Y, mirror_x=True)
    end_a = res.terminals["r0"][0][1].moved(x_res, RES_Y)
    end_voff = res.terminals["r1"][0][1].moved(x_res, RES_Y)
    voff = top.rect("met1", Box(end_voff.x0, round(RES_Y + 0.1, 6), round(2 * xc - end_voff.x0, 6), round(RES_Y + 0.5, 6)))
    top.label("met1", "VOFF", Box(round(snap(xc, kit.GRID) - 0.2, 6), voff.y0, round(snap(xc, kit.GRID) + 0.2, 6), voff.y1))

    # The spines: metal 4 from each top plate down to metal 2 (its strap) and up to the resistor's end in metal 1.
    for x0, strap, sign in ((spine_a, STRAP_A, 1), (spine_b, STRAP_B, -1)):
        spine = Box(x0, strap[0], round(x0 + SPINE, 6), round(end_a.y0 + 0.9, 6))
        top.rect("met3", spine)
        foot = Box(x0, strap[0], round(x0 + SPINE, 6), strap[1])
        top.via("via2", foot)
        top.via("via3", foot)
        plate_edge = round(plate - 1.0, 6) if sign > 0 else round(right_plate + 1.0, 6)
        top.rect("met4", Box(min(plate_edge, x0), strap[0], max(plate_edge, round(x0 + SPINE, 6)), strap[1]))
        head = Box(x0, round(end_a.y0, 6), round(x0 + SPINE, 6), round(end_a.y0 + 0.9, 6))
        top.via("via2", head)
        top.via("via", head)

    # The switch nodes are labelled too (not ports), so that a bench can probe them on any extraction
    # (design review DR3).
    for x0, text in ((spine_a, "SWA"), (spine_b, "SWB")):
        y0 = round(STRAP_B[1] + 0.5, 6)
        box = Box(x0, y0, round(x0 + SPINE, 6), round(y0 + 1.0, 6))
        top.name_net("met3", text, box)

    # Ports on the plates: P and N in the bottom plates' margin, outside the top plates.
    for x0, text in ((0.0, "P"), (round(right_plate + plate - BOTTOM_MARGIN, 6), "N")):
        top.label("met3", text, Box(x0, round(y_plate + plate / 2 - 0.5, 6), round(x0 + BOTTOM_MARGIN, 6), round(y_plate + plate / 2 + 0.5, 6)))

    circuit = Circuit(name, list(PORTS))
    circuit.add(Device("CA", kit.MIM, ["SWA", "P"], {"w": side, "l": side}, needs=("w", "l")))
    circuit.add(Device("CB", kit.MIM, ["SWB", "N"], {"w": side, "l": side}, needs=("w", "l")))
    # Junction areas and perimeters as drawn: each switch node has half_nf + 1 stripes of SD by wf um,
    # counted with their whole perimeter as Magic counts them; each pull-down has one stripe a side.
    stripes = half_nf + 1
    sw_junction = {"ad": round(stripes * SD * wf, 6), "as": round(stripes * SD * wf, 6),
                   "pd": round(stripes * 2 * (SD + wf), 6), "ps": round(stripes * 2 * (SD + wf), 6)}
    pd_junction = {"ad": round(SD * wpd, 6), "as": round(SD * wpd, 6), "pd": round(2 * (SD + wpd), 6), "ps": round(2 * (SD + wpd), 6)}
    circuit.add(Device("MSW", kit.NFET, ["SWA", "B", "SWB", "VSS"], {"w": round(wf * nf, 6), "l": lsw, "nf": nf} | sw_junction,
                       needs=("w", "l")))
    circuit.add(Device("MPDA", kit.NFET, ["SWA", "B", "VSS", "VSS"], {"w": wpd, "l": lpd, "nf": 1} | pd_junction, needs=("w", "l")))
    circuit.add(Device("MPDB", kit.NFET, ["SWB", "B", "VSS", "VSS"], {"w": wpd, "l": lpd, "nf": 1} | pd_junction, needs=("w", "l")))
    circuit.add(Device("RA", res.circuit.devices[0].model, ["SWA", "VOFF", "VSS"], {"l": round(lseg * segments, 6)}, needs=("l",)))
    circuit.add(Device("RB", res.circuit.devices[0].model, ["SWB", "VOFF", "VSS"], {"l": round(lseg * segments, 6)}, needs=("l",)))
    return Primitive(top, circuit, {})
