"""Characterisation tables of the extracted cells, for the band plan."""

from __future__ import annotations

import math
import re
from pathlib import Path

from .. import kits, registry
from ..compiler import writers
from ..measure.array import array_q
from ..measure.bias import bias_z
from ..measure.cv import TABLE_COLUMNS as CV_COLUMNS, measure as measure_cv, sizing_rows
from ..measure.pair import pair_sweep
from ..measure.q import MeasureError, switch_q
from ..sim import Job, Runner, SimError, write_table
from ..sim.tables import GENERATED, read_table, table_commit
from . import mim_plates
from .switch import fingers_of, switch_deck, switch_line

BIAS_COLUMNS = ("voff_on_r_kohm", "voff_off_r_kohm", "voff_off_c_pf", "vbias_r_kohm", "vbias_c_pf", "vg_r_kohm", "vg_c_pf",
                "i_voff_on_ua")
COLUMNS = {
    "varactor_cv": ("corner", *CV_COLUMNS),
    "varactor_q": ("corner", "q_vlo", "q_vhi"),
    "band_array": ("corner", "k", "c_side_ff", "q"),
    "band_unit": ("corner", "c_on_ff", "c_off_ff", "q_on", "q_off", "bus_r_ohm", "off_min_v", "off_max_v"),
    "switch": ("corner", "fingers", "ron_ohm", "c_off_ff"),
    "pair_sweep": ("corner", "itail_ma", "g_side_ms", "c_side_ff", "v_tail_v"),
    "bias": ("corner", *BIAS_COLUMNS),
    "mim": ("corner", "c_area_ff_um2", "c_perimeter_ff_um"),
}
# the cells that each bench runs on
CELLS = {"cv": ("varactor",), "array_q": ("band_array", "band_unit"), "switch_q": ("band_unit",), "unit_stress": ("band_unit",),
         "pair_sweep": ("cross_pair",), "bias_z": ("band_unit", "varactor", "cross_pair")}
# Figures of Magic's rc extractions, which attach some terminals to other resistor nodes in another
# environment (HOME, the checkout's path) even under setarch -R: their last digits move, so these tables go
# to build/<kit>/figures/ and are never committed or compared.
MOVING = ("band_array", "band_unit", "pair_sweep", "bias")
MIM_SIDES = (10.0, 25.0)  # um, the two plates whose capacitance gives per-area and per-perimeter values
COMMAND = "make tables KIT={kit}"


