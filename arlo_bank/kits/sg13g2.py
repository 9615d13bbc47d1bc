"""IHP SG13G2: layers from the kit's layer properties, rules from its technology JSON, devices and models."""

from __future__ import annotations

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ..layout import Box
from ..netlist import Device
from . import KitError

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
VDD = 1.2
DBU = 0.001

KIT_ROOT = "ihp-sg13g2"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# project's layer names: the kit's (layer purpose) names
LAYER_NAMES = {
    "diff": "Activ.drawing", "tap": "Activ.drawing", "poly": "GatPoly.drawing", "psdm": "pSD.drawing",
    "nwell": "NWell.drawing", "cont": "Cont.drawing",
    "met1": "Metal1.drawing", "via": "Via1.drawing", "met2": "Metal2.drawing", "via2": "Via2.drawing",
    "met3": "Metal3.drawing", "via3": "Via3.drawing", "met4": "Metal4.drawing", "via4": "Via4.drawing",
    "met5": "Metal5.drawing", "topvia1": "TopVia1.drawing", "topmetal1": "TopMetal1.drawing",
    "topvia2": "TopVia2.drawing", "topmetal2": "TopMetal2.drawing",
    "capm": "MIM.drawing", "vmim": "Vmim.drawing",
    "polyres": "PolyRes.drawing", "salblock": "SalBlock.drawing", "extblock": "EXTBlock.drawing",
    "boundary": "prBoundary.drawing",
    **{f"{metal}_label": f"{kit_name}.text" for metal, kit_name in
       (("met1", "Metal1"), ("met2", "Metal2"), ("met3", "Metal3"), ("met4", "Metal4"), ("met5", "Metal5"),
        ("topmetal1", "TopMetal1"), ("topmetal2", "TopMetal2"))},
    **{f"{metal}_pin": f"{kit_name}.pin" for metal, kit_name in
       (("met1", "Metal1"), ("met2", "Metal2"), ("met3", "Metal3"), ("met4", "Metal4"), ("met5", "Metal5"),
        ("topmetal1", "TopMetal1"), ("topmetal2", "TopMetal2"))},
}

