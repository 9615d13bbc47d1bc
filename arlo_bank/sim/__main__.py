"""Command line: `python -m arlo_bank.sim run` runs one bench and prints each run's folder and printed values."""

import argparse
import dataclasses
import sys
from pathlib import Path

from .. import kits
from .deck import Corner, Setup, SimError, finite
from .runner import Job, Runner

# what --vary may change, and whether it takes a number
VARIED = {"process": False, "vdd": True, "temp": True, "res": False, "cap": False}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.sim")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="run a bench at one or more corners")
    run.add_argument("--kit", required=True)
    run.add_argument("--corner", required=True, help="a corner of the locked limits, or several with commas")
    run.add_argument("--bench", required=True, help="the deck, e.g. benches/switch_q.sp")
    run.add_argument("--cell", action="append", default=[], help="a cell that the deck instantiates (repeat for more)")
    run.add_argument("--extracted", action="store_true", help="build/extracted/<cell>.spice in place of the schematic")
    run.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                     help="with --extracted, the cell's extracted netlist is PATH (repeat for more cells)")
    run.add_argument("--vary", action="append", default=[], metavar="KEY=VALUE",
                     help=f"run each corner with this changed instead, as a corner of its own named e.g. ss_hot+vdd=1.08; "
                          f"KEY is one of {', '.join(VARIED)} (repeat for more)")
    run.add_argument("--samples", type=int, default=0, help="mismatch samples 1 to N at each corner, as well as the nominal run")
    run.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="a .param set last, as signoff sim's --at")
    run.add_argument("--workers", type=int, default=1)
    run.add_argument("--timeout", type=float, default=1800.0, help="seconds a run")
    run.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        at = tuple(_param(text) for text in args.at)
        changes = changed(args.vary)
        runner = Runner(args.kit, args.root, args.timeout)
        corners = [vary(runner.setup, name, changes).name for name in args.corner.split(",") if name]
        for cell, path in netlists(args.netlist, args.cell, args.extracted).items():
            runner.setup.extracted_paths[cell] = str(path)
        jobs = [Job(args.bench, corner, tuple(args.cell), args.extracted, sample, at=at)
                for corner in corners for sample in [None, *range(1, args.samples + 1)]]
        results = runner.run_all(jobs, args.workers)
    except (kits.KitError, SimError) as error:
        print(f"arlo_bank.sim: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(result.folder)
        for name, value in result.values.items():
            print(f"  {name} = {value:.6g}")
    return 0


def _param(text: str) -> tuple:
    name, _, value = text.partition("=")
    try:
        return name.strip(), float(value)
    except ValueError:
        raise SimError(f"--at takes NAME=VALUE with a number, not {text!r}") from None


def changed(texts) -> dict:
    """{key: value} of the --vary options, in their order, numbers as floats."""
    found = {}
    for text in texts:
        key, equals, value = (part.strip() for part in text.partition("="))
        if key not in VARIED:
            raise SimError(f"--vary {text!r}: {key!r} is not a corner's condition; it may change {', '.join(VARIED)}")
        if key in found:
            raise SimError(f"--vary changes {key} twice")
        if not equals or not value:
            raise SimError(f"--vary takes KEY=VALUE, not {text!r}")
        if VARIED[key]:
            number = finite(value)
            if number is None:
                raise SimError(f"--vary {text!r}: {key} takes a number")
            found[key] = number
        else:
            found[key] = value
    return found


def vary(setup: Setup, name: str, changes: dict) -> Corner:
    """The corner with these conditions changed, put among the setup's corners under a name of its own."""
    corner = setup.corner(name)
    if not changes:
        return corner
    label = "+".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}" for key, value in changes.items())
    corner = dataclasses.replace(corner, name=f"{name}+{label}", **changes)
    setup.corners[corner.name] = corner
    return corner


def netlists(texts, cells, extracted: bool) -> dict:
    """{cell: its extracted netlist} of the --netlist options, each file checked."""
    found = {}
    for text in texts:
        cell, equals, path = (part.strip() for part in text.partition("="))
        if not equals or not cell or not path:
            raise SimError(f"--netlist takes CELL=PATH, not {text!r}")
        if not extracted:
            raise SimError(f"--netlist {text!r} needs --extracted")
        if cell not in cells:
            raise SimError(f"--netlist names {cell}, which is no --cell of this run")
        if cell in found:
            raise SimError(f"--netlist names {cell} twice")
        path = Path(path).resolve()
        if not path.is_file() or path.stat().st_size == 0:
            raise SimError(f"--netlist {text!r}: {path} is missing or empty")
        found[cell] = path
    return found


if __name__ == "__main__":
    sys.exit(main())
