"""Command line: `python -m arlo_bank.sim run` runs one bench and prints each run's folder and printed values."""

import argparse
import sys

from .. import kits
from .deck import SimError
from .runner import Job, Runner


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.sim")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="run a bench at one or more corners")
    run.add_argument("--kit", required=True)
    run.add_argument("--corner", required=True, help="a corner of the locked limits, or several with commas")
    run.add_argument("--bench", required=True, help="the deck, e.g. benches/switch_q.sp")
    run.add_argument("--cell", action="append", default=[], help="a cell that the deck instantiates (repeat for more)")
    run.add_argument("--extracted", action="store_true", help="build/extracted/<cell>.spice in place of the schematic")
    run.add_argument("--samples", type=int, default=0, help="mismatch samples 1 to N at each corner, as well as the nominal run")
    run.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="a .param set last, as signoff sim's --at")
    run.add_argument("--workers", type=int, default=1)
    run.add_argument("--timeout", type=float, default=1800.0, help="seconds a run")
    run.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    corners = [name for name in args.corner.split(",") if name]
    try:
        at = tuple(_param(text) for text in args.at)
        jobs = [Job(args.bench, corner, tuple(args.cell), args.extracted, sample, at=at)
                for corner in corners for sample in [None, *range(1, args.samples + 1)]]
        results = Runner(args.kit, args.root, args.timeout).run_all(jobs, args.workers)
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


if __name__ == "__main__":
    sys.exit(main())
