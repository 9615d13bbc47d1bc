"""Band array figures from the array_q bench's AC data."""

import re
from pathlib import Path

from .q import MeasureError, impedance

PREFIX = "array_q_k"
UNIT_FILE = "array_q_unit"
UNIT_VECTORS = ("v(pu)", "v(nu)", "i(vpu)", "i(vnu)")


def codes(folder) -> int:
    """N, the largest k of the files array_q_k0 ... array_q_kN, all of which must be there."""
    found = sorted(int(match[1]) for path in Path(folder).glob(f"{PREFIX}*") if (match := re.fullmatch(rf"{PREFIX}(\d+)", path.name)))
    if not found:
        raise MeasureError(f"{folder}: no {PREFIX}<k> files; the deck did not write them")
    if found != list(range(found[-1] + 1)) or found[-1] < 1:
        raise MeasureError(f"{folder}: the files {PREFIX}<k> hold k = {', '.join(map(str, found))}; k = 0 to N, N at least 1, are needed")
    return found[-1]


def array_q(folder, f_q=None):
    """Figures of the files array_q_k0 ... array_q_kN (k units on) and array_q_unit (one unit alone, on), each read
    as switch_q reads its files. step_spread is the largest step C(k) - C(k-1) over the smallest, negative where C
    falls. bus_r_ohm is the series resistance per side that, added to N units alone, gives the array's Q at k = N:
    Re Z(unit) / N x (Q(unit) / Q(N) - 1) / 2. It is effective, because the wiring's loss-free capacitance raises
    Q(N)."""
    folder = Path(folder)
    last = codes(folder)
    z = [impedance(folder / f"{PREFIX}{k}", f_q) for k in range(last + 1)]
    unit = impedance(folder / UNIT_FILE, f_q, UNIT_VECTORS)
    if len({one.frequency for one in [*z, unit]}) != 1:
        raise MeasureError(f"{folder}: the files are not all at one frequency")
    c = [one.c_side * 1e15 for one in z]
    steps = [c[k] - c[k - 1] for k in range(1, last + 1)]
    if min(steps) == 0:
        raise MeasureError(f"{folder}: C per side does not move from k = {steps.index(0)} to k = {steps.index(0) + 1}")
    figures = {f"c_k{k}_ff": c[k] for k in range(last + 1)}
    figures |= {f"q_k{k}": z[k].q for k in range(last + 1)}
    figures["q_min"] = min(z[k].q for k in range(1, last + 1))
    figures["step_spread"] = max(steps) / min(steps)
    figures["unit_q"] = unit.q
    figures["bus_r_ohm"] = unit.z.real / last * (unit.q / z[last].q - 1) / 2
    return figures


def worst_difference(reference: dict, other: dict, names) -> tuple:
    """(name, other / reference - 1) of the largest difference over names; the first of equal ones."""
    worst = None
    for name in names:
        if name not in reference or name not in other:
            raise MeasureError(f"{name} is not in both sets of figures")
        if reference[name] == 0:
            raise MeasureError(f"{name} is 0 in the reference, so no relative difference")
        difference = other[name] / reference[name] - 1
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (name, difference)
    if worst is None:
        raise MeasureError("no figures to compare")
    return worst
