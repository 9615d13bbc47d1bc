"""P+ implant over poly resistors: it encloses each resistor's poly, body and heads, by the kit's rule."""

from __future__ import annotations

import klayout.db as db

from . import CheckError, Finding, Result, place, place_text, read_cell, region

MESSAGE = "implant does not enclose the poly resistor"
OK = "enclosed by the P+ implant by the kit's rule"


def shortfall(poly: db.Region, implant: db.Region, enclosure: float, rule: str, layer: str = "psdm") -> str:
    if (poly & implant).is_empty():
        return f"no {layer} over it"
    if not (poly - implant).is_empty():
        return f"{layer} covers only part of it"
    return f"{layer} encloses it by less than {rule}'s {enclosure:.3f} um"


def check(path, cell_name: str, kit) -> Result:
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    what = getattr(kit, "RESISTOR_IMPLANT", None)
    if what is None:
        raise CheckError(f"kit {kit.NAME} names no implant rule for its poly resistors")
    rule, layer = what["rule"], what["implant"]
    if rule not in kit.RULES:
        raise CheckError(f"kit {kit.NAME} has no rule {rule}")
    enclosure = kit.RULES[rule]
    grow = round(enclosure / dbu)

    # resistors: each poly polygon under one of the kit's resistor marks, heads included
    poly = region(layout, cell, kit, "poly")
    marks = db.Region()
    for mark in what["marks"]:
        marks += region(layout, cell, kit, mark, needed=False)
    resistors = sorted(poly.overlapping(marks.merged()).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not resistors:
        raise CheckError(f"{cell_name} has no poly resistor (poly under {' or '.join(what['marks'])}) to check")

    # A deleted implant can take psdm out of the file, so it is read as empty where absent.
    implant = region(layout, cell, kit, layer, needed=False)

    findings = []
    for resistor in resistors:
        shape = db.Region(resistor)
        # sizing's mode 2 keeps square corners square
        uncovered = shape.sized(grow) - implant
        if not uncovered.is_empty():
            short = sorted(place(polygon, dbu) for polygon in uncovered.each())
            detail = f"{shortfall(shape, implant, enclosure, rule, layer)}; uncovered: {', '.join(place_text(box) for box in short)}"
            findings.append(Finding(cell_name, place(resistor, dbu), MESSAGE, detail))
    return Result(cell_name, len(resistors), findings)
