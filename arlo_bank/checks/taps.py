"""Tap contacts of a varactor array: every tap region beside or between its gates holds a licon (licon.16)."""

from __future__ import annotations

import klayout.db as db

from . import CheckError, Finding, Result, place, read_cell, region

MESSAGE = "tap is not contacted"
OK = "each holding a licon"


def centre(polygon, upright: bool) -> int:
    box = polygon.bbox()
    return box.center().y if upright else box.center().x


def name_of(row: int, gates: list, piece, upright: bool) -> str:
    """A tap region named by its row and the gates on either side of it, counted from the left (or bottom)."""
    ends = ("bottom", "top") if upright else ("left", "right")
    before = sum(1 for gate in gates if gate < centre(piece, upright))
    if before == 0:
        return f"row {row}, {ends[0]} end"
    if before == len(gates):
        return f"row {row}, {ends[1]} end"
    return f"row {row}, gap {before} (between gates {before} and {before + 1})"


def check(path, cell_name: str, kit) -> Result:
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    tap = region(layout, cell, kit, "tap")
    poly = region(layout, cell, kit, "poly")

    # Every licon may be gone from a faulted row, or from the file: that is a finding, not a missing layer.
    licon = region(layout, cell, kit, "licon", needed=False)
    well = region(layout, cell, kit, "nwell", needed=False)

    # varactor gates: poly over a tap in the n-well; the channel under each is not a tap
    gates = poly & tap & well
    if gates.is_empty():
        raise CheckError(f"{cell_name} has no varactor gate (poly over a tap in the n-well) to check")

    # A contact counts only wholly inside its region, so one astride the edge or on the gate does not.
    pieces = (tap - poly).merged()
    contacted = pieces.interacting(licon.inside(pieces))

    # rows: the taps that gates cross, counted from the bottom, then from the left
    findings = []
    checked = 0
    taps = sorted(tap.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    rows = [polygon for polygon in taps if not gates.interacting(db.Region(polygon)).is_empty()]
    for polygon in taps:
        area = db.Region(polygon)
        box = polygon.bbox()
        upright = box.height() > box.width()
        across = sorted(centre(gate, upright) for gate in (gates & area).each())
        for piece in sorted((pieces & area).each(), key=lambda shape: centre(shape, upright)):
            checked += 1
            if not contacted.interacting(db.Region(piece)).is_empty():
                continue
            name = name_of(rows.index(polygon) + 1, across, piece, upright) if across else "tap with no gate"
            findings.append(Finding(cell_name, place(piece, dbu), MESSAGE, f"{name} holds no licon"))
    return Result(cell_name, checked, findings)
