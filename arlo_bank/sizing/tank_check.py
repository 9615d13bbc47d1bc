"""The band plan's small-signal bands against the tank bench at tt."""

from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

from ..measure.q import MeasureError
from ..measure.tank import BANDS, tank
from ..primitives import SizeError
from ..sim import Job, Runner, SimError
from . import plan
from .plan import Band
from .tables import built_tables

TOLERANCE = 0.01
CORNER = "tt"
CELLS = ("band_array", "varactor")


def measured_bands(figures: dict) -> list:
    found = []
    for k in range(BANDS):
        low, high = sorted((figures[f"f_lo_k{k}_mhz"], figures[f"f_hi_k{k}_mhz"]))
        found.append(Band(k, low, high))
    return found


def compare(measured: list, planned: list, tolerance: float = TOLERANCE) -> tuple:
    """(table text, failures): each band's edges, tank against plan, matched by k."""
    tank_bands, plan_bands = ({band.k: band for band in bands} for bands in (measured, planned))
    if len(tank_bands) != len(measured) or len(plan_bands) != len(planned):
        raise SizeError("a band appears twice in the tank's or the plan's bands")
    if set(tank_bands) != set(plan_bands) or not tank_bands:
        raise SizeError(f"the tank has bands {sorted(tank_bands)} and the plan {sorted(plan_bands)}")

    lines = [f"{'k':>3}   {'tank fmin':>11} {'plan fmin':>11} {'diff %':>8}   {'tank fmax':>11} {'plan fmax':>11} {'diff %':>8}"]
    failures = []
    for k in sorted(tank_bands):
        ours, theirs = tank_bands[k], plan_bands[k]
        row = [f"{k:3}"]
        for edge in ("f_min", "f_max"):
            value, predicted = getattr(ours, edge), getattr(theirs, edge)
            if not predicted > 0:
                raise SizeError(f"the plan's band {k} has {edge} {predicted:g} MHz")
            difference = value / predicted - 1
            row.append(f"{value:11.3f} {predicted:11.3f} {difference * 100:+8.3f}")
            if abs(difference) > tolerance:
                failures.append(f"band {k} {edge}: tank {value:.3f} MHz, plan {predicted:.3f} MHz ({difference:+.2%})")
        lines.append("   ".join(row))
    return "\n".join(lines) + "\n", failures


def planned_bands(kit_name: str, root: Path, setup) -> list:
    """The plan's small-signal bands at tt for the cells as built, less the pair's capacitance, which the bench
    leaves out. On SG13G2 the pair adds about 0.2 pF a side, which moves band 0 by 1 %."""
    result = plan.make_plan(kit_name, root)
    tables = built_tables(kit_name, root, views=False)
    corner = next((one for one in plan.corners_of(setup, tables) if one.name == CORNER), None)
    if corner is None:
        raise SizeError(f"the tables hold no corner {CORNER}")
    return plan.bands(dataclasses.replace(corner, pair=0.0), result.built, result.built, 0.0)


def check(kit_name: str, root: Path) -> tuple:
    root = Path(root)
    runner = Runner(kit_name, root)
    planned = planned_bands(kit_name, root, runner.setup)
    job = Job("benches/tank.sp", CORNER, CELLS, extracted=True, folder=f"build/sim/tank_plan/{kit_name}")
    figures = tank(runner.run(job).folder)
    return compare(measured_bands(figures), planned)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.sizing.tank_check")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        text, failures = check(args.kit, Path(args.root))
    except (SizeError, SimError, MeasureError, ValueError) as error:
        print(f"tank check: {error}", file=sys.stderr)
        return 1
    print(f"{args.kit} {CORNER}: tank bench against the plan's small-signal bands, MHz")
    print(text, end="")
    if failures:
        print(f"tank check: {len(failures)} band edges differ by more than {TOLERANCE:.0%}:", file=sys.stderr)
        for line in failures:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
