"""Command line: `python -m arlo_bank views --kit sky130` builds every cell's views from the design's sizes.

Views are built under build/<kit>/: gds/<cell>.gds (never committed), spice/<cell>.spice and lef/<cell>.lef,
and sizing.spice, the .params that the benches read (design review DR8). `python -m arlo_bank install
--kit sky130` copies the built SPICE and LEF views to the committed cells/<kit>/ and lef/<kit>/, which
signoff's [[rebuilt]] holds to the built ones.
"""

from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

from . import kits
from .compiler import writers
from .primitives import SizeError
from .primitives.band_unit import band_unit

CELLS = {"band_unit": band_unit}
SIZING_PARAMS = ("voff_ratio", "swing_target_v")  # the [bias] values that reach the benches as .params


def load_design(kit_name: str, root: Path) -> dict:
    path = root / "designs" / "lc_core" / f"{kit_name}.toml"
    if not path.is_file():
        raise SizeError(f"no sizes for kit {kit_name}: {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} can't be read: {error}") from None


def sizing_spice(design: dict, command: str) -> str:
    bias = design.get("bias", {})
    lines = [f"* {writers.GENERATED.format(command=command)}", "* Design values that the benches need, from designs/lc_core/<kit>.toml [bias]."]
    for name in SIZING_PARAMS:
        value = bias.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizeError(f"[bias] {name} must be a positive number, not {value!r}")
        lines.append(f".param {name}={value:.6g}")
    return "\n".join(lines) + "\n"


def build_views(kit_name: str, root: Path, cells=None) -> list:
    kit = kits.get(kit_name)
    design = load_design(kit_name, root)
    command = f"make views KIT={kit_name}"
    # Everything is drawn and checked before anything is written.
    built = {name: CELLS[name](kit, design.get(name, {})) for name in (cells or CELLS)}
    sizing = sizing_spice(design, command)
    written = []
    for name, primitive in built.items():
        written.append(writers.write_gds(primitive, root / "build" / kit_name / "gds" / f"{name}.gds"))
        written.append(writers.write_spice(primitive, root / "build" / kit_name / "spice" / f"{name}.spice", command))
        written.append(writers.write_lef(primitive, kit, root / "build" / kit_name / "lef" / f"{name}.lef", command))
    target = root / "build" / kit_name / "sizing.spice"
    written.append(writers._atomic(target, lambda path: path.write_text(sizing)))
    return written


def install_views(kit_name: str, root: Path) -> list:
    """Copy the built SPICE and LEF views over the committed ones."""
    kits.get(kit_name)
    written = []
    for kind, folder in (("spice", root / "cells" / kit_name), ("lef", root / "lef" / kit_name)):
        built = sorted((root / "build" / kit_name / kind).glob(f"*.{kind}"))
        if not built:
            raise ValueError(f"no built {kind} views under build/{kit_name}/{kind}: run make views KIT={kit_name} first")
        for path in built:
            text = path.read_text()
            written.append(writers._atomic(folder / path.name, lambda target, text=text: target.write_text(text)))
    return written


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
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            paths = build_views(args.kit, Path(args.root), args.cells or None)
        else:
            paths = install_views(args.kit, Path(args.root))
        for path in paths:
            print(f"wrote {path}")
    except (kits.KitError, SizeError, ValueError) as error:
        print(f"arlo_bank: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
