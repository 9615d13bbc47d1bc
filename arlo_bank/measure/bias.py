"""Impedance seen by each bias generator, from the bias_z bench."""

import math
from pathlib import Path

from .q import MeasureError, _columns, read_wrdata

# port: (file, source)
PORTS = {
    "voff_on": ("bias_z_voff_on.dat", "voff1"),
    "voff_off": ("bias_z_voff_off.dat", "voff1"),
    "vbias": ("bias_z_vbias.dat", "vbias"),
    "vg": ("bias_z_vg.dat", "vg"),
}
# A DC load: its Im Z is near zero, so only Re Z is read.
RESISTIVE = ("voff_on",)
OP_FILE = "bias_z_op.dat"
OP_SCALE = "voff_v"
OP_COLUMN = "i_voff_on_ua"


def port_impedance(path, source):
    """(frequency, Z) at a source's node, Z = v / (-i), from a one-row wrdata file."""
    vectors = (f"v({source})", f"i({source})")
    names, rows = read_wrdata(path)
    found = _columns(path, names, vectors)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, where one is needed")
    row = rows[0]
    if not all(map(math.isfinite, row)):
        raise MeasureError(f"{path}: a value is not finite")
    if not row[0] > 0:
        raise MeasureError(f"{path}: frequency {row[0]:g} Hz")
    voltage, current = (complex(row[found[name][0]], row[found[name][1]]) for name in vectors)
    if voltage == 0 or current == 0:
        raise MeasureError(f"{path}: no {'voltage' if voltage == 0 else 'current'} at {source}")
    # ngspice's branch current flows into the source's + node, so out of the cells
    z = voltage / -current
    if z.real <= 0:
        raise MeasureError(f"{path}: Re Z = {z.real:g} ohm; the load is not passive")
    return row[0], z


def bias_z(folder):
    """{port}_r_kohm, and {port}_c_pf and {port}_tau_ns where the port is capacitive, read as a series RC
    Z = R + 1 / (jwC); and i_voff_on_ua, the DC current out of VOFF with the unit on."""
    folder = Path(folder)
    figures = {}
    for port, (name, source) in PORTS.items():
        path = folder / name
        frequency, z = port_impedance(path, source)
        figures[f"{port}_r_kohm"] = z.real / 1e3
        if port in RESISTIVE:
            continue
        if z.imag >= 0:
            raise MeasureError(f"{path}: Im Z = {z.imag:g} ohm; the port is not capacitive")
        c = -1 / (2 * math.pi * frequency * z.imag)
        figures[f"{port}_c_pf"] = c * 1e12
        figures[f"{port}_tau_ns"] = z.real * c * 1e9

    path = folder / OP_FILE
    names, rows = read_wrdata(path, OP_SCALE)
    if OP_COLUMN not in names or len(rows) != 1:
        raise MeasureError(f"{path}: one row with a column {OP_COLUMN} is needed")
    current = rows[0][names.index(OP_COLUMN)]
    if not math.isfinite(current):
        raise MeasureError(f"{path}: {OP_COLUMN} is not finite")
    figures[OP_COLUMN] = current
    return figures
