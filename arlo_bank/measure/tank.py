"""Band edges of the tank alone, from the tank bench's AC data."""

import math
from pathlib import Path

from .q import MeasureError, _columns, read_wrdata

BANDS = 11
ENDS = ("lo", "hi")
VECTORS = ("v(p)", "v(n)")


def file_name(end: str, k: int) -> str:
    return f"tank_{end}_k{k}"


def resonance(path) -> float:
    """Hz where the impedance between P and N turns from inductive to capacitive (Im Z = 0)."""
    names, rows = read_wrdata(path)
    columns = _columns(path, names, VECTORS)
    frequencies, admittances = [], []
    for row in rows:
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: a value at {row[0]:g} Hz is not finite")
        (p_real, p_imag), (n_real, n_imag) = (columns[name] for name in VECTORS)
        z = complex(row[p_real] - row[n_real], row[p_imag] - row[n_imag])
        if z == 0:
            raise MeasureError(f"{path}: no voltage between P and N at {row[0]:g} Hz")
        frequencies.append(row[0])
        admittances.append(1 / z)
    if len(rows) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"{path}: the frequencies are not a rising sweep of two or more points")

    # one sign change of Im Y, negative below it
    span = f"{frequencies[0] / 1e6:g} to {frequencies[-1] / 1e6:g} MHz"
    changes = [i for i in range(len(rows) - 1) if (admittances[i].imag >= 0) != (admittances[i + 1].imag >= 0)]
    if not changes:
        side = "inductive" if admittances[0].imag < 0 else "capacitive"
        raise MeasureError(f"{path}: no resonance found from {span}; the tank is {side} over the whole sweep")
    if len(changes) > 1:
        raise MeasureError(f"{path}: Im Z crosses zero {len(changes)} times from {span}, where one resonance is expected")
    i = changes[0]
    below, above = admittances[i], admittances[i + 1]
    if below.imag >= 0 or below.real <= 0 or above.real <= 0:
        raise MeasureError(f"{path}: near {frequencies[i] / 1e6:g} MHz the tank is not a passive LC turning capacitive "
                           "(is the drive reversed?)")

    # f Im Y is linear in f^2 for an ideal LC, so the root is interpolated there
    f1, f2 = frequencies[i], frequencies[i + 1]
    g1, g2 = f1 * below.imag, f2 * above.imag
    return math.sqrt(f1 * f1 - g1 * (f2 * f2 - f1 * f1) / (g2 - g1))


def band_overlap(f_min: list, f_max: list) -> tuple:
    """(least overlap, its k) over k = 0 .. N - 1, the first of equal ones; band k has k units on."""
    least = None
    for k in range(len(f_min) - 1):
        value = min(f_max[k + 1] - f_min[k], f_min[k] - f_min[k + 1])
        if least is None or value < least[0]:
            least = (value, k)
    if least is None:
        raise MeasureError("the band overlap needs at least two bands")
    return least


def tank(folder, f_q=None):
    folder = Path(folder)
    found = {end: [resonance(folder / file_name(end, k)) / 1e6 for k in range(BANDS)] for end in ENDS}
    f_min = [min(pair) for pair in zip(*found.values())]
    f_max = [max(pair) for pair in zip(*found.values())]
    overlap, pair = band_overlap(f_min, f_max)
    figures = {"f_low_mhz": min(f_min), "f_high_mhz": max(f_max), "overlap_mhz": overlap, "overlap_pair": pair}
    for k in range(BANDS):
        figures |= {f"f_{end}_k{k}_mhz": found[end][k] for end in ENDS}
    return figures
