"""Floorplan picture of a built array: its units numbered in switching order, its dummies marked D."""

from __future__ import annotations

import argparse
import dataclasses
import os
import sys
import tempfile
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import kits, registry
from ..checks import CheckError, read_cell
from ..sizing import load_design
from ..compiler import order
from ..layout import LayoutError
from ..primitives import SizeError

# under $PDK_ROOT
LAYER_PROPERTIES = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
                    "sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}
MARGIN = 4.0  # um around the cell in the picture


class FloorplanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    number: int  # switching order, from 0
    group: str
    index: int  # within its group
    site: tuple  # (grid column, grid row), the dummy ring included
    origin: tuple  # dbu
    centre: tuple  # um


@dataclasses.dataclass
class Plan:
    cell: str
    unit_cell: str
    units: list
    dummies: list  # (cell name, origin dbu, centre um)
    pitch: tuple
    columns: int
    rows: int
    placed: dict  # {group: [(grid column, grid row)]}
    order: list  # group names, first switched on first
    dbu: float

    @property
    def centre(self):
        return ((self.columns - 1) / 2 * self.pitch[0], (self.rows - 1) / 2 * self.pitch[1])

    def offsets(self) -> list:
        """[(k, group, x offset, y offset)]: the centroid of the units on after each group, from the array's centre."""
        sets = order.centres(self.placed, self.order, self.pitch)[:len(self.order)]
        found = order.offsets(sets, self.pitch, self.centre)
        return [(k + 1, name, found[2 * k], found[2 * k + 1]) for k, name in enumerate(self.order)]


def rebuilt(kit_name: str, root: Path, cell: str) -> Plan:
    """A fresh build of the cell, as make views builds it, and its sites."""
    kit = kits.get(kit_name)
    chosen = registry.cell(kit_name, cell)
    design = load_design(kit_name, root)
    primitive = chosen.make(kit, design)
    info = primitive.plan
    if "sites" not in info:
        raise FloorplanError(f"{cell} is not an array: its build gives no sites")

    layout, top = primitive.drawing.layout, primitive.drawing.cell
    dbu = layout.dbu
    placed_cells = {}
    for instance in top.each_inst():
        for trans in instance.cell_inst.each_trans():
            placed_cells[(trans.disp.x, trans.disp.y)] = layout.cell(instance.cell_index).name

    def at(column, row):
        x, y = info["origin"](column, row)
        return round(x / dbu), round(y / dbu)

    def centre(origin, name):
        box = layout.cell(name).dbbox()
        return (origin[0] * dbu + box.center().x, origin[1] * dbu + box.center().y)

    names = {group for group, _ in info["sites"].values()}
    groups = [port for port in primitive.circuit.ports if port in names]
    ranked = sorted(info["sites"].items(), key=lambda item: (groups.index(item[1][0]), item[1][1]))
    unit_cells = {placed_cells.get(at(*site)) for site, _ in ranked}
    if len(unit_cells) != 1 or None in unit_cells:
        raise FloorplanError(f"the fresh build of {cell} places no single unit cell at its sites: {sorted(map(str, unit_cells))}")
    unit_cell = unit_cells.pop()
    units = [Unit(number, group, index, site, at(*site), centre(at(*site), unit_cell))
             for number, (site, (group, index)) in enumerate(ranked)]
    dummies = []
    for column in range(info["columns"]):
        for row in range(info["rows"]):
            if (column, row) in info["sites"]:
                continue
            origin = at(column, row)
            if origin not in placed_cells:
                raise FloorplanError(f"the fresh build of {cell} has no dummy at grid site ({column}, {row})")
            dummies.append((placed_cells[origin], origin, centre(origin, placed_cells[origin])))
    placed = {group: [site for site, (name, _) in ranked if name == group] for group in groups}
    return Plan(cell, unit_cell, units, dummies, info["pitch"], info["columns"], info["rows"], placed, groups, dbu)


def gds_instances(path: Path, cell: str, kit_name: str) -> tuple:
    """[(cell name, (x, y) dbu)] of the top cell's instances, and the layout's dbu. A rotated, mirrored or
    magnified instance is refused, because the rebuilt array places none."""
    try:
        layout, top = read_cell(path, cell)
    except CheckError as error:
        raise FloorplanError(f"{error} (make views KIT={kit_name} builds it)") from None
    found = []
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        for trans in instance.cell_inst.each_cplx_trans():
            if trans.is_mag() or trans.angle != 0 or trans.is_mirror():
                raise FloorplanError(f"{path}: an instance of {name} at ({trans.disp.x * layout.dbu:g}, "
                                     f"{trans.disp.y * layout.dbu:g}) um is rotated, mirrored or magnified ({trans})")
            found.append((name, (round(trans.disp.x), round(trans.disp.y))))
    return found, layout.dbu


def _where(keys, dbu) -> str:
    origins = sorted(origin for _, origin in keys)
    shown = [f"({x * dbu:g}, {y * dbu:g})" for x, y in origins[:4]]
    return ", ".join(shown) + (f" and {len(origins) - 4} more" if len(origins) > 4 else "")


