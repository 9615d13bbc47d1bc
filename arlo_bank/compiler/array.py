"""Array of differential units in common-centroid order, inside a ring of dummies."""

from __future__ import annotations

import klayout.db as db

from ..layout import Box, Drawing, LayoutError, on_grid, snap
from ..netlist import Circuit, Device
from ..primitives import Primitive
from ..primitives.mim import mim
from . import order

NEEDS = ("P", "N", "B", "VOFF", "VSS", "mim", "lane")


def _one(unit: Primitive, name: str):
    found = unit.terminals.get(name)
    if not found:
        raise LayoutError(f"the unit {unit.drawing.name} gives no {name} terminal; an array needs {', '.join(NEEDS)}")
    return found[0]


def _r(value: float) -> float:
    return round(value, 6)


def _landing_height(kit, bottom: str, top: str) -> float:
    """The least height of a via stack from metal bottom up to metal top."""
    metals = kit.METALS
    need = 0.0
    for metal in metals[metals.index(bottom):metals.index(top)]:
        rule = kit.VIAS[kit.CUTS[metal]]
        need = max(need, rule["size"] + 2 * max(rule["below"][1], rule["above"][1]))
    return snap(need, kit.GRID)


def _pad_at(kit, x0: float, x1: float, width: float, passing: list, space: float) -> float:
    """The left edge of a pad width um wide over the slot x0 to x1: centred, else flush with either edge, at least
    space from every slot passing by."""
    for left in (snap((x0 + x1 - width) / 2, kit.GRID, up=False), _r(x1 - width), x0):
        if all(left + width + space <= a + 1e-9 or b + space <= left + 1e-9 for a, b in passing):
            return left
    raise LayoutError(f"no {width:g} um pad over the VSS line at {x0:g} to {x1:g} um clears the lines beside it")


def dummy(kit, unit: Primitive, layout, name: str) -> tuple:
    """A dummy at the unit's pitch: the unit's two MIMs, each top plate tied to its bottom plate by a bar across
    the middle. Returns the drawing, its tie bar and the MIMs' sides."""
    drawing = Drawing(kit, name, layout)
    draw = kit.MIM_DRAW
    plates = [box for _, box in unit.terminals["mim"]]
    if len(plates) != 2:
        raise LayoutError(f"the unit {unit.drawing.name} gives {len(plates)} MIM plates; a differential unit has two")
    for plate in plates:
        cap = mim(kit, _r(plate.w), _r(plate.h), name=f"{name}_mim")
        drawing.place(cap.drawing, plate.x0, plate.y0)

    # tie bar across the middle, landing on a tab of each bottom plate
    left, right = sorted(plates, key=lambda box: box.x0)
    bar_h, overlap, margin = kit.BAND["bar_h"], kit.BAND["bar_overlap"], draw["margin"]
    y0 = snap(left.cy - bar_h / 2, kit.GRID)
    y1 = _r(y0 + bar_h)
    tab = _landing_height(kit, draw["bottom"], draw["top"])
    for edge, sign in ((_r(left.x1 + margin), 1), (_r(right.x0 - margin), -1)):
        box = Box(edge, y0, _r(edge + tab), y1) if sign > 0 else Box(_r(edge - tab), y0, edge, y1)
        drawing.stack(draw["bottom"], draw["top"], box)
    bar = drawing.rect(draw["top"], Box(_r(left.x1 - overlap), y0, _r(right.x0 + overlap), y1))
    return drawing, bar, [(_r(plate.w), _r(plate.h)) for plate in plates]


