"""Printed benchmarks of the array compiler and of the band array's transient step."""

from __future__ import annotations

import argparse
import subprocess
import sys
import time
from pathlib import Path

from . import kits, registry
from .sizing import load_design
from .reduction import write_reduced
from .compiler import bank, order, writers
from .compiler.array import compile_array
from .compiler.order import Group, Rule
from .primitives import count, table_sizes
from .primitives.band_unit import band_unit
from .report import ReportError, step_cost
from .sim import Job, Runner

DECK = "benches/array_step.sp"
FOLDER = Path("build/bench_array")
STEP_KITS = ("sky130",)  # signoff extracts the array with Magic on these


def weighted(bits: int) -> list:
    """D0 of one unit, then D1 .. D<bits> of 1, 2, 4 ... units: 2**bits units in all."""
    return [Group("D0", 1), *(Group(f"D{bit + 1}", 2 ** bit) for bit in range(bits))]


def timed(work):
    start = time.perf_counter()
    result = work()
    return result, time.perf_counter() - start


def array_seconds(kit, unit, groups, rule: Rule, name: str, folder: Path) -> tuple:
    """({step: seconds} of order, tile and write, the GDS written)."""
    _, ordering = timed(lambda: order.common_centroid(groups, rule))
    primitive, tiling = timed(lambda: compile_array(kit, unit, groups, rule, name))
    path, writing = timed(lambda: writers.write_gds(primitive, Path(folder) / f"{name}.gds"))
    return {"order": ordering, "tile": tiling, "write": writing}, path


def bank_seconds(kit, design: dict, folder: Path) -> tuple:
    """As array_seconds for bank.band_array, whose tile includes drawing its unit."""
    table = table_sizes(design.get("band_array", {}), "band_array", ("columns", "rows"))
    rule = Rule("common_centroid", count("columns", table["columns"]), count("rows", table["rows"]))
    groups = [Group(f"B{index}", 1) for index in range(rule.columns * rule.rows)]
    _, ordering = timed(lambda: order.common_centroid(groups, rule))
    primitive, tiling = timed(lambda: bank.band_array(kit, design))
    path, writing = timed(lambda: writers.write_gds(primitive, Path(folder) / "band_array.gds"))
    return {"order": ordering, "tile": tiling, "write": writing}, path


def logged_step(log: Path) -> tuple:
    """(ms a step, steps) from a run's log; report.step_cost refuses a log without one transient time and count."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{log} can't be read: {error.strerror}") from None
    return step_cost(text)


def extract(kit_name: str, root: Path, folder: Path) -> Path:
    """signoff's extraction of the built band_array, into folder (build/extracted is left alone)."""
    layout = root / "build" / kit_name / "gds" / "band_array.gds"
    if not layout.is_file():
        raise ReportError(f"{layout} is missing: run make views KIT={kit_name}")
    config = f"signoff/lc_core_{kit_name}.toml"
    command = ["signoff", "extract", config, "band_array", "-D", "band_array_extracted=", "--out", str(folder / "signoff"),
               "--to", str(folder / "extracted")]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise ReportError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-600:]}")
    netlist = root / folder / "extracted" / "band_array.spice"
    if not netlist.is_file():
        raise ReportError(f"{' '.join(command)} wrote no {netlist}")
    return netlist


def step_ms(runner: Runner, extracted: bool, folder: Path) -> tuple:
    result = runner.run(Job(DECK, "tt", ("band_array",), extracted=extracted, folder=folder))
    return logged_step(result.log)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.bench_array", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".")
    parser.add_argument("--side", type=int, default=16, help="active units across and up the weighted array")
    parser.add_argument("--netlist", help="an extracted band_array to time (default: a fresh signoff extract of the built GDS)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    folder = root / FOLDER
    failed = []

    def failure(what, error):
        print(f"  {what}: FAILED: {type(error).__name__}: {error}")
        failed.append(what)

    try:
        kit = kits.get(args.kit)
        design = load_design(args.kit, root)
    except ValueError as error:
        print(f"bench-array: {error}", file=sys.stderr)
        return 1

    # order, tile and write
    print("== seconds to order, tile and write (time.perf_counter)")
    bits = (args.side * args.side).bit_length() - 1
    try:
        if args.side < 1 or 2 ** bits != args.side * args.side:
            raise ValueError(f"a side of {args.side} gives {args.side * args.side} units, not a power of two for weighted groups")
        groups = weighted(bits)
        unit, drawing = timed(lambda: band_unit(kit, design["band_unit"]))
        print(f"  band_unit drawn in {drawing:.3f} s")
        name = f"array_{args.side}x{args.side}"
        seconds, path = array_seconds(kit, unit, groups, Rule("common_centroid", args.side, args.side), name, folder)
        counts = ", ".join(str(group.units) for group in groups)
        print(f"  {name} ({args.side * args.side} units, groups D0..D{bits}: {counts}): order {seconds['order']:.4f} s, "
              f"tile {seconds['tile']:.4f} s, write {seconds['write']:.4f} s -> {path.relative_to(root)}")
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        failure(f"array_{args.side}x{args.side}", error)
    try:
        seconds, path = bank_seconds(kit, design, folder)
        print(f"  band_array (bank.band_array, its unit drawn in tile): order {seconds['order']:.4f} s, "
              f"tile {seconds['tile']:.4f} s, write {seconds['write']:.4f} s -> {path.relative_to(root)}")
    except (ValueError, RuntimeError, OSError) as error:
        failure("band_array", error)

    # transient step
    print("== ms per transient step of band_array: 60 ns at 50 ps, every unit on, tt, one ngspice thread")
    try:
        if args.kit not in STEP_KITS and not args.netlist:
            raise ReportError(f"signoff extracts no band_array of kit {args.kit} with Magic here: pass --netlist")
        runner = Runner(args.kit, root)
        if args.netlist:
            netlist = Path(args.netlist).resolve()
        else:
            netlist, seconds = timed(lambda: extract(args.kit, root, FOLDER))
            print(f"  signoff extract of build/{args.kit}/gds/band_array.gds: {seconds:.1f} s")
        print(f"  netlist: {netlist.relative_to(root) if netlist.is_relative_to(root) else netlist}")
        reduced = write_reduced(netlist, root / FOLDER / "extracted" / "band_array_reduced.spice", "make bench-array",
                                registry.cell(args.kit, "band_array").signals, fingered=(kit.NFET,))
        costs = {}
        for label, path, run in (("magic rc", netlist, "step_extracted"), ("reduced", reduced, "step_reduced"),
                                 ("schematic", None, "step_schematic")):
            if path is not None:
                runner.setup.extracted_paths["band_array"] = str(path)
            costs[label], steps = step_ms(runner, path is not None, FOLDER / run)
            print(f"  band_array ({label}) {costs[label]:.3f} ms over {steps} steps")
        print(f"  reduced / magic rc: {costs['reduced'] / costs['magic rc']:.3f} (at most 0.25)")
    except (ValueError, RuntimeError, OSError) as error:
        failure("transient step", error)

    if failed:
        print(f"bench-array: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