def matched(plan: Plan, path: Path, kit_name: str) -> None:
    """Raise unless the GDS's unit instances sit exactly at the rebuilt sites, and its other instances (the
    dummies) exactly where the rebuilt array puts them."""
    found, dbu = gds_instances(path, plan.cell, kit_name)
    if abs(dbu - plan.dbu) > 1e-12:
        raise FloorplanError(f"{path} has a database unit of {dbu:g} um, the fresh build {plan.dbu:g} um")
    units = Counter((plan.unit_cell, unit.origin) for unit in plan.units)
    dummies = Counter((name, origin) for name, origin, _ in plan.dummies)
    problems = []
    for what, want, have in ((f"{plan.unit_cell} instances", units, Counter(key for key in found if key[0] == plan.unit_cell)),
                             ("other instances (dummies)", dummies, Counter(key for key in found if key[0] != plan.unit_cell))):
        missing, extra = want - have, have - want
        if missing:
            problems.append(f"no {what} at {_where(missing.elements(), dbu)} um")
        if extra:
            problems.append(f"{what} at {_where(extra.elements(), dbu)} um that the fresh build has not")
    if problems:
        raise FloorplanError(f"{path} does not match a fresh build of {plan.cell}: it has {'; and '.join(problems)}. "
                             f"It is stale or edited: run make views KIT={kit_name}")


def layer_properties(kit_name: str) -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FloorplanError("PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(pdk) / LAYER_PROPERTIES[kit_name]
    if not path.is_file():
        raise FloorplanError(f"the kit's layer properties {path} are missing")
    return path


def render(plan: Plan, gds: Path, out: Path, properties: Path, width: int) -> Path:
    import klayout.lay as lay
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the picture's box, at its own aspect, so that a micron maps on to pixels exactly
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(plan.cell).dbbox().enlarged(MARGIN, MARGIN)
    height = round(width * box.height() / box.width())
    box = db.DBox(box.left, box.bottom, box.right, box.bottom + height * box.width() / width)

    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "layout.png"
        view = lay.LayoutView()
        view.load_layout(str(gds))
        view.load_layer_props(str(properties), -1, True)
        view.max_hier()
        view.zoom_fit()
        view.save_image_with_options(str(raw), width, height, 0, 1, 0, box, False)
        image = plt.imread(raw)

    figure = plt.figure(figsize=(width / 100, height / 100), dpi=100)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), aspect="auto", interpolation="none")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.axis("off")
    for unit in plan.units:
        axes.text(*unit.centre, str(unit.number), ha="center", va="center", fontsize=13, fontweight="bold", color="black",
                  bbox={"boxstyle": "round,pad=0.25", "facecolor": "white", "edgecolor": "none", "alpha": 0.9})
    for _, _, centre in plan.dummies:
        axes.text(*centre, "D", ha="center", va="center", fontsize=10, color="white",
                  bbox={"boxstyle": "round,pad=0.2", "facecolor": "dimgray", "edgecolor": "none", "alpha": 0.85})
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return out


def table(plan: Plan) -> list:
    lines = [f"pitch {plan.pitch[0]:.3f} x {plan.pitch[1]:.3f} um, {plan.columns} x {plan.rows} sites with the dummy ring",
             "order  group  index  site      centre x um  centre y um"]
    for unit in plan.units:
        lines.append(f"{unit.number:5d}  {unit.group:5s}  {unit.index:5d}  {str(unit.site):8s}  {unit.centre[0]:11.3f}  {unit.centre[1]:11.3f}")
    lines += ["centroid of the units on after k groups, from the array's centre",
              "    k  after    x um  x pitches     y um  y pitches"]
    for k, name, x, y in plan.offsets():
        lines.append(f"{k:5d}  {name:5s}  {x.offset:6.4f}  {x.ratio:9.4f}  {y.offset:7.4f}  {y.ratio:9.4f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.views.floorplan", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--root", default=".")
    parser.add_argument("--gds", help="the GDS to draw (default build/<kit>/gds/<cell>.gds)")
    parser.add_argument("--width", type=int, default=700, help="pixels")
    args = parser.parse_args(argv)
    root = Path(args.root)
    gds = Path(args.gds) if args.gds else root / "build" / args.kit / "gds" / f"{args.cell}.gds"
    try:
        if args.width < 100:
            raise FloorplanError(f"a picture {args.width} px wide is too small to read")
        plan = rebuilt(args.kit, root, args.cell)
        matched(plan, gds, args.kit)
        out = render(plan, gds, Path(args.out), layer_properties(args.kit), args.width)
    except (FloorplanError, kits.KitError, SizeError, LayoutError, order.OrderError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} ({args.kit}): {gds} matches a fresh build ({len(plan.units)} units, {len(plan.dummies)} dummies)")
    print("\n".join(table(plan)))
    print(f"wrote {out} ({out.stat().st_size / 1000:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