def mim_deck(kit) -> str:
    """A deck that prints the capacitance of a MIM plate of each of MIM_SIDES at f_q."""
    lines = ["* mim: the kit's MIM plate at two sizes, at f_q"]
    for index, side in enumerate(MIM_SIDES):
        lines.append(mim_plates(kit, side, 1, f"mim_{index}").body())
        lines += [f"X{index} T{index} 0 mim_{index}", f"V{index} T{index} 0 dc 0 ac 1"]
    lines += [".ac lin 1 {f_q} {f_q}", ".control", "set num_threads=1", "run"]
    lines += [f"let c{index}_ff = imag(i(v{index})) / (-2 * pi * real(frequency)) * 1e15" for index in range(len(MIM_SIDES))]
    lines += [f"print {' '.join(f'c{index}_ff' for index in range(len(MIM_SIDES)))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_values(c_small: float, c_large: float) -> tuple:
    """(fF per um2, fF per um of perimeter) from the capacitance of the two square plates of MIM_SIDES."""
    (a, b), ca, cb = MIM_SIDES, c_small, c_large
    # ca = area a^2 + perimeter 4a, cb = area b^2 + perimeter 4b
    area = (cb / b - ca / a) / (b - a)
    perimeter = (ca / a - area * a) / 4
    if not area > 0 or perimeter < 0:
        raise SimError(f"MIM plates of {a:g} and {b:g} um give {ca:g} and {cb:g} fF: no positive area capacitance")
    return area, perimeter


def extract_cells(kit_name: str, root: Path, setup) -> None:
    """signoff's own extraction of each table cell that the configuration names no netlist for."""
    from ..flow import signoff_extract

    for name in sorted({cell for cells in CELLS.values() for cell in cells}):
        if setup.configured_paths.get(name) or name not in registry.names(kit_name):
            continue
        done = signoff_extract(kit_name, root, name)
        if done.returncode != 0:
            raise SimError(f"signoff extract of {name} failed: {(done.stdout + done.stderr).strip()[-600:]}")


def write_tables(kit_name: str, root: Path, workers: int = 1) -> list:
    """Each table bench at every corner on the extracted cells, into build/<kit>/tables/ and figures/."""
    kits.get(kit_name)
    root = Path(root)
    commit = table_commit(root, kit_name)
    runner = Runner(kit_name, root)
    extract_cells(kit_name, root, runner.setup)
    folder = root / "build" / kit_name / "tables"
    view = (root / "build" / kit_name / "spice" / "band_unit.spice").read_text()
    decks = {"mim": mim_deck(kits.get(kit_name)), "switch": switch_deck(view)}
    for name, text in decks.items():
        writers._atomic(folder / f"{name}.sp", lambda path, text=text: path.write_text(text))
    corners = list(runner.setup.corners)
    jobs = [Job(f"benches/{bench}.sp", corner, cells, extracted=True) for bench, cells in CELLS.items() for corner in corners]
    for name in decks:
        deck = folder / f"{name}.sp"
        jobs += [Job(deck.relative_to(root.resolve()) if deck.is_absolute() else deck, corner) for corner in corners]
    results = {}
    for result in runner.run_all(jobs, workers):
        results[(Path(result.job.bench).stem, result.job.corner)] = result

    fingers = fingers_of(switch_line(view, "XMSW", "DGSB"))
    rows = {name: [] for name in COLUMNS}
    try:
        for corner in corners:
            params = dict(runner.setup.corner(corner).params)
            cv_folder = results["cv", corner].folder
            for row in sizing_rows(cv_folder, params["vtune_lo"], params["vtune_hi"], params["f_q"]):
                rows["varactor_cv"].append([corner, *(round(row[name], 4 if name == "cratio" else 1) for name in CV_COLUMNS)])
            small = measure_cv(cv_folder, params["vtune_lo"], params["vtune_hi"], params["f_q"]).small_signal
            rows["varactor_q"].append([corner, round(small["q_vlo"], 2), round(small["q_vhi"], 2)])
            array = array_q(results["array_q", corner].folder, params["f_q"])
            for k in range(len([name for name in array if name.startswith("c_k")])):
                rows["band_array"].append([corner, k, round(array[f"c_k{k}_ff"], 1), round(array[f"q_k{k}"], 2)])
            unit = switch_q(results["switch_q", corner].folder, params["f_q"])
            stress = results["unit_stress", corner]
            off_min = min(stress.value("off_swa_min_v"), stress.value("off_swb_min_v"))
            off_max = max(stress.value("off_swa_max_v"), stress.value("off_swb_max_v"))
            rows["band_unit"].append([corner, round(unit["c_on_ff"], 1), round(unit["c_off_ff"], 1), round(unit["q_on"], 2),
                                      round(unit["q_off"], 2), round(array["bus_r_ohm"], 4), round(off_min, 4), round(off_max, 4)])
            switch = results["switch", corner]
            rows["switch"].append([corner, fingers, round(switch.value("ron_ohm"), 3), round(switch.value("c_off_ff"), 2)])
            for row in pair_sweep(results["pair_sweep", corner].folder, params["f_q"]):
                rows["pair_sweep"].append([corner, round(row["itail_ma"], 3), round(row["g_side_ms"], 4), round(row["c_side_ff"], 1),
                                           round(row["v_tail_v"], 4)])
            bias = bias_z(results["bias_z", corner].folder)
            rows["bias"].append([corner, *(round(bias[name], 4) for name in BIAS_COLUMNS)])
            mim = results["mim", corner]
            area, perimeter = mim_values(*(mim.value(f"c{index}_ff") for index in range(len(MIM_SIDES))))
            rows["mim"].append([corner, round(area, 6), round(perimeter, 6)])
    except MeasureError as error:
        raise SimError(str(error)) from None

    command = COMMAND.format(kit=kit_name)
    # an older build kept other tables under tables/, where [[rebuilt]] would find them
    for path in (root / "build" / kit_name / "tables").glob("*.csv"):
        if path.stem not in set(COLUMNS) - set(MOVING):
            path.unlink()
    return [write_table(table_path(root, kit_name, name), COLUMNS[name], rows[name], command, commit) for name in COLUMNS]


def table_path(root: Path, kit_name: str, name: str) -> Path:
    return Path(root) / "build" / kit_name / ("figures" if name in MOVING else "tables") / f"{name}.csv"


def built_tables(kit_name: str, root: Path, views: bool = True) -> dict:
    """The tables that make tables last wrote, checked against the views where views is set."""
    root = Path(root)
    return read_tables(kit_name, root / "build" / kit_name / "tables", root / "build" / kit_name / "spice" if views else None,
                       root / "build" / kit_name / "figures")


def read_tables(kit_name: str, folder: Path, views: Path | None = None, figures: Path | None = None) -> dict:
    """{table: rows} of every table, those of MOVING from figures (folder where none is given), each made for
    this kit and, given the views' folder, no older than any view in it."""
    kits.get(kit_name)
    folder = Path(folder)
    newest = max((path.stat().st_mtime for path in Path(views).glob("*.spice")), default=None) if views else None
    if views and newest is None:
        raise SimError(f"{views} holds no views to date the tables against (make views KIT={kit_name})")
    tables = {}
    for name, columns in COLUMNS.items():
        path = (Path(figures) if figures and name in MOVING else folder) / f"{name}.csv"
        if not path.is_file():
            raise SimError(f"{path}: no such table (make tables KIT={kit_name})")
        first = path.read_text().split("\n", 1)[0]
        match = GENERATED.fullmatch(first)
        made = re.fullmatch(r"make tables KIT=(\w+)", match[1]) if match else None
        if not made:
            raise SimError(f"{path}:1: not the first line of a table that make tables wrote: {first}")
        if made[1] != kit_name:
            raise SimError(f"{path} is a table of kit {made[1]}, not of {kit_name}")
        if newest is not None and path.stat().st_mtime < newest:
            raise SimError(f"{path} is older than the views in {views}: run make tables KIT={kit_name}")
        tables[name] = read_table(path, list(columns))
    corners = [row["corner"] for row in tables["band_unit"]]
    for name, rows in tables.items():
        found = sorted({row["corner"] for row in rows})
        if found != sorted(corners):
            raise SimError(f"table {name} of kit {kit_name} holds corners {found}, not {sorted(corners)}")
    for row in tables["band_array"]:
        if not (row["k"] >= 0 and math.isclose(row["k"], round(row["k"]))):
            raise SimError(f"table band_array of kit {kit_name}: k = {row['k']:g} is not a whole number")
    return tables
