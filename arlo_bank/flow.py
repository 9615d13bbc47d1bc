"""A kit's views: drawing, extraction and installation."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from . import kits, pex, registry
from .compiler import writers
from .extraction import ExtractionError, lines_of, write_merged
from .reduction import write_reduced
from .sizing import load_design, sizing_spice

# Magic's rc extraction attaches some terminals to other resistor nodes from run to run under address-space
# randomisation, so every extraction of the project's runs with it off.
REPEATABLE = ("setarch", "-R")


def signoff_extract(kit_name: str, root: Path, name: str, *defines) -> subprocess.CompletedProcess:
    """`signoff extract` of one cell into build/extracted/<name>.spice."""
    config = f"signoff/lc_core_{kit_name}.toml"
    return subprocess.run([*REPEATABLE, "signoff", "extract", config, name, *defines, "--out", f"build/signoff/extract_{kit_name}"],
                          cwd=root, capture_output=True, text=True)


def build_views(kit_name: str, root: Path, cells=None) -> list:
    kit = kits.get(kit_name)
    chosen = [registry.cell(kit_name, name) for name in cells] if cells else registry.cells(kit_name)
    design = load_design(kit_name, root)
    command = f"make views KIT={kit_name}"
    # Everything is drawn and checked before anything is written.
    built = {cell.name: cell.make(kit, design) for cell in chosen}
    sizing = sizing_spice(design, command, kit)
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
        done = signoff_extract(kit_name, root, name, f"-D{name}_extracted=", f"-D{name}_schematic=build/{kit_name}/spice/{name}.spice")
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
