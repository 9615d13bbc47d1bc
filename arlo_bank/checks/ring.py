"""Guard ring enclosure: every transistor diffusion inside a closed, contacted p+ substrate tap ring."""

from __future__ import annotations

import klayout.db as db

from . import CheckError, Finding, Result, place, place_text, read_cell, region

MESSAGE = "guard ring does not enclose the diffusion"
OK = "inside one closed ring"
SIDES = ("left", "bottom", "right", "top")


def rings(shapes: db.Region) -> list:
    """(ring, holes) of each merged polygon that has a hole, as regions."""
    found = []
    for polygon in shapes.each():
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]
        if holes:
            found.append((db.Region(polygon), holes))
    return found


def inside(shape: db.Region, area: db.Region) -> bool:
    return (shape - area).is_empty()


def metal_closed(shape: db.Region, metal: db.Region) -> bool:
    """A metal polygon that closes around the diffusion. Metal over part of the diffusion (a strap to the ring)
    counts as the ring's inside, but some of the diffusion must lie in a hole."""
    for polygon in metal.each():
        if polygon.holes() and inside(shape, db.Region(db.Polygon(list(polygon.each_point_hull())))):
            if not inside(shape, db.Region(polygon)):
                return True
    return False


def beside(box: db.Box, hole: db.Box, side: str) -> bool:
    """A contact on one side of the hole, facing it: corner contacts face no side."""
    facing_x = box.top > hole.bottom and box.bottom < hole.top
    facing_y = box.right > hole.left and box.left < hole.right
    return {"left": box.right <= hole.left and facing_x, "right": box.left >= hole.right and facing_x,
            "bottom": box.top <= hole.bottom and facing_y, "top": box.bottom >= hole.top and facing_y}[side]


def bare_sides(contacts: db.Region, hole: db.Box) -> list:
    boxes = [contact.bbox() for contact in contacts.each()]
    return [side for side in SIDES if not any(beside(box, hole, side) for box in boxes)]


def sides_text(sides: list) -> str:
    names = sides[0] if len(sides) == 1 else f"{', '.join(sides[:-1])} and {sides[-1]}"
    return f"{names} side" if len(sides) == 1 else f"{names} sides"


def check(path, cell_name: str, kit) -> Result:
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu

    diffusion = region(layout, cell, kit, "diff")
    poly = region(layout, cell, kit, "poly")

    # A deleted ring can take its layers out of the file, so these are read as empty where absent.
    implant = region(layout, cell, kit, "psdm", needed=False)
    well = region(layout, cell, kit, "nwell", needed=False)
    contacts = region(layout, cell, kit, kit.TAP_CUT["layer"], needed=False)
    metal = region(layout, cell, kit, "met1", needed=False)

    # devices: diffusion crossed by poly
    if kit.LAYERS["diff"] == kit.LAYERS["tap"]:
        # One active layer holds devices and taps (SG13G2's Activ). It is split at the p+ substrate tap's
        # edge, and every piece that poly crosses is a device, so device active never counts as a ring.
        substrate_active = (diffusion & implant) - well
        pieces = db.Region()
        pieces.merged_semantics = False
        for part in (diffusion - substrate_active, substrate_active):
            for polygon in part.each():
                pieces.insert(polygon)
        device_area = pieces.overlapping(poly)
        tap = diffusion - device_area
    else:
        device_area = diffusion.overlapping(poly)
        tap = region(layout, cell, kit, "tap", needed=False)
    devices = sorted(device_area.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not devices:
        raise CheckError(f"{cell_name} has no transistor diffusion (diff crossed by poly) to check")

    substrate = (tap & implant) - well
    substrate_rings = rings(substrate)
    tap_rings = rings(tap)

    findings = []
    for device in devices:
        shape = db.Region(device)
        where = place(device, dbu)
        around = [(ring, hole) for ring, holes in substrate_rings for hole in holes if inside(shape, hole)]
        if not around:
            if any(inside(shape, hole) for _, holes in tap_rings for hole in holes):
                detail = "its tap ring is not a p+ substrate tap (psdm over it, outside nwell)"
            else:
                detail = "no closed tap ring around it"
            findings.append(Finding(cell_name, where, MESSAGE, detail))
            continue

        if not metal_closed(shape, metal):
            findings.append(Finding(cell_name, where, MESSAGE, "its metal 1 is open"))

        # tied when any ring around it has contacts facing every side
        bare = [(ring, bare_sides(contacts.inside(ring), hole.bbox())) for ring, hole in around]
        if all(sides for _, sides in bare):
            for ring, sides in bare:
                ring_place = place_text(place(ring, dbu))
                findings.append(Finding(cell_name, where, MESSAGE, f"the tap ring at {ring_place} has no contacts on its {sides_text(sides)}"))
    return Result(cell_name, len(devices), findings)
