"""The binding rows of a kit's built cells that signoff runs on Magic's netlist, measured on klayout-pex's at every corner."""

from __future__ import annotations

import argparse
import dataclasses
import math
import shlex
import sys
from pathlib import Path

from .. import kits, registry
from ..measure import MeasureError
from ..measure.__main__ import BENCHES
from ..sim import Job, Runner, SimError

# kits whose cells make views extracts with klayout-pex; signoff refuses those netlists, so their rows run here
KITS = ("sg13g2",)
MEASURE = ".venv/bin/python -m arlo_bank.measure"


class RowsError(RuntimeError):
    """A row that can't be measured: no bench, no netlist, a failed run or a figure not printed."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    cell: str
    low: float | None
    high: float | None

    def judge(self, value: float) -> bool:
        if not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def bound(self) -> str:
        parts = ([f"at least {self.low:g}"] if self.low is not None else []) + ([f"at most {self.high:g}"] if self.high is not None else [])
        return " and ".join(parts)


def netlist_path(root: Path, kit_name: str, cell: str) -> Path:
    return Path(root) / "build" / kit_name / "extracted" / f"{cell}.spice"


def on_magic(config: dict, cells) -> tuple:
    """The cells that signoff simulates on Magic's netlist: those whose [[cell]] names no `extracted` netlist."""
    named = {entry.get("name") for entry in config.get("cell", []) if entry.get("extracted")}
    return tuple(cell for cell in cells if cell not in named)


def rows(config: dict, cells) -> list:
    """The binding rows of the configuration whose cell is one of cells, each with its bench."""
    benches = {entry.get("name"): entry for entry in config.get("bench", [])}
    found = []
    for entry in config.get("spec", []):
        if entry.get("stretch") or entry.get("cell") not in cells:
            continue
        figure = str(entry.get("figure", ""))
        bench, _, name = figure.partition(".")
        if not name:
            raise RowsError(f"row {entry.get('name')}: the figure {figure!r} is not BENCH.NAME")
        if bench not in benches or "deck" not in benches[bench]:
            raise RowsError(f"row {entry.get('name')}: there is no [[bench]] {bench} with a deck")
        if "min" not in entry and "max" not in entry:
            raise RowsError(f"row {entry.get('name')} has no bound")
        found.append(Row(entry["name"], bench, name, entry["cell"], entry.get("min"), entry.get("max")))
    return found


def post_figures(bench: dict, folder: Path, params: dict) -> dict:
    """The figures of the bench's post step, where it is the project's measure step."""
    post = bench.get("post")
    if not post:
        return {}
    words = shlex.split(post)
    if " ".join(words[:3]) != MEASURE or len(words) != 4 or words[3] not in BENCHES:
        raise RowsError(f"bench {bench.get('name')}: its post step {post!r} is not one that this check can run")
    try:
        return BENCHES[words[3]](folder, params.get("f_q"))
    except MeasureError as error:
        raise RowsError(f"bench {bench.get('name')}: {error}") from None


def measure(kit_name: str, root: Path, workers: int = 1) -> list:
    """[(row, corner, value)] of every binding row of the kit's cells on Magic's netlist, on klayout-pex's netlists."""
    runner = Runner(kit_name, root)
    setup = runner.setup
    cells = on_magic(setup.config, registry.names(kit_name))
    chosen = rows(setup.config, cells)
    if not chosen:
        raise RowsError(f"no binding row of {', '.join(cells)} in {setup.config_path.name}")
    for cell in {row.cell for row in chosen}:
        path = netlist_path(setup.root, kit_name, cell)
        if not path.is_file():
            raise RowsError(f"{path} is missing: make views KIT={kit_name} writes it")
        setup.extracted_paths[cell] = str(path.relative_to(setup.root))
    benches = {entry["name"]: entry for entry in setup.config.get("bench", [])}
    pairs = sorted({(row.bench, row.cell) for row in chosen})
    jobs = [Job(benches[bench]["deck"], corner, (cell,), extracted=True,
                folder=Path("build") / kit_name / "kpex_rows" / bench / corner) for bench, cell in pairs for corner in setup.corners]
    try:
        results = runner.run_all(jobs, workers)
    except SimError as error:
        raise RowsError(str(error)) from None
    figures = {}
    for result in results:
        bench = next(name for name, entry in benches.items() if entry["deck"] == str(result.job.bench))
        params = dict(setup.corner(result.job.corner).params)
        figures[(bench, result.job.corner)] = result.values | {key.lower(): value for key, value in
                                                              post_figures(benches[bench], result.folder, params).items()}
    measured = []
    for row in chosen:
        for corner in setup.corners:
            values = figures[(row.bench, corner)]
            if row.figure.lower() not in values:
                raise RowsError(f"row {row.name}: {row.bench} printed no {row.figure} at {corner}")
            measured.append((row, corner, values[row.figure.lower()]))
    return measured


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.checks.kpex_rows", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    prefix = "kpex-rows"
    try:
        kits.get(args.kit)
        if args.kit not in KITS:
            raise RowsError(f"kit {args.kit} is not extracted with klayout-pex")
        measured = measure(args.kit, Path(args.root), args.workers)
    except (kits.KitError, RowsError, SimError) as error:
        print(f"{prefix}: can't run: {error}", file=sys.stderr)
        return 2
    failed = 0
    for row, corner, value in measured:
        ok = row.judge(value)
        failed += not ok
        print(f"{prefix}: {row.name} at {corner}: {value:.4g} ({row.bound()}) {'ok' if ok else 'FAIL'}")
    print(f"{prefix}: {len(measured) - failed} of {len(measured)} met on klayout-pex's netlists")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
