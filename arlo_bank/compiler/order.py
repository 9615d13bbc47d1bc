"""Common-centroid order of unit groups on a grid of sites."""

from __future__ import annotations

import dataclasses
import math

TOLERANCE = 1e-9  # um; far below the kit's grid, so half a pitch passes and one grid step more fails


class OrderError(ValueError):
    """Groups or a rule that no order can serve."""


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    units: int


@dataclasses.dataclass(frozen=True)
class Rule:
    """A placement rule: its name and the active sites, columns by rows (the dummy ring lies outside)."""

    name: str
    columns: int
    rows: int


RULES = ("common_centroid",)


def checked(groups, rule: Rule) -> list:
    if rule.name not in RULES:
        raise OrderError(f"no placement rule {rule.name!r}: the rules are {', '.join(RULES)}")
    for name in ("columns", "rows"):
        value = getattr(rule, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise OrderError(f"rule {rule.name}: {name} must be a whole number of at least 1, not {value!r}")
    groups = list(groups)
    if not groups:
        raise OrderError("no groups")
    names = set()
    for group in groups:
        if isinstance(group.units, bool) or not isinstance(group.units, int) or group.units < 1:
            raise OrderError(f"group {group.name} has {group.units!r} units; a group holds at least one")
        if group.name in names:
            raise OrderError(f"group {group.name} is named twice")
        names.add(group.name)
    total, sites = sum(group.units for group in groups), rule.columns * rule.rows
    if total != sites:
        raise OrderError(f"the groups hold {total} units and rule {rule.name} has {rule.columns} x {rule.rows} = {sites} sites; "
                         "they must be equal")
    return groups


def orbits(columns: int, rows: int) -> tuple:
    """The sites in mirrored pairs through the centre, nearest first, and the centre site where there is one."""
    cx, cy = (columns - 1) / 2, (rows - 1) / 2

    def key(site):
        dx, dy = site[0] - cx, site[1] - cy
        return (round(dx * dx + dy * dy, 9), round(math.atan2(dy, dx) % (2 * math.pi), 9))

    pairs, taken, centre = [], set(), None
    for site in sorted(((c, r) for c in range(columns) for r in range(rows)), key=key):
        if site in taken:
            continue
        partner = (columns - 1 - site[0], rows - 1 - site[1])
        taken |= {site, partner}
        if partner == site:
            centre = site
        else:
            pairs.append((site, partner))
    return pairs, centre


def common_centroid(groups, rule: Rule) -> dict:
    """{group name: [(column, row), ...]}: the groups in their given order take mirrored pairs of sites, nearest
    the centre first, so the units switched on so far and each group of two or more stay centred. A group of odd
    count takes the centre site, or the half of a pair whose other half the next odd group takes."""
    groups = checked(groups, rule)
    pairs, centre = orbits(rule.columns, rule.rows)
    placed, pending = {}, None
    for group in groups:
        sites, wanted = [], group.units
        if wanted % 2:
            if pending is not None:
                sites.append(pending)
                pending = None
            elif centre is not None:
                sites.append(centre)
                centre = None
            elif pairs:
                first, pending = pairs.pop(0)
                sites.append(first)
            wanted -= len(sites)
        while wanted >= 2 and pairs:
            sites += pairs.pop(0)
            wanted -= 2
        if wanted:
            raise OrderError(f"the counts {', '.join(str(one.units) for one in groups)} do not fit rule {rule.name} on "
                             f"{rule.columns} x {rule.rows}: group {group.name} finds no mirrored sites left")
        placed[group.name] = sites
    worst = worst_offset(centres(placed, [group.name for group in groups], (1.0, 1.0)), (1.0, 1.0),
                         ((rule.columns - 1) / 2, (rule.rows - 1) / 2))
    if not worst.within:
        raise OrderError(f"the counts {', '.join(str(group.units) for group in groups)} do not fit rule {rule.name} on "
                         f"{rule.columns} x {rule.rows}: {worst.what} is {worst.ratio:.3f} of a pitch off centre in {worst.axis}")
    return placed


def centres(placed: dict, order: list, pitch: tuple) -> list:
    """The sets whose centroids must hold, as (name, [(x, y) um]): the units on after each group in order, then
    each group of two or more units."""
    sets, on = [], []
    for name in order:
        points = [(c * pitch[0], r * pitch[1]) for c, r in placed[name]]
        on = on + points
        sets.append((f"the units on after {name}", list(on)))
    sets += [(f"group {name}", [(c * pitch[0], r * pitch[1]) for c, r in placed[name]]) for name in order if len(placed[name]) > 1]
    return sets


@dataclasses.dataclass(frozen=True)
class Offset:
    what: str
    axis: str
    offset: float  # um
    pitch: float  # um, on that axis

    @property
    def ratio(self):
        return self.offset / self.pitch

    @property
    def within(self):
        return self.offset <= self.pitch / 2 + TOLERANCE


def offsets(sets: list, pitch: tuple, centre: tuple) -> list:
    """Each set's centroid offset from centre, in um and in pitches, on each axis."""
    found = []
    for what, points in sets:
        if not points:
            raise OrderError(f"{what} holds no unit")
        for axis, index in (("x", 0), ("y", 1)):
            if not pitch[index] > 0:
                raise OrderError(f"the pitch in {axis} is {pitch[index]!r}; it must be positive")
            offset = abs(sum(point[index] for point in points) / len(points) - centre[index])
            found.append(Offset(what, axis, offset, pitch[index]))
    return found


def worst_offset(sets: list, pitch: tuple, centre: tuple) -> Offset:
    """The largest offset in pitches; the first of equal ones."""
    found = offsets(sets, pitch, centre)
    if not found:
        raise OrderError("no sets to judge")
    worst = found[0]
    for one in found[1:]:
        if one.ratio > worst.ratio:
            worst = one
    return worst


def check(sets: list, pitch: tuple, centre: tuple) -> Offset:
    """The worst offset, or an OrderError where it lies more than half a pitch off centre."""
    worst = worst_offset(sets, pitch, centre)
    if not worst.within:
        raise OrderError(f"{worst.what} lies {worst.offset:.4f} um off centre in {worst.axis}, "
                         f"more than half the {worst.pitch:g} um pitch")
    return worst
