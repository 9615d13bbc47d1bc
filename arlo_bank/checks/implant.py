"""P+ implant over poly resistors: psdm encloses each resistor's poly, body and heads, by rpm.4."""

from __future__ import annotations

import klayout.db as db

from . import CheckError, Finding, Result, place, place_text, read_cell, region

MESSAGE = "implant does not enclose the poly resistor"
OK = "enclosed by psdm by rpm.4"
RULE = "rpm.4"


def shortfall(poly: db.Region, implant: db.Region, enclosure: float) -> str:
    if (poly & implant).is_empty():
        return "no psdm over it"
    if not (poly - implant).is_empty():
        return "psdm covers only part of it"
    return f"psdm encloses it by less than {RULE}'s {enclosure:.3f} um"


def check(path, cell_name: str, kit) -> Result:
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    if RULE not in kit.RULES:
        raise CheckError(f"kit {kit.NAME} has no rule {RULE}")
    enclosure = kit.RULES[RULE]
    grow = round(enclosure / dbu)

    # resistors: each poly polygon under urpm (res_xhigh_po) or rpm (res_high_po), heads included
    poly = region(layout, cell, kit, "poly")
    marks = region(layout, cell, kit, "urpm", needed=False) + region(layout, cell, kit, "rpm", needed=False)
    resistors = sorted(poly.overlapping(marks.merged()).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not resistors:
        raise CheckError(f"{cell_name} has no poly resistor (poly under urpm or rpm) to check")

    # A deleted implant can take psdm out of the file, so it is read as empty where absent.
    implant = region(layout, cell, kit, "psdm", needed=False)

    findings = []
    for resistor in resistors:
        shape = db.Region(resistor)
        # sizing's mode 2 keeps square corners square
        uncovered = shape.sized(grow) - implant
        if not uncovered.is_empty():
            short = sorted(place(polygon, dbu) for polygon in uncovered.each())
            detail = f"{shortfall(shape, implant, enclosure)}; uncovered: {', '.join(place_text(box) for box in short)}"
            findings.append(Finding(cell_name, place(resistor, dbu), MESSAGE, detail))
    return Result(cell_name, len(resistors), findings)
