"""Command line: a kit's views, their installation, and its characterisation tables."""

from __future__ import annotations

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from . import kits, pex, registry
from .compiler import writers
from .extraction import ExtractionError, lines_of, write_merged
from .reduction import write_reduced
from .measure import MeasureError
from .measure.cv import TABLE_COLUMNS, sizing_rows
from .primitives import SizeError
from .sim import Job, Runner, SimError, write_table
from .sim.tables import table_commit

SIZING_PARAMS = ("voff_ratio", "swing_target_v", "var_bias_ratio", "pair_vg_ratio", "pair_itail", "band10_c", "band10_r")  # the [bias] values that reach the benches as .params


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
    chosen = [registry.cell(kit_name, name) for name in cells] if cells else registry.cells(kit_name)
    design = load_design(kit_name, root)
    command = f"make views KIT={kit_name}"
    # Everything is drawn and checked before anything is written.
    built = {cell.name: cell.make(kit, design) for cell in chosen}
    sizing = sizing_spice(design, command)
    written = []
    for name, primitive in built.items():
        written.append(writers.write_gds(primitive, root / "build" / kit_name / "gds" / f"{name}.gds"))
        written.append(writers.write_spice(primitive, root / "build" / kit_name / "spice" / f"{name}.spice", command))
        written.append(writers.write_lef(primitive, kit, root / "build" / kit_name / "lef" / f"{name}.lef", command))
    target = root / "build" / kit_name / "sizing.spice"
    written.append(writers._atomic(target, lambda path: path.write_text(sizing)))
    return written


def schematic_ports(path: Path, cell: str) -> list:
    """The ports of cell's own .subckt in path. A hierarchical cell's file holds its subcells first."""
    try:
        lines = lines_of(Path(path).read_text())
    except ExtractionError as error:
        raise ValueError(f"{path}: {error}") from None
    found = []
    for line in lines:
        words = line.text.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append([word for word in words[2:] if "=" not in word and word.lower() != "params:"])
    if not found:
        raise ValueError(f"{path} holds no .subckt {cell}")
    if len(found) > 1:
        raise ValueError(f"{path} holds .subckt {cell} {len(found)} times")
    return found[0]


def kpex_extracted(kit_name: str, root: Path, cells=None) -> list:
    """build/<kit>/extracted/<cell>.spice: klayout-pex's netlist of every cell (or those named), with resistance,
    fingers merged."""
    command = f"make views KIT={kit_name}"
    written = []
    for name in cells or registry.extracted(kit_name):
        spice = root / "build" / kit_name / "spice" / f"{name}.spice"
        if not spice.is_file():
            raise ValueError(f"{spice} is missing: run make views KIT={kit_name}")
        written.append(pex.extract(kit_name, root / "build" / kit_name / "gds" / f"{name}.gds", name, schematic_ports(spice, name),
                                   root / "build" / kit_name / "extracted" / f"{name}.spice",
                                   root / "build" / kit_name / "kpex" / name, command))
    return written


def merge_extracted(kit_name: str, root: Path) -> list:
    """build/<kit>/extracted/<cell>.spice: on SG13G2 klayout-pex's netlist of every cell it extracts; on SKY130
    signoff's extraction of each merged cell, parallel devices merged, and of each reduced cell, reduced."""
    if kit_name in pex.PDKS:
        return kpex_extracted(kit_name, root)
    merged, reduced = registry.merged(kit_name), registry.reduced(kit_name)
    cells = merged + reduced
    if not cells:
        return []
    config = f"signoff/lc_core_{kit_name}.toml"
    command = f"make views KIT={kit_name}"
    kit = kits.get(kit_name)
    written = []
    for name in cells:
        # Magic's own netlist, matched to the schematic just built, so that a planted size change still extracts
        target = root / "build" / kit_name / "extracted" / f"{name}.spice"
        done = subprocess.run(["signoff", "extract", config, name, f"-D{name}_extracted=",
                               f"-D{name}_schematic=build/{kit_name}/spice/{name}.spice", "--out", f"build/signoff/extract_{kit_name}"],
                              cwd=root, capture_output=True, text=True)
        said = (done.stdout + done.stderr).strip()
        if done.returncode != 0 and "does not match the schematic" in said:
            # A layout fault: no netlist, so that signoff's lvs and pex fail on this cell rather than read a stale one.
            target.unlink(missing_ok=True)
            print(f"arlo_bank: {name}: signoff extract finds the layout unlike its schematic, so no extracted netlist "
                  f"is written: {said[-300:]}", file=sys.stderr)
            continue
        if done.returncode != 0:
            raise ValueError(f"signoff extract {config} {name} failed: {said[-600:]}")
        source = root / "build" / "extracted" / f"{name}.spice"
        if name in merged:
            written.append(write_merged(source, target, command, kit.COUNTED_MISMATCH))
        else:
            written.append(write_reduced(source, target, command, registry.cell(kit_name, name).signals, fingered=(kit.NFET,)))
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


def write_tables(kit_name: str, root: Path, workers: int = 1) -> list:
    """build/<kit>/tables/varactor_cv.csv: the cv bench on the extracted varactor at every corner."""
    if "varactor" not in registry.names(kit_name):
        return []
    commit = table_commit(root, kit_name)
    runner = Runner(kit_name, root)
    jobs = [Job("benches/cv.sp", corner, ("varactor",), extracted=True) for corner in runner.setup.corners]
    rows = []
    for result in runner.run_all(jobs, workers):
        params = dict(runner.setup.corner(result.job.corner).params)
        for row in sizing_rows(result.folder, params["vtune_lo"], params["vtune_hi"], params["f_q"]):
            rows.append([result.job.corner, *(round(row[name], 4 if name == "cratio" else 1) for name in TABLE_COLUMNS)])
    path = root / "build" / kit_name / "tables" / "varactor_cv.csv"
    return [write_table(path, ["corner", *TABLE_COLUMNS], rows, f"make tables KIT={kit_name}", commit)]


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
    tables = sub.add_parser("tables", help="characterisation tables from the extracted cells, for sizing")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--root", default=".")
    tables.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            paths = build_views(args.kit, Path(args.root), args.cells or None)
        elif args.command == "extracted":
            paths = merge_extracted(args.kit, Path(args.root))
        elif args.command == "tables":
            paths = write_tables(args.kit, Path(args.root), args.workers)
        else:
            paths = install_views(args.kit, Path(args.root))
        for path in paths:
            print(f"wrote {path}")
    except (kits.KitError, SizeError, SimError, MeasureError, ExtractionError, ValueError) as error:
        print(f"arlo_bank: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
