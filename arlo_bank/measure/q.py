"""Q and capacitance of a differential band unit, from the switch_q bench's AC data.

The bench (benches/switch_q.sp) drives the unit between its plates P and N at f_q and writes, for
the bit on and the bit off, one ngspice wrdata file (wr_singlescale, wr_vecnames): a header, then
frequency and the real and imaginary parts of v(p), v(n), i(vp) and i(vn).

Definitions (one of each, used by sign-off and sizing alike):

- The unit's current in at P is -i(vp), in at N is -i(vn) (ngspice's branch current flows into a
  source's + node). The differential current is I = (i(vn) - i(vp)) / 2, the mean of the current in
  at P and the current out at N, so a current that leaves the unit to ground is not counted twice.
- Z = (v(p) - v(n)) / I, the unit's differential impedance between P and N.
- Q = -Im(Z) / Re(Z), in the series-RC sense: positive for a capacitive unit, 1/(w R C) for R in
  series with C.
- The series capacitance between P and N is Cs = -1 / (w Im(Z)). A unit is two equal plates in
  series, so per side (from P, or from N, to the differential virtual ground) it adds C = 2 Cs.
  c_on_ff and c_off_ff are that per-side C in fF: what one unit adds to each tank node.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

ON_FILE = "switch_q_on.dat"
OFF_FILE = "switch_q_off.dat"
VECTORS = ("v(p)", "v(n)", "i(vp)", "i(vn)")
SCALE = "frequency"
# How close a row's frequency must be to f_q to be taken as the row at f_q.
F_TOLERANCE = 1e-6


class MeasureError(Exception):
    """The data cannot give the figure: missing, empty, garbled, or not a capacitive unit with loss."""


@dataclass(frozen=True)
class Impedance:
    frequency: float  # Hz
    z: complex  # ohm, differential, between P and N

    @property
    def q(self):
        return -self.z.imag / self.z.real

    @property
    def c_series(self):
        """Farad between P and N."""
        return -1.0 / (2 * math.pi * self.frequency * self.z.imag)

    @property
    def c_side(self):
        """Farad per side: twice the series capacitance of the two plates."""
        return 2 * self.c_series


def spice_number(text):
    """A number as SPICE writes it: 200e6, 200meg, 0.2g (m is milli, meg is mega)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text), re.I)
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match[1]) * scales.get((match[2] or "").lower(), 1.0)


def read_wrdata(path, scale=SCALE):
    """The column names and the rows of numbers of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck did not write it")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the first line is not a wrdata header starting with '{scale}' (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not all numbers: {line.strip()[:80]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: a header but no data")
    return names, rows


def _columns(path, names, vectors=VECTORS):
    """{vector: (column of its real part, column of its imaginary part)} for complex wrdata columns."""
    pairs = names[1:]
    if len(pairs) % 2 or any(pairs[i] != pairs[i + 1] for i in range(0, len(pairs), 2)):
        raise MeasureError(f"{path}: the columns after '{SCALE}' are not real/imaginary pairs of one scale "
                           "(the bench writes AC data with wr_singlescale)")
    found = {re.sub(r"^(\w+)#branch$", r"i(\1)", pairs[i]): (i + 1, i + 2) for i in range(0, len(pairs), 2)}
    if missing := [name for name in vectors if name not in found]:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    return found


def mixed_columns(path, names, real, complex_):
    """{name: column} of real vectors and {name: (real column, imaginary column)} of complex ones."""
    found, index = {}, 1
    while index < len(names):
        name = re.sub(r"^(\w+)#branch$", r"i(\1)", names[index])
        if index + 1 < len(names) and names[index + 1] == names[index]:
            found[name] = (index, index + 1)
            index += 2
        else:
            found[name] = index
            index += 1
    for name in (*real, *complex_):
        if name not in found:
            raise MeasureError(f"{path}: no column for {name}")
        if isinstance(found[name], tuple) != (name in complex_):
            raise MeasureError(f"{path}: {name} is {'complex' if isinstance(found[name], tuple) else 'real'}, "
                               "not as the bench writes it")
    return found


def impedance(path, f_q=None, vectors=VECTORS):
    """The differential impedance between P and N in one wrdata file, at f_q (or at its only row). vectors names
    the columns of v(p), v(n), i(vp) and i(vn), in that order."""
    names, rows = read_wrdata(path)
    columns = _columns(path, names, vectors)
    if f_q is None:
        if len(rows) != 1:
            raise MeasureError(f"{path}: {len(rows)} rows, and no f_q to choose one")
        row = rows[0]
    else:
        at = [row for row in rows if abs(row[0] - f_q) <= F_TOLERANCE * abs(f_q)]
        if len(at) != 1:
            raise MeasureError(f"{path}: {len(at)} rows at f_q = {f_q:g} Hz, where one is needed")
        row = at[0]
    if not all(map(math.isfinite, row)):
        raise MeasureError(f"{path}: a value at {row[0]:g} Hz is not finite")
    value = {name: complex(row[re_], row[im]) for name, (re_, im) in columns.items()}
    vp, vn, ip, in_ = (value[name] for name in vectors)
    frequency, voltage = row[0], vp - vn
    current = (in_ - ip) / 2
    if not frequency > 0:
        raise MeasureError(f"{path}: frequency {frequency:g} Hz")
    if voltage == 0 or current == 0:
        raise MeasureError(f"{path}: no differential {'voltage' if voltage == 0 else 'current'} at {frequency:g} Hz")
    z = voltage / current
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise MeasureError(f"{path}: Z = {z} is not finite")
    if z.real <= 0:
        raise MeasureError(f"{path}: Re(Z) = {z.real:g} ohm at {frequency:g} Hz; a passive unit has loss, so Q is undefined")
    if z.imag >= 0:
        raise MeasureError(f"{path}: Im(Z) = {z.imag:g} ohm at {frequency:g} Hz; the unit is not capacitive there")
    return Impedance(frequency, z)


def switch_q(folder, f_q=None):
    """The switch_q figures from a run folder: {q_on, q_off, c_on_ff, c_off_ff}, C per side in fF."""
    folder = Path(folder)
    on, off = impedance(folder / ON_FILE, f_q), impedance(folder / OFF_FILE, f_q)
    if on.frequency != off.frequency:
        raise MeasureError(f"{folder}: the on and off data are at {on.frequency:g} and {off.frequency:g} Hz")
    return {"q_on": on.q, "q_off": off.q, "c_on_ff": on.c_side * 1e15, "c_off_ff": off.c_side * 1e15}