METALS = ["met1", "met2", "met3", "met4", "met5", "topmetal1", "topmetal2"]
CUTS = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4", "met5": "topvia1", "topmetal1": "topvia2"}
LEF_NAMES = {"met1": "Metal1", "met2": "Metal2", "met3": "Metal3", "met4": "Metal4", "met5": "Metal5",
             "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}

# the rule names that the primitives read
RULE_NAMES = (
    "grid", "Gat_c", "pSD_c1", "Cnt_a", "Cnt_b1", "Cnt_c", "Cnt_d", "Cnt_f", "Sal_c", "Rppd_b",
    "rppd_cont_to_body", "rppd_met_over_cont", "M1_a", "M1_b", "M1_c1", "V1_a", "V1_b1", "V1_c1",
    "Mn_a", "Mn_b", "Mn_d", "Mn_e", "Vn_a", "Vn_b1", "Vn_c1", "TV1_a", "TV1_b", "TV1_c", "TV1_d", "TM1_a", "TM1_b",
    "TV2_a", "TV2_b", "TV2_c", "TV2_d", "TM2_a", "TM2_b",
    "Mim_a", "Mim_c", "Mim_d", "Mim_g", "Slt_c",
)


def kit_path(relative: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the SG13G2 kit's rules and layers are read from $PDK_ROOT/ihp-sg13g2")
    return Path(root) / KIT_ROOT / relative


def tech_params(path: Path) -> dict:
    try:
        params = json.loads(Path(path).read_text())["techParams"]
    except OSError as error:
        raise KitError(f"the kit's technology JSON {path} can't be read: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise KitError(f"the kit's technology JSON {path} is not a technology file (no techParams)") from None
    if not isinstance(params, dict):
        raise KitError(f"the kit's technology JSON {path} is not a technology file (no techParams)")
    return params


def read_rules(path: Path, names=RULE_NAMES) -> dict:
    params, rules = tech_params(path), {}
    for name in names:
        if name not in params:
            raise KitError(f"the kit's technology JSON {path} has no rule {name}")
        try:
            rules[name] = float(params[name])
        except (TypeError, ValueError):
            raise KitError(f"the kit's technology JSON {path}: rule {name} = {params[name]!r} is not a number") from None
    return rules


# device size limits from the kit's PCell parameters, in um
LENGTH_NAMES = ("nmos_minW", "nmos_minL", "rppd_minW", "rppd_minL", "cmim_minLW")
SUFFIX = {"m": 1e3, "u": 1.0, "n": 1e-3}


def read_lengths(path: Path, names=LENGTH_NAMES) -> dict:
    params, lengths = tech_params(path), {}
    for name in names:
        if name not in params:
            raise KitError(f"the kit's technology JSON {path} has no parameter {name}")
        text = str(params[name]).strip()
        try:
            lengths[name] = round(float(text[:-1]) * SUFFIX[text[-1]], 6) if text[-1:] in SUFFIX else float(text) * 1e6
        except ValueError:
            raise KitError(f"the kit's technology JSON {path}: {name} = {text!r} is not a length") from None
    return lengths


def read_layers(path: Path, names=LAYER_NAMES) -> dict:
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise KitError(f"the kit's layer properties {path} can't be read: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise KitError(f"the kit's layer properties {path} can't be read: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and name not in sources:
            sources[name] = source
    layers = {}
    for own, kit_name in names.items():
        source = sources.get(kit_name)
        if source is None:
            raise KitError(f"the kit's layer properties {path} have no layer {kit_name}")
        try:
            number, datatype = (int(part) for part in source.split("@")[0].split("/"))
        except ValueError:
            raise KitError(f"the kit's layer properties {path}: {kit_name} has the source {source!r}") from None
        layers[own] = (number, datatype)
    return layers


RULES = read_rules(kit_path(TECH_JSON))
DEVICE_LIMITS = read_lengths(kit_path(TECH_JSON))
LAYERS = read_layers(kit_path(LAYER_PROPERTIES))
GRID = RULES["grid"]


def rule(name: str) -> float:
    if name not in RULES:
        raise KitError(f"kit {NAME} reads no rule {name}: add it to RULE_NAMES")
    return RULES[name]


VMIM_SPACE = 0.84  # the kit's cmim PCell draws its Vmim at this spacing; the JSON has no rule for it

# Cuts: size, spacing (the kit's spacing inside arrays of three by three and more, used for every array),
# and the metal's enclosure below and above (all sides, two opposite sides).
VIAS = {
    "cont": {"size": RULES["Cnt_a"], "space": RULES["Cnt_b1"], "below": (RULES["Cnt_c"], RULES["Cnt_c"]),
             "above": (0.0, RULES["M1_c1"])},
    "via": {"size": RULES["V1_a"], "space": RULES["V1_b1"], "below": (RULES["V1_c1"], RULES["V1_c1"]),
            "above": (RULES["Vn_c1"], RULES["Vn_c1"])},
    **{cut: {"size": RULES["Vn_a"], "space": RULES["Vn_b1"], "below": (RULES["Vn_c1"], RULES["Vn_c1"]),
             "above": (RULES["Vn_c1"], RULES["Vn_c1"])} for cut in ("via2", "via3", "via4")},
    "vmim": {"size": RULES["TV1_a"], "space": VMIM_SPACE, "below": (RULES["Mim_d"], RULES["Mim_d"]),
             "above": (RULES["TV1_d"], RULES["TV1_d"])},
    "topvia1": {"size": RULES["TV1_a"], "space": RULES["TV1_b"], "below": (RULES["TV1_c"], RULES["TV1_c"]),
                "above": (RULES["TV1_d"], RULES["TV1_d"])},
    "topvia2": {"size": RULES["TV2_a"], "space": RULES["TV2_b"], "below": (RULES["TV2_c"], RULES["TV2_c"]),
                "above": (RULES["TV2_d"], RULES["TV2_d"])},
}
WIDTH = {"met1": RULES["M1_a"], **{metal: RULES["Mn_a"] for metal in ("met2", "met3", "met4", "met5")},
         "topmetal1": RULES["TM1_a"], "topmetal2": RULES["TM2_a"]}
SPACE = {"met1": RULES["M1_b"], **{metal: RULES["Mn_b"] for metal in ("met2", "met3", "met4", "met5")},
         "topmetal1": RULES["TM1_b"], "topmetal2": RULES["TM2_b"]}

# Devices: the kit's model names, as its ngspice models and LVS deck name them. Lengths in the netlist
# are in metres, written with the u suffix.
NFET = "sg13_lv_nmos"
VARACTOR = NFET  # source and drain tied
MIM = "cap_cmim"
RPPD = "rppd"
FINGERS = "ng"
LENGTH_SUFFIX = "u"
NFET_MIN = {"w": DEVICE_LIMITS["nmos_minW"], "l": DEVICE_LIMITS["nmos_minL"]}
MIM_LIMITS = {"min": max(RULES["Mim_a"], DEVICE_LIMITS["cmim_minLW"]), "max": math.sqrt(RULES["Mim_g"])}  # um a side

# Simulation models per corner, as signoff writes them: the kit's corner libraries by section.
MODELS = "libs.tech/ngspice/models"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")
MODEL_PARAMS = {}
MISMATCH_PARAMS = {}
COUNTED_MISMATCH = ()  # no mismatch sample is drawn on this kit yet
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SPICEINIT = tuple(f"osdi '{kit_path('libs.tech/ngspice/osdi/' + name)}'" for name in OSDI)


def model_lines(process, res="typ", cap="typ"):
    if process not in PROCESSES:
        raise ValueError(f"process {process} is not a corner of {NAME}: {', '.join(PROCESSES)}")
    for what, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise ValueError(f"{what} {value} is not a corner of {NAME}: {', '.join(PASSIVES)}")
    models = kit_path(MODELS)
    sections = (("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"), ("cornerRES.lib", f"res_{res}"),
                ("cornerCAP.lib", f"cap_{cap}"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{process}"))
    lines = []
    for name, section in sections:
        if not (models / name).is_file():
            raise ValueError(f"the model file {models / name} is missing")
        lines.append(f".lib {models / name} {section}")
    return lines + [f".include {models / 'sg13g2_bondpad.lib'}"]


# Drawing that differs between the kits. Lengths in um.
RESISTOR_IMPLANT = {"rule": "Rppd_b", "implant": "psdm", "marks": ("polyres",)}
JUNCTIONS = False  # the PSP model works out its junctions from w and ng

MOS = {
    "sd": round(RULES["Cnt_a"] + 2 * RULES["Cnt_f"], 6),  # source/drain stripe: a contact and Cnt.f to each gate
    "m1_stripe": round(RULES["V1_a"] + 2 * RULES["V1_c1"], 6),  # a via with its end enclosure each side
    "gate_gap": 0.30,  # diffusion top to the poly bar, well beyond Gat.d and Cnt.e
    "endcap": RULES["Gat_c"],
    "bar_h": round(RULES["Cnt_a"] + 2 * RULES["Cnt_d"], 6),
}

TAP_IMPLANT = ("psdm", RULES["pSD_c1"])
TAP_CUT = {"layer": "cont", "size": RULES["Cnt_a"], "end": RULES["Cnt_c"], "side": RULES["Cnt_c"]}

MIM_DRAW = {
    "plate": "capm", "bottom": "met5", "top": "topmetal1", "via": "vmim",
    "margin": RULES["Mim_c"],
    "inset": 0.48,  # TopMetal1 inside the plate's edge, as the kit's cmim PCell draws it
    "via_pitch": round(RULES["TV1_a"] + VMIM_SPACE, 6),
    "via_inset": RULES["TV1_d"],
}

# Array of band units: each plate's riser climbs from Metal5 to the TopMetal2 bus beside it. The riser's
# TopMetal1 stays TM1.b off the top plate's, which stops Mim.c plus the inset inside the plate's edge.
RISER_INSET = round(RULES["TM1_b"] - MIM_DRAW["margin"] - MIM_DRAW["inset"], 6)
# A stack from Metal3 to TopMetal1 is TV1.a plus twice TV1.d wide, too wide for every line to land on the
# unit's B and VOFF bars. The lines are as wide as Mn.d's area asks where they land on the 0.3 um bars, and
# VSS alone climbs, on a pad over the VOFF and VSS slots in the top ring row.
TV1_LANDING = round(RULES["TV1_a"] + 2 * RULES["TV1_d"], 6)
LINE_W = round(math.ceil(RULES["Mn_d"] / 0.3 / GRID - 1e-9) * GRID, 6)
ARRAY = {
    "bus": "topmetal2", "riser": round(RISER_INSET + RULES["TM2_a"], 6), "riser_inset": RISER_INSET,
    "bus_max": RULES["Slt_c"],  # each sheet no wider than TopMetal2 may be without slits
    "line": "met3", "line_w": LINE_W,
    "line_space": max(RULES["Mn_e"], round(TV1_LANDING - 2 * LINE_W, 6)),  # two slots and a space hold the pad
    "vss_pad": True,
    "row_gap": 1.0,  # the unit's tap to the resistor heads of the unit below
}

# band unit: MIM plates on Metal5 and TopMetal1. The spine and its TopMetal1 bar hold two by two TopVia1.
TWO_BY_TWO = round(2 * RULES["TV1_a"] + RULES["TV1_b"] + 2 * RULES["TV1_d"], 6)
BAND = {
    "spine": TWO_BY_TWO, "plate_gap": 1.2,
    "bar_h": TWO_BY_TWO,
    "bar_overlap": 2.0,  # into the plate's TopMetal1, which stops 1.08 um inside the bottom plate
    "head_h": 0.9, "voff_bar": (0.0, 0.3), "res_y": 5.0, "res_w": 0.5, "res_pitch": 1.5,
    "via_enclosure": RULES["V1_c1"],
}

# rppd: each segment a vertical GatPoly stripe whose heads carry one contact
RESISTOR = {"least_gap": 0.5}  # between segments, for the metal-1 pads and joins


def mos_implant(drawing, diff):
    """None: an NMOS is Activ without pSD."""


def gate_contacts(drawing, bar):
    drawing.cuts("cont", bar, RULES["Cnt_d"])
    return drawing.rect("met1", bar)


def stripe_contacts(drawing, area):
    cuts = drawing.cuts("cont", area, ((area.w - RULES["Cnt_a"]) / 2, RULES["Cnt_c"]))
    half = MOS["m1_stripe"] / 2
    end = RULES["M1_c1"]
    return drawing.rect("met1", Box(round(area.cx - half, 6), round(min(c.y0 for c in cuts) - end, 6),
                                    round(area.cx + half, 6), round(max(c.y1 for c in cuts) + end, 6)))


def tie_gate(drawing, pad, stripe, outward):
    """A dummy's poly pad tied to its source or drain stripe: a contact at the pad's outer end, metal 1 to the stripe."""
    r = RULES
    cut_x0 = round(pad.x0 + r["Cnt_d"] if outward < 0 else pad.x1 - r["Cnt_d"] - r["Cnt_a"], 6)
    cut = drawing.rect("cont", Box(cut_x0, round(pad.y0 + r["Cnt_d"], 6), round(cut_x0 + r["Cnt_a"], 6),
                                   round(pad.y0 + r["Cnt_d"] + r["Cnt_a"], 6)))
    half = MOS["m1_stripe"] / 2
    drawing.rect("met1", Box(round(min(stripe.cx - half, cut.x0 - r["M1_c1"]), 6), pad.y0,
                             round(max(stripe.cx + half, cut.x1 + r["M1_c1"]), 6), pad.y1))
    drawing.rect("met1", Box(round(stripe.cx - half, 6), round(stripe.h / 2 + stripe.y0, 6), round(stripe.cx + half, 6), pad.y1))


def tap_contacts(drawing, box, vertical=False, corners=True):
    drawing.cuts("cont", box, RULES["Cnt_c"])
    return drawing.rect("met1", box)


def resistor_model(w):
    if w < DEVICE_LIMITS["rppd_minW"]:
        return None, f"the kit's rppd is at least {DEVICE_LIMITS['rppd_minW']:g} um wide, not {w!r}"
    return RPPD, None


def poly_resistor(drawing, l, segments, w, pitch):
    """Segments of l um of body from y = head at x = k * pitch, in series; (poly boxes, the ends' metal-1 boxes)."""
    if l < DEVICE_LIMITS["rppd_minL"]:
        raise KitError(f"an rppd segment is at least {DEVICE_LIMITS['rppd_minL']:g} um long, not {l:g}")
    r = RULES
    to_body, over = r["rppd_cont_to_body"], r["rppd_met_over_cont"]
    head = round(to_body + r["Cnt_a"] + r["Cnt_d"], 6)
    length = round(l + 2 * head, 6)
    polys, pads = [], []
    for k in range(segments):
        x0 = round(k * pitch, 6)
        poly = drawing.rect("poly", Box(x0, 0, round(x0 + w, 6), length))
        polys.append(poly)
        drawing.rect("polyres", Box(x0, head, poly.x1, round(length - head, 6)))
        pair = []
        for y0 in (r["Cnt_d"], round(length - head + to_body, 6)):  # bottom contact, then top
            area = Box(x0, y0, poly.x1, round(y0 + r["Cnt_a"], 6))
            cuts = drawing.cuts("cont", area, (r["Cnt_d"], 0.0))
            pad = Box(round(cuts[0].x0 - r["M1_c1"], 6), round(y0 - over, 6), round(cuts[-1].x1 + r["M1_c1"], 6), round(area.y1 + over, 6))
            pair.append(drawing.rect("met1", pad))
        pads.append(pair)
    whole = Box(polys[0].x0, 0, polys[-1].x1, length)
    body = Box(whole.x0, head, whole.x1, round(length - head, 6))
    drawing.rect("salblock", body.grown(r["Sal_c"], 0))
    drawing.rect("psdm", whole.grown(r["Rppd_b"]))
    drawing.rect("extblock", whole.grown(r["Rppd_b"]))

    # series string in metal 1: segment k joins k + 1 at the top where k is even, at the bottom where k is odd
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = pads[k][end], pads[k + 1][end]
        drawing.rect("met1", Box(a.x0, a.y0, b.x1, a.y1))
    return polys, [pads[0][0], pads[-1][0 if segments % 2 == 0 else 1]]


def resistor_devices(name, model, l, segments, w, nets):
    """One device a segment, in series, so that each segment's body capacitance sits at its own ends."""
    first, last, sub = nets
    inner = [f"{name}_{k}" for k in range(1, segments)]
    ends = [first, *inner, last]
    return [Device(f"{name}{k}", model, [ends[k], ends[k + 1], sub], {"w": w, "l": l}, needs=("w", "l"),
                   units={"w": LENGTH_SUFFIX, "l": LENGTH_SUFFIX}) for k in range(segments)]
