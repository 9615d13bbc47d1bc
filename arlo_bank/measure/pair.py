"""Cross-coupled pair over its tail current, from the pair_sweep bench."""

import math
from pathlib import Path

from .q import F_TOLERANCE, MeasureError, mixed_columns, read_wrdata

SWEEP_FILE = "pair_sweep.dat"
REAL_COLUMNS = ("itail_a", "v_tail_v")
COMPLEX_COLUMNS = ("v(p)", "v(n)", "i(vp)", "i(vn)")


def pair_sweep(folder, f_q=None):
    """One dict a tail current, rising: {itail_ma, g_side_ms, c_side_ff, v_tail_v}, per side as twice the
    differential admittance (i(vn) - i(vp)) / 2 / (v(p) - v(n))."""
    path = Path(folder) / SWEEP_FILE
    names, rows = read_wrdata(path)
    found = mixed_columns(path, names, REAL_COLUMNS, COMPLEX_COLUMNS)

    frequency = rows[0][0] if f_q is None else f_q
    if not frequency > 0:
        raise MeasureError(f"{path}: frequency {frequency:g} Hz")
    sweep = []
    for number, row in enumerate(rows, start=2):
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        if abs(row[0] - frequency) > F_TOLERANCE * frequency:
            raise MeasureError(f"{path}, line {number}: a row at {row[0]:g} Hz, not at {frequency:g} Hz")
        value = {name: complex(row[found[name][0]], row[found[name][1]]) for name in COMPLEX_COLUMNS}
        voltage = value["v(p)"] - value["v(n)"]
        if voltage == 0:
            raise MeasureError(f"{path}, line {number}: no voltage between P and N")
        y = (value["i(vn)"] - value["i(vp)"]) / 2 / voltage
        sweep.append({"itail_ma": row[found["itail_a"]] * 1e3, "g_side_ms": 2 * y.real * 1e3,
                      "c_side_ff": 2 * y.imag / (2 * math.pi * frequency) * 1e15, "v_tail_v": row[found["v_tail_v"]]})

    currents = [one["itail_ma"] for one in sweep]
    if currents[0] <= 0 or any(b <= a for a, b in zip(currents, currents[1:])):
        raise MeasureError(f"{path}: the tail currents are not a rising sweep from above zero")
    return sweep


def sweep_ends(folder, f_q=None):
    """The sweep's first and last rows as flat figures, for the post step."""
    sweep = pair_sweep(folder, f_q)
    figures = {}
    for end, row in (("lo", sweep[0]), ("hi", sweep[-1])):
        figures |= {f"{name}_{end}": value for name, value in row.items()}
    return figures
