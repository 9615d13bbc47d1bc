"""SKY130 (sky130A under $PDK_ROOT): layers, the design rules that the primitives use, devices and models.

Every rule is cited by the kit's own rule name (the periphery rules, as the kit's KLayout deck and Magic's
tech file name them). Lengths are in um; the primitives turn them into database units on the grid.
"""

from ..layout import Box
from ..netlist import Device

NAME = "sky130"
SIGNOFF_KIT = "sky130"
VDD = 1.8
GRID = 0.005  # x.1b: every vertex on the 5 nm manufacturing grid
DBU = 0.001

# (GDS layer, datatype). *_label: texts that name nets; *_pin: pin shapes (LEF pins sit on the drawing layer).
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "urpm": (79, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5), "met5_label": (72, 5),
    "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "met4_pin": (71, 16), "met5_pin": (72, 16),
}

# The metal stack from the bottom: (metal, the cut above it).
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15, "difftap.3": 0.27,
    # poly
    "poly.1a": 0.15, "poly.2": 0.21, "poly.4": 0.075, "poly.7": 0.13, "poly.8": 0.25,
    # local interconnect contact
    "licon.1": 0.17, "licon.2": 0.17, "licon.5a": 0.04, "licon.5c": 0.06, "licon.7": 0.12,
    "licon.8": 0.05, "licon.8a": 0.08, "licon.11": 0.055, "licon.14": 0.19, "licon.15": 0.1,
    "licon.1b": 0.19, "licon.1c": 2.0,  # a poly resistor's contact: 0.19 wide, 2.0 long
    # implants
    "nsd.5a": 0.125, "psd.5a": 0.125, "nsdm.2": 0.38, "psdm.2": 0.38, "npc.1": 0.27,
    # local interconnect
    "li.1": 0.17, "li.3": 0.17, "li.5": 0.08, "li.6": 0.0561,
    # mcon and metal 1
    "ct.1": 0.17, "ct.2": 0.19, "m1.1": 0.14, "m1.2": 0.14, "m1.4": 0.03, "m1.5": 0.06, "m1.6": 0.083,
    # via and metal 2
    "via.1a": 0.15, "via.2": 0.17, "via.4a": 0.055, "via.5a": 0.085, "m2.1": 0.14, "m2.2": 0.14,
    "m2.4": 0.055, "m2.5": 0.085, "m2.6": 0.0676,
    # via2 and metal 3
    "via2.1a": 0.2, "via2.2": 0.2, "via2.4": 0.04, "via2.5": 0.085, "m3.1": 0.3, "m3.2": 0.3, "m3.4": 0.065, "m3.6": 0.24,
    # via3 and metal 4
    "via3.1": 0.2, "via3.2": 0.2, "via3.4": 0.06, "via3.5": 0.09, "m4.1": 0.3, "m4.2": 0.3, "m4.3": 0.065, "m4.4a": 0.24,
    # via4 and metal 5
    "via4.1": 0.8, "via4.2": 0.8, "via4.4": 0.19, "m5.1": 1.6, "m5.2": 1.6, "m5.3": 0.31,
    # MIM (cap_mim_m3_1)
    "capm.1": 1.0, "capm.2a": 0.84, "capm.2b": 1.2, "capm.3": 0.14, "capm.4": 0.14, "capm.5": 0.14, "capm.11": 0.5,
    # extra-high poly resistor
    "urpm.1a": 1.27, "urpm.2": 0.84,
    "rpm.4": 0.11,  # psdm over a poly resistor; the project holds res_xhigh_po to it too (make check-implants)
    # n+ tap in its n-well
    "difftap.10": 0.18,
    # varactor (cap_var_lvt): channel length and width, tap contact to channel, nwell over its poly
    "varac.1": 0.18, "varac.2": 1.0, "varac.4": 0.25, "varac.5": 0.15,
}

