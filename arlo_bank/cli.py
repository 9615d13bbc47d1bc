"""Command line of arlo_bank."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import flow, kits
from .extraction import ExtractionError
from .measure import MeasureError
from .primitives import SizeError
from .sim import SimError
from .sizing import plan, tables


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="arlo_bank")
    sub = parser.add_subparsers(dest="command", required=True)
    views = sub.add_parser("views", help="build every cell's GDS, SPICE and LEF views for a kit")
    views.add_argument("--kit", required=True)
    views.add_argument("--root", default=".")
    views.add_argument("cells", nargs="*")
    install = sub.add_parser("install", help="copy the built SPICE and LEF views to the committed folders")
    install.add_argument("--kit", required=True)
    install.add_argument("--root", default=".")
    merge = sub.add_parser("extracted", help="signoff's extraction of the merged cells, parallel devices merged")
    merge.add_argument("--kit", required=True)
    merge.add_argument("--root", default=".")
    table = sub.add_parser("tables", help="characterisation tables from the extracted cells, for sizing")
    table.add_argument("--kit", required=True)
    table.add_argument("--root", default=".")
    table.add_argument("--workers", type=int, default=1)
    sizing = sub.add_parser("sizing", help="the band plan from the kit's tables: build/<kit>/plan.toml")
    sizing.add_argument("--kit", required=True)
    sizing.add_argument("--root", default=".")
    sizing.add_argument("--workers", type=int, default=1)
    sizing.add_argument("--once", action="store_true", help="one plan from the tables built, copying nothing")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        if args.command == "views":
            paths = flow.build_views(args.kit, root, args.cells or None)
        elif args.command == "extracted":
            paths = flow.merge_extracted(args.kit, root)
        elif args.command == "tables":
            paths = tables.write_tables(args.kit, root, args.workers)
        elif args.command == "sizing":
            paths = plan.write_plan(args.kit, root)[0] if args.once else plan.size(args.kit, root, args.workers)
        else:
            paths = flow.install_views(args.kit, root)
        for path in paths:
            print(f"wrote {path}")
    except (kits.KitError, SizeError, SimError, MeasureError, ExtractionError, ValueError) as error:
        print(f"arlo_bank: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
