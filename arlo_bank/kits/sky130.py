"""SKY130 (sky130A under $PDK_ROOT): layers, the design rules that the primitives use, devices and models.

Every rule is cited by the kit's own rule name (the periphery rules, as the kit's KLayout deck and Magic's
tech file name them). Lengths are in um; the primitives turn them into database units on the grid.
"""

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
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "urpm": (79, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "met4_pin": (71, 16),
}

# The metal stack from the bottom: (metal, the cut above it).
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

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
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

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
SPICEINIT = ("set ngbehavior=hsa",)