# Each cut: (size, spacing, enclosure by the metal below (all sides, two adjacent), enclosure by the metal above).
VIAS = {
    "mcon": {"size": 0.17, "space": 0.19, "below": (0.0, 0.0), "above": (0.03, 0.06)},
    "via": {"size": 0.15, "space": 0.17, "below": (0.055, 0.085), "above": (0.055, 0.085)},
    "via2": {"size": 0.2, "space": 0.2, "below": (0.04, 0.085), "above": (0.065, 0.065)},
    "via3": {"size": 0.2, "space": 0.2, "below": (0.06, 0.09), "above": (0.065, 0.065)},
    "via4": {"size": 0.8, "space": 0.8, "below": (0.19, 0.19), "above": (0.31, 0.31)},
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# Devices: the kit's model names, as its ngspice models and Magic's extraction name them.
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
VARACTOR = "sky130_fd_pr__cap_var_lvt"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p35"  # the width is fixed by the name
XHIGH_PO_WIDTHS = {0.35: "sky130_fd_pr__res_xhigh_po_0p35", 0.69: "sky130_fd_pr__res_xhigh_po_0p69",
                   1.41: "sky130_fd_pr__res_xhigh_po_1p41"}
NFET_MIN = {"w": 0.42, "l": 0.15}
MIM_LIMITS = {"min": 2.0, "max": 30.0}  # side of one cap_mim_m3_1 plate, um
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


def rule(name: str) -> float:
    return RULES[name]


# Simulation models per corner: sky130.lib.spice's section for the process, written out as signoff writes it.
# Paths are under $PDK_ROOT. {res} and {cap} name the passives' corner in continuous/, {rescap} in rescap/.
MODEL_FILES = (
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{process}.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_{res}.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/corners/{process}.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/corners/{process}/specialized_cells.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/rescap/{rescap}.spice",
    "$PDK_ROOT/sky130A/libs.tech/combined/rescap/{rescap}__lin.spice",
)
PASSIVE_CORNERS = {
    ("typ", "typ"): {"res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical"},
    ("low", "low"): {"res": "low", "cap": "low", "rescap": "res_low__cap_low"},
    ("high", "high"): {"res": "high", "cap": "high", "rescap": "res_high__cap_high"},
    ("low", "high"): {"res": "low", "cap": "high", "rescap": "res_low__cap_high"},
    ("high", "low"): {"res": "high", "cap": "low", "rescap": "res_high__cap_low"},
}
# The section's switches; a mismatch sample (the _mm sections) sets MC_MM_SWITCH=1
MODEL_PARAMS = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1, "mismatch_factor": 1}
MISMATCH_PARAMS = {"MC_MM_SWITCH": 1}
# Models whose mismatch the kit divides by sqrt(mult): a merged instance of them carries mult=m as well as m.
# cap_var_lvt divides by vm instead, which also multiplies its capacitance, so a merged varactor can't keep it.
COUNTED_MISMATCH = (NFET, MIM, *XHIGH_PO_WIDTHS.values())
SPICEINIT = ("set ngbehavior=hsa",)


# Drawing that differs between the kits. Lengths in um.
LENGTH_SUFFIX = ""
FINGERS = "nf"

MOS = {
    "sd": 0.36,  # source/drain stripe: contact 0.17 plus 0.095 to each gate (licon.11 asks 0.055)
    "m1_stripe": 0.26,  # a via's 0.15 with 0.055 each side (via.4a)
    "gate_gap": 0.30,  # diffusion top to the poly bar: beyond poly.4 and licon.14
    "endcap": RULES["poly.7"],
    "bar_h": RULES["licon.1"] + 2 * RULES["licon.8a"],
}

TAP_IMPLANT = ("psdm", RULES["psd.5a"])
# a tap's contacts: the cut layer, its size, its enclosure at a bar's ends and across it
TAP_CUT = {"layer": "licon", "size": RULES["licon.1"], "end": RULES["licon.7"], "side": RULES["licon.5c"]}
RESISTOR_IMPLANT = {"rule": "rpm.4", "implant": "psdm", "marks": ("urpm", "rpm")}  # res_xhigh_po and res_high_po
JUNCTIONS = True  # the netlist gives each MOS its drawn junction areas and perimeters

