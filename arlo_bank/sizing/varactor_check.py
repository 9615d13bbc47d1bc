"""The band plan's varactor C against a transient of the extracted cell at the per-side amplitude."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ..measure.fourier import fundamental
from ..measure.q import MeasureError, read_wrdata
from ..primitives import SizeError
from ..sim import Job, Runner, SimError
from . import load_design
from .plan import corners_of, per_side_amplitude
from .tables import built_tables

TOLERANCE = 0.02
CORNER = "tt"


def transient_c(folder: Path, f_q: float) -> float:
    """fF: the fundamental of cv_tran's current over that of its voltage, as a capacitance."""
    names, rows = read_wrdata(Path(folder) / "cv_tran.dat", scale="time")
    if names[:3] != ["time", "v(tank)", "i(vtank)"]:
        raise MeasureError(f"{folder}/cv_tran.dat: columns {names}, not time, v(tank), i(vtank)")
    data = np.array(rows)
    voltage = fundamental(data[:, 0], data[:, 1], f_q).phasor
    current = -fundamental(data[:, 0], data[:, 2], f_q).phasor
    return (current / voltage).imag / (2 * math.pi * f_q) * 1e15


def compare(planned: float, transient: float, tolerance: float = TOLERANCE) -> float:
    """planned / transient - 1; SizeError beyond tolerance."""
    if not (planned > 0 and transient > 0):
        raise SizeError(f"no capacitance to compare: plan {planned:g} fF, transient {transient:g} fF")
    difference = planned / transient - 1
    if abs(difference) > tolerance:
        raise SizeError(f"the plan's varactor C {planned:.1f} fF is {difference:+.1%} off the transient's {transient:.1f} fF "
                        f"(tolerance {tolerance:.0%})")
    return difference


def check(kit_name: str, root: Path) -> str:
    root = Path(root)
    runner = Runner(kit_name, root)
    design = load_design(kit_name, root)
    amplitude = per_side_amplitude(design)
    tables = built_tables(kit_name, root)
    corner = next(one for one in corners_of(runner.setup, tables) if one.name == CORNER)
    params = dict(runner.setup.corner(CORNER).params)
    low, high = corner.varactor_c(amplitude)
    small = corner.varactor_c(0.0)
    # the window end where the swing moves C most
    end, planned = max((("vtune_lo", low), ("vtune_hi", high)), key=lambda one: abs(one[1] / small[one[0] == "vtune_hi"] - 1))
    job = Job("benches/cv_tran.sp", CORNER, ("varactor",), extracted=True,
              folder=f"build/sim/cv_tran_plan/{kit_name}", at=(("tran_amplitude", amplitude), ("tran_vtune", params[end])))
    transient = transient_c(runner.run(job).folder, params["f_q"])
    difference = compare(planned, transient)
    return (f"{kit_name} {CORNER}, VTUNE at {end} ({params[end]:g} V), {amplitude:g} V per side: plan {planned:.1f} fF, "
            f"transient {transient:.1f} fF ({difference:+.2%})")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.sizing.varactor_check")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        print(check(args.kit, Path(args.root)))
    except (SizeError, SimError, MeasureError, ValueError) as error:
        print(f"varactor check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