def compile_array(kit, unit: Primitive, groups, rule: order.Rule, name: str = "band_array") -> Primitive:
    groups = order.checked(groups, rule)
    placed = order.common_centroid(groups, rule)
    array_rule = kit.ARRAY
    bus, line_metal, riser, inset = array_rule["bus"], array_rule["line"], array_rule["riser"], array_rule["riser_inset"]
    bottom_metal, top_metal = kit.MIM_DRAW["bottom"], kit.MIM_DRAW["top"]
    terminals = {key: _one(unit, key) for key in NEEDS}
    for key in ("P", "N"):
        if terminals[key][0] != bottom_metal:
            raise LayoutError(f"the unit's {key} plate is on {terminals[key][0]}, not the MIM's bottom metal {bottom_metal}")
    extent = unit.drawing.bbox()
    p_plate, n_plate = terminals["P"][1], terminals["N"][1]
    if abs(p_plate.x0 - extent.x0) > 1e-9 or abs(n_plate.x1 - extent.x1) > 1e-9:
        raise LayoutError("the unit's P and N plates must be its left and right edges, where the risers climb")

    # pitches: two risers and the bus metal's spacing between neighbouring units
    gap = max(kit.SPACE[bus], kit.BAND["plate_gap"])
    pitch_x = _r(extent.w + 2 * riser + gap)
    pitch_y = _r(extent.h + array_rule["row_gap"])
    columns, rows = rule.columns + 2, rule.rows + 2

    array = Drawing(kit, name)
    layout = array.layout
    unit_cell = layout.create_cell(unit.drawing.name)
    unit_cell.copy_tree(unit.drawing.cell)
    dummy_drawing, tie, sides = dummy(kit, unit, layout, f"{name}_dummy")

    def origin(column, row):
        return _r(column * pitch_x - extent.x0), _r(row * pitch_y - extent.y0)

    def instance(cell, column, row):
        x, y = origin(column, row)
        trans = db.Trans(db.Vector(on_grid(x, kit.GRID), on_grid(y, kit.GRID)))
        array.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    site_of = {}
    for group in groups:
        for index, (column, row) in enumerate(placed[group.name]):
            site_of[(column + 1, row + 1)] = (group.name, index)
    for column in range(columns):
        for row in range(rows):
            instance(unit_cell if (column, row) in site_of else dummy_drawing.cell, column, row)

    # risers: each plate's full edge up to the bus metal
    active_rows = range(1, rule.rows + 1)
    for column in range(1, rule.columns + 1):
        for row in active_rows:
            x, y = origin(column, row)
            low, high = _r(y + p_plate.y0), _r(y + p_plate.y1)
            for edge, sign in ((_r(x + p_plate.x0), -1), (_r(x + n_plate.x1), 1)):
                outer = _r(edge + sign * riser)
                array.rect(bottom_metal, Box(min(edge, outer), low, max(edge, outer), high))
                inner = _r(edge + sign * inset)
                array.stack(bottom_metal, bus, Box(min(inner, outer), low, max(inner, outer), high))

    # buses: P over each column's left half, N over its right half, fed at mid-height
    ports = {}
    y_low = _r(origin(0, 1)[1] + p_plate.y0)
    y_high = _r(origin(0, rule.rows)[1] + p_plate.y1)
    middle = snap((y_low + y_high) / 2, kit.GRID)
    for column in range(1, rule.columns + 1):
        x, _ = origin(column, 0)
        centre = snap(x + extent.cx, kit.GRID)
        half_space = snap(kit.SPACE[bus] / 2, kit.GRID)
        outer = (_r(x + p_plate.x0 - riser), _r(x + n_plate.x1 + riser))
        inner = [_r(centre - half_space), _r(centre + half_space)]
        if "bus_max" in array_rule:
            inner = [min(inner[0], _r(outer[0] + array_rule["bus_max"])), max(inner[1], _r(outer[1] - array_rule["bus_max"]))]
        left = array.rect(bus, Box(outer[0], y_low, inner[0], y_high))
        right = array.rect(bus, Box(inner[1], y_low, outer[1], y_high))
        for text, edge in (("P", left.x0), ("N", _r(right.x1 - riser))):
            pin = Box(edge, _r(middle - riser / 2), _r(edge + riser), _r(middle + riser / 2))
            array.label(bus, text, pin)
            ports.setdefault(text, []).append((bus, pin))

    # Lines through each column's lane: a line a group, and VOFF and VSS. The lower half's units are reached from
    # the bottom edge and the upper half's from the top, so a line slot serves one unit of each half.
    lane = terminals["lane"][1]
    space = max(kit.SPACE[line_metal], array_rule["line_space"])
    need = _landing_height(kit, "met1", line_metal)
    climb = _landing_height(kit, line_metal, top_metal)
    # Where the kit asks for a pad, the lines are only as wide as their vias to the bars, and VSS climbs to the
    # top ring row's tie bar on a pad as wide as its vias to the top metal, beside no other line.
    pad = array_rule.get("vss_pad", False)
    width = max(kit.WIDTH[line_metal], array_rule["line_w"], need, 0.0 if pad else climb)
    bottom_edge = _r(origin(0, 0)[1] + extent.y0)
    top_edge = _r(origin(0, rows - 1)[1] + extent.y1)
    half = rule.rows // 2
    for column in range(1, rule.columns + 1):
        x, _ = origin(column, 0)
        # each half's groups, nearest its edge first
        lower = list(dict.fromkeys(site_of[(column, row)][0] for row in range(1, half + 1)))
        upper = list(dict.fromkeys(site_of[(column, row)][0] for row in range(rule.rows, half, -1)))
        shared = max(len(lower), len(upper))
        # VOFF's bar is the unit's shortest, so the supplies take the middle slots
        order_slots = [*range(shared // 2), "VOFF", "VSS", *range(shared // 2, shared)]
        span = len(order_slots) * width + (len(order_slots) - 1) * space
        start = snap(x + lane.cx - span / 2, kit.GRID, up=False)
        if start < x + lane.x0 + space - 1e-9 or start + span > x + lane.x1 - space + 1e-9:
            raise LayoutError(f"{len(order_slots)} lines of {line_metal} don't fit the unit's lane of {lane.w:g} um")
        place = {slot: (_r(start + k * (width + space)), _r(start + k * (width + space) + width)) for k, slot in enumerate(order_slots)}
        lines = [(net, place[k], "bottom") for k, net in enumerate(lower)] + [(net, place[k], "top") for k, net in enumerate(upper)]
        lines += [("VOFF", place["VOFF"], "bottom"), ("VSS", place["VSS"], "bottom")]
        reach = {}  # (net, edge): the line's far end
        for row in active_rows:
            group = site_of[(column, row)][0]
            edge = "bottom" if row <= half else "top"
            _, y = origin(column, row)
            for net, terminal, side in ((group, "B", edge), ("VOFF", "VOFF", "bottom"), ("VSS", "VSS", "bottom")):
                metal, bar = terminals[terminal]
                x0, x1 = next(slot for name, slot, where in lines if name == net and where == side)
                if x0 < x + bar.x0 - 1e-9 or x1 > x + bar.x1 + 1e-9:
                    raise LayoutError(f"the {net} line at {x0:g} to {x1:g} um misses the unit's {terminal} bar")
                height = max(bar.h, need)
                low = snap(y + bar.cy - height / 2, kit.GRID, up=False)
                array.stack(metal, line_metal, Box(x0, low, x1, _r(low + height)))
                far = _r(low + height) if side == "bottom" else low
                key = (net, side)
                reach[key] = far if key not in reach else (max(reach[key], far) if side == "bottom" else min(reach[key], far))
        # VSS climbs on to the top ring row's tie bar
        reach[("VSS", "bottom")] = _r(origin(column, rows - 1)[1] + tie.y1)
        for net, (x0, x1), side in lines:
            if side == "bottom":
                array.rect(line_metal, Box(x0, bottom_edge, x1, reach[(net, side)]))
                pin = Box(x0, bottom_edge, x1, _r(bottom_edge + 1.0))
            else:
                array.rect(line_metal, Box(x0, reach[(net, side)], x1, top_edge))
                pin = Box(x0, _r(top_edge - 1.0), x1, top_edge)
            array.label(line_metal, net, pin)
            ports.setdefault(net, []).append((line_metal, pin))
        for row in (rows - 1,) if pad else (0, rows - 1):
            _, y = origin(column, row)
            x0, x1 = place["VSS"]
            low, high = _r(y + tie.y0), _r(y + tie.y1)
            if pad:
                passing = [slot for net, slot, side in lines if net != "VSS"
                           and (reach[(net, side)] > low - space if side == "bottom" else reach[(net, side)] < high + space)]
                x0 = _pad_at(kit, x0, x1, climb, passing, space)
                x1 = _r(x0 + climb)
            array.stack(line_metal, top_metal, Box(x0, low, x1, high))

    # dummies to VSS: the ring rows' tie bars run the array's width, the side columns' join them up its height
    x_first, _ = origin(0, 0)
    x_last, _ = origin(columns - 1, 0)
    for row in (0, rows - 1):
        _, y = origin(0, row)
        array.rect(top_metal, Box(_r(x_first + tie.x0), _r(y + tie.y0), _r(x_last + tie.x1), _r(y + tie.y1)))
    for column in (0, columns - 1):
        x, _ = origin(column, 0)
        centre = snap(x + extent.cx, kit.GRID)
        half = snap(tie.h / 2, kit.GRID)
        array.rect(top_metal, Box(_r(centre - half), _r(origin(0, 0)[1] + tie.y0), _r(centre + half), _r(origin(0, rows - 1)[1] + tie.y1)))

    # the last unit in order: its switch nodes named in the top cell, for the stress bench
    last = groups[-1].name
    column, row = next(site for site, (group, index) in site_of.items() if group == last and index == len(placed[last]) - 1)
    x, y = origin(column, row)
    for probe in ("SWA", "SWB"):
        if probe in unit.terminals:
            metal, box = unit.terminals[probe][0]
            array.name_net(metal, f"{probe}{len(groups) - 1}", box.moved(x, y))

    # the intended circuit
    circuit = Circuit(name, ["P", "N", *(group.name for group in groups), "VOFF", "VSS"])
    number = 0
    for group in groups:
        for _ in placed[group.name]:
            circuit.place(f"U{number}", unit.circuit, ["P", "N", group.name, "VOFF", "VSS"])
            number += 1
    template = mim(kit, *sides[0]).circuit.devices[0]
    count = 0
    for column in range(columns):
        for row in range(rows):
            if (column, row) in site_of:
                continue
            for side, (w, l) in zip("AB", sides):
                circuit.add(Device(f"CD{count}{side}", template.model, ["VSS", "VSS"], {"w": w, "l": l}, needs=template.needs,
                                   units=template.units))
            count += 1
    plan = {"pitch": (pitch_x, pitch_y), "sites": site_of, "columns": columns, "rows": rows, "origin": origin}
    return Primitive(array, circuit, ports, plan)