# band unit: MIM plates on met3 and met4; the spines carry a and b from the top plates down to the met2
# straps and up to the bias resistors
BAND = {
    "spine": 1.0, "plate_gap": 1.2,  # a bottom plate to other metal 3 (capm.2b)
    "bar_h": 1.1,  # the top-metal bar from a plate to its spine, over the strap
    "bar_overlap": 1.0,  # that bar's reach into the bottom plate's extent
    "head_h": 0.9, "voff_bar": (0.1, 0.5), "res_y": 5.0, "res_w": 0.35, "res_pitch": 0.8,
    "via_enclosure": RULES["via.4a"],
}

# array of band units: each plate's riser climbs to the bus metal beside it; the bit, VOFF and VSS lines run
# through the units' lanes
ARRAY = {
    "bus": "met5", "riser": 2.0,
    "riser_inset": 0.1,  # the riser's met4 off the plate's edge: m4.5ab asks 0.4 um from met4 wider than 3 um
    "line": "met3", "line_w": 0.3, "line_space": 0.3,
    "row_gap": 1.0,  # the unit's tap to the resistor heads of the unit below
}

MIM_DRAW = {
    "plate": "capm", "bottom": "met3", "top": "met4", "via": "via3",
    "margin": 0.2,  # metal 3 around the top plate (capm.3 asks 0.14)
    "inset": 0.195,  # metal 4 inside the top plate's edge
    "via_pitch": 0.8,
    "via_inset": RULES["m4.3"],  # vias inside metal 4
}


def mos_implant(drawing, diff):
    r = RULES
    drawing.rect("nsdm", diff.grown(max(r["nsd.5a"], (r["nsdm.2"] - min(diff.w, diff.h)) / 2 + 0.005)))


def gate_contacts(drawing, bar):
    """Contacts, npc, local interconnect and metal 1 over a poly bar; the metal-1 box."""
    r = RULES
    contacts = drawing.cuts("licon", bar, r["licon.8a"])
    drawing.rect("npc", Box(min(c.x0 for c in contacts), min(c.y0 for c in contacts),
                            max(c.x1 for c in contacts), max(c.y1 for c in contacts)).grown(r["licon.15"]))
    drawing.rect("li", bar)
    drawing.cuts("mcon", bar, 0.06)
    return drawing.rect("met1", bar)


def stripe_contacts(drawing, area):
    """A source or drain stripe's contacts, local interconnect and metal-1 stripe; the metal-1 box."""
    r = RULES
    cuts = drawing.cuts("licon", area, r["licon.5c"])
    span = Box(cuts[0].x0, min(c.y0 for c in cuts), cuts[0].x1, max(c.y1 for c in cuts))
    li = drawing.rect("li", span.grown(0, r["li.5"]))
    mcons = drawing.cuts("mcon", Box(li.x0, li.y0, li.x1, li.y1), 0.0)
    top, bottom = max(c.y1 for c in mcons), min(c.y0 for c in mcons)
    half = MOS["m1_stripe"] / 2
    return drawing.rect("met1", Box(round(area.cx - half, 6), round(bottom - r["m1.5"], 6),
                                    round(area.cx + half, 6), round(top + r["m1.5"], 6)))


def tap_contacts(drawing, box, vertical=False, corners=True):
    """Contacts, local interconnect and metal 1 over a tap bar; the metal-1 box. A vertical bar's contacts
    run along y; corners=False keeps the metal-1 contacts clear of the bar's two ends."""
    r = RULES
    along, across = r["licon.7"], r["licon.5c"]
    mcon_along = 0.06 if corners else 0.13  # clear of the top and bottom rows' contacts (ct.2)
    if vertical:
        drawing.cuts("licon", box, (across, along))
        drawing.rect("li", box)
        drawing.cuts("mcon", box, (0.06, mcon_along))
    else:
        drawing.cuts("licon", box, (along, across))
        drawing.rect("li", box)
        drawing.cuts("mcon", box, (mcon_along, 0.06))
    return drawing.rect("met1", box)


