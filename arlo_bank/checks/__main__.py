"""Layout checks on the built GDS of a kit's cells."""

import argparse
import sys
import traceback
from pathlib import Path

from .. import kits, registry
from . import CheckError, implant, ring, taps

# name: (check, the part whose cells it reads, what it counts, what ok means)
CHECKS = {"ring": (ring.check, registry.PAIR, "diffusion", ring.OK),
          "implants": (implant.check, registry.POLY_RESISTOR, "poly resistor stripe", implant.OK),
          "taps": (taps.check, registry.VARACTOR_ARRAY, "tap region", taps.OK)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.checks", description=__doc__)
    sub = parser.add_subparsers(dest="check", required=True)
    for name in CHECKS:
        check = sub.add_parser(name)
        check.add_argument("--kit", required=True)
        check.add_argument("--root", default=".")
        check.add_argument("cells", nargs="*", help="cells to check (default: every cell the check is for)")
    args = parser.parse_args(argv)
    run, part, noun, ok = CHECKS[args.check]
    prefix = f"check-{args.check}"
    try:
        kit = kits.get(args.kit)
        default_cells = registry.holding(args.kit, part)
    except kits.KitError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 2
    if not (args.cells or default_cells):
        print(f"{prefix}: can't run: kit {args.kit} builds no cell that holds a {part}", file=sys.stderr)
        return 2

    # 1 for a finding, 2 where a check can't run
    status = 0
    for name in args.cells or default_cells:
        path = Path(args.root) / "build" / args.kit / "gds" / f"{name}.gds"
        try:
            result = run(path, name, kit)
        except CheckError as error:
            print(f"{prefix}: {name}: can't run: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            # A crash is a check that can't run, never a finding or a pass.
            traceback.print_exc()
            print(f"{prefix}: {name}: can't run: the check crashed ({type(error).__name__}: {error})", file=sys.stderr)
            status = 2
            continue
        for finding in result.findings:
            print(f"{prefix}: {finding}")
        if result.findings:
            status = max(status, 1)
        else:
            count = f"{result.checked} {noun}{'' if result.checked == 1 else 's'}"
            print(f"{prefix}: {name}: ok ({count} {ok})")
    return status


if __name__ == "__main__":
    sys.exit(main())