def tie_gate(drawing, pad, stripe, outward):
    """A dummy's poly pad tied to its source or drain stripe: a contact at the pad's outer end, li to the stripe."""
    r = RULES
    cut_x0 = round(pad.x0 + r["licon.8a"] if outward < 0 else pad.x1 - r["licon.8a"] - r["licon.1"], 6)
    cut = drawing.rect("licon", Box(cut_x0, round(pad.y0 + r["licon.8a"], 6), round(cut_x0 + r["licon.1"], 6),
                                    round(pad.y0 + r["licon.8a"] + r["licon.1"], 6)))
    drawing.rect("npc", cut.grown(r["licon.15"]))
    drawing.rect("li", Box(round(min(stripe.cx, cut.x0 - 0.08), 6), pad.y0, round(max(stripe.cx, cut.x1 + 0.08), 6), pad.y1))
    drawing.rect("li", Box(round(stripe.cx - 0.085, 6), round(stripe.h / 2 + stripe.y0, 6), round(stripe.cx + 0.085, 6), pad.y1))


# res_xhigh_po: each segment a vertical poly stripe of the kit's fixed width between two heads that carry a
# 0.19 by 2.0 um contact (licon.1b, licon.1c); neighbours are joined head to head in local interconnect
RESISTOR = {"head": 2.08, "li_over": 0.08, "npc_over": 0.095, "urpm_over": (0.46, 0.2), "mcon_pitch": 0.36,
            "m1_half": 0.125, "least_gap": 0.45}


def resistor_model(w):
    if w not in XHIGH_PO_WIDTHS:
        return None, f"the kit's res_xhigh_po comes in widths {sorted(XHIGH_PO_WIDTHS)} um, not {w!r}"
    return XHIGH_PO_WIDTHS[w], None


def poly_resistor(drawing, l, segments, w, pitch):
    """Segments of l um from y = 0 at x = k * pitch, in series; (poly boxes, the two ends' metal-1 boxes)."""
    geometry = RESISTOR
    head = geometry["head"]
    length = round(l + 2 * head, 6)
    polys, heads = [], []
    for k in range(segments):
        x0 = round(k * pitch, 6)
        poly = drawing.rect("poly", Box(x0, 0, round(x0 + w, 6), length))
        polys.append(poly)
        drawing.rect("polyres", Box(x0, head, poly.x1, round(length - head, 6)))
        pair = []
        for y0 in (0.0, round(length - head, 6)):  # bottom head, then top head
            contact_y0 = y0 + 0.08 if y0 == 0 else y0
            cx = round(x0 + w / 2, 6)
            half = RULES["licon.1b"] / 2
            drawing.rect("licon", Box(round(cx - half, 6), round(contact_y0, 6), round(cx + half, 6), round(contact_y0 + 2.0, 6)))
            li = Box(x0, round(contact_y0 - geometry["li_over"], 6), poly.x1, round(contact_y0 + 2.0 + geometry["li_over"], 6))
            drawing.rect("li", li)
            pair.append(li)
        heads.append(pair)
    whole = Box(polys[0].x0, 0, polys[-1].x1, length)
    drawing.rect("npc", whole.grown(geometry["npc_over"]))
    drawing.rect("psdm", whole.grown(RULES["rpm.4"]))
    over_x, over_y = geometry["urpm_over"]
    drawing.rect("urpm", Box(whole.x0 - over_x, -over_y, whole.x1 + over_x, length + over_y))

    # series string: segment k joins k + 1 at the top where k is even, at the bottom where k is odd
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        drawing.rect("li", Box(a.x0, a.y0, b.x1, a.y1))
    ends = [heads[0][0], heads[-1][0 if segments % 2 == 0 else 1]]
    terminals = []
    for li in ends:
        mcons = []
        for j in range(6):
            y = round(li.y0 + 0.095 + j * geometry["mcon_pitch"], 6)
            mcons.append(drawing.rect("mcon", Box(round(li.cx - 0.085, 6), y, round(li.cx + 0.085, 6), round(y + 0.17, 6))))
        half = geometry["m1_half"]
        terminals.append(drawing.rect("met1", Box(round(li.cx - half, 6), round(mcons[0].y0 - 0.065, 6),
                                                  round(li.cx + half, 6), round(mcons[-1].y1 + 0.065, 6))))
    return polys, terminals


def resistor_devices(name, model, l, segments, w, nets):
    """The drawn string as one device of the whole length: Magic and netgen merge the series segments."""
    return [Device(name, model, list(nets), {"l": round(l * segments, 6)}, needs=("l",))]
