"""The plan's critical gm and band 10's swing against runs of the pair."""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from ..primitives import SizeError
from ..sim import Job, Runner, SimError
from . import drive, load_design
from .plan import make_plan
from .tables import built_tables

GM_TOLERANCE = 0.05
PAIR_TOLERANCE = 0.03
SWING_TOLERANCE = 0.10
SETTLED = 0.005  # the swing's window 100 ns before the last against the last
GUARD = (0.5, 2.0)  # factors in G_tank that the gm band must tell apart
CELL = "cross_pair"
GM_BENCH = {"sky130": "benches/pair_gm.sp", "sg13g2": "benches/pair_gm_sg13g2.sp"}
# SG13G2's extracted pair_tank takes about 50 s, so only SKY130's runs
EXTRACTED_SWING = ("sky130",)


def figure(values: dict, name: str, where: str) -> float:
    """A figure that a run printed; SizeError where it printed none or no finite one."""
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise SizeError(f"{where} printed no {name}")
    return value


def row(tables: dict, name: str, corner: str) -> dict:
    if name not in tables:
        raise SizeError(f"there is no table {name}")
    mine = [one for one in tables[name] if one["corner"] == corner]
    if len(mine) != 1:
        raise SizeError(f"table {name} holds {len(mine)} rows at {corner}, not one")
    return mine[0]


def critical_current(sweep: drive.Sweep, g_tank: float) -> float:
    """mA: the tail current at which the built pair's -G per side meets g_tank (mS), by bisection on the table."""
    low, high = sweep.current[0], sweep.current[-1]
    if not -sweep.at("g", low) < g_tank < -sweep.at("g", high):
        raise SizeError(f"the pair table's -G ({-sweep.g[0]:g} to {-sweep.g[-1]:g} mS) does not cross {g_tank:g} mS")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if -sweep.at("g", middle) < g_tank else (low, middle)
    return (low + high) / 2


def inductor_g(l_tank: float, r_tank: float, f_mhz: float) -> float:
    """S: l_tank with its series r_tank as a parallel conductance."""
    w = 2 * math.pi * f_mhz * 1e6
    return r_tank / (r_tank ** 2 + (w * l_tank) ** 2)


def coupling_ff(mim: dict, side: float) -> float:
    """The coupling MIM of side um from the table's per-area and per-perimeter figures."""
    return mim["c_area_ff_um2"] * side ** 2 + 4 * mim["c_perimeter_ff_um"] * side


def share(coupling: float, cgg: float) -> float:
    """The gate's share of the opposite drain's swing, from the MIM against a gate of twice cgg."""
    return coupling / (coupling + 2 * cgg)


def gm_crit(g_tank: float, gds: float, k: float, rbias: float) -> float:
    """mS: the gm at which -(gm k - gds) + k^2 / Rbias per side meets the tank's G (mS, kohm)."""
    return (g_tank + gds + k ** 2 / rbias) / k


@dataclasses.dataclass(frozen=True)
class Critical:
    """The lossiest band of one corner at the table's critical current."""
    corner: str
    band: int
    g_tank: float  # mS per side
    current: float  # mA
    gm: float  # mS, one device's, from pair_gm on the schematic
    gds: float  # mS
    cgg: float  # fF
    coupling: float  # fF
    rbias: float  # kohm, one gate's
    g_schematic: float  # mS per side, -G of the schematic
    g_extracted: float | None = None  # mS per side, -G of the extracted pair

    @property
    def share(self) -> float:
        return share(self.coupling, self.cgg)

    def gm_crit(self, g_tank: float | None = None) -> float:
        return gm_crit(self.g_tank if g_tank is None else g_tank, self.gds, self.share, self.rbias)


def critical_of(corner: str, band: int, g_tank: float, current: float, op: dict, extracted: dict | None, coupling: float,
                rbias: float) -> Critical:
    """A Critical from pair_gm's figures and, where given, those of pair_y on the extracted pair."""
    where = f"pair_gm at {corner}"
    # pair_y prints the differential admittance, and per side it is twice that
    g_extracted = None if extracted is None else -2 * figure(extracted, "g_diff_ms", f"the extracted pair_y at {corner}")
    return Critical(corner, band, g_tank, current, figure(op, "gm_a_ms", where), figure(op, "gds_a_ms", where),
                    figure(op, "cgg_a_ff", where), coupling, rbias, -2 * figure(op, "g_diff_ms", where), g_extracted)


def critical_failures(one: Critical) -> list:
    found = []
    difference = one.gm / one.gm_crit() - 1
    if abs(difference) > GM_TOLERANCE:
        found.append(f"{one.corner} band {one.band}: gm {one.gm:.4f} mS is {difference:+.2%} off gm_crit {one.gm_crit():.4f} mS "
                     f"(tolerance {GM_TOLERANCE:.0%})")
    for factor in GUARD:
        if abs(one.gm / one.gm_crit(factor * one.g_tank) - 1) <= GM_TOLERANCE:
            found.append(f"{one.corner} band {one.band}: gm also meets gm_crit at {factor:g} times G_tank, so the "
                         f"{GM_TOLERANCE:.0%} band can't tell a factor of two in the tank")
    if one.g_extracted is not None:
        difference = one.g_extracted / one.g_tank - 1
        if abs(difference) > PAIR_TOLERANCE:
            found.append(f"{one.corner}: the extracted pair's -G {one.g_extracted:.4f} mS at I_crit is {difference:+.2%} off "
                         f"the table's {one.g_tank:.4f} mS (tolerance {PAIR_TOLERANCE:.0%})")
    return found


def critical_line(kit_name: str, one: Critical) -> str:
    return (f"{kit_name} {one.corner} band {one.band}: G_tank {one.g_tank:.4f} mS, I_crit {one.current:.4f} mA, "
            f"gm_crit {one.gm_crit():.4f} mS, gm {one.gm:.4f} mS ({one.gm / one.gm_crit() - 1:+.2%}), gds {one.gds:.4f} mS, "
            f"cgg {one.cgg:.2f} fF, k {one.share:.4f} (MIM {one.coupling:.1f} fF, Rbias {one.rbias:.2f} kohm)")


def pair_line(kit_name: str, one: Critical) -> str:
    return (f"{kit_name} {one.corner}: -G per side at I_crit, table {one.g_tank:.4f} mS, extracted {one.g_extracted:.4f} mS, "
            f"schematic {one.g_schematic:.4f} mS ({one.g_schematic / one.g_extracted - 1:+.2%} over the extracted)")


@dataclasses.dataclass(frozen=True)
class Swing:
    """pair_tank's settled differential swing against (4 / pi) I Rp."""
    corner: str
    view: str
    current: float  # A
    swing: float  # V
    early: float  # V, 100 ns before
    f_mhz: float
    rp: float  # ohm per side, band10_r with the inductor's loss at f_mhz

    @property
    def formula(self) -> float:
        return 4 / math.pi * self.current * self.rp

    @property
    def settled(self) -> bool:
        return abs(self.early - self.swing) <= SETTLED * abs(self.swing)


def swing_of(corner: str, view: str, current: float, values: dict, band10_r: float, l_tank: float, r_tank: float) -> Swing:
    where = f"pair_tank on the {view} at {corner}"
    f_mhz = figure(values, "f_mhz", where)
    rp = 1 / (1 / band10_r + inductor_g(l_tank, r_tank, f_mhz))
    return Swing(corner, view, current, figure(values, "swing_v", where), figure(values, "early_swing_v", where), f_mhz, rp)


def unsettled(one: Swing) -> list:
    if one.settled:
        return []
    return [f"{one.corner} {one.view}, {one.current * 1e3:.3f} mA: the swing has not settled ({one.early:.4f} V 100 ns "
            f"before, {one.swing:.4f} V last)"]


def swing_failures(one: Swing) -> list:
    if not one.settled:
        return unsettled(one)
    where = f"{one.corner} {one.view}, {one.current * 1e3:.3f} mA"
    difference = one.swing / one.formula - 1
    if abs(difference) > SWING_TOLERANCE:
        return [f"{where}: swing {one.swing:.4f} V is {difference:+.2%} off (4/pi) I Rp {one.formula:.4f} V "
                f"(tolerance {SWING_TOLERANCE:.0%})"]
    return []


def narrowing_failures(single: Swing, double: Swing) -> list:
    """The pair spends a share of each period between its two states, less of it at a larger swing, so the
    shortfall must narrow at twice the current."""
    if not (single.settled and double.settled):
        return []
    short, doubled = single.swing / single.formula, double.swing / double.formula
    if short < 1 and doubled < 1 and doubled > short:
        return []
    return [f"{single.corner} {single.view}: swing over (4/pi) I Rp is {short:.4f} at {single.current * 1e3:.3f} mA and "
            f"{doubled:.4f} at twice that, not short of 1 and narrowing"]


def swing_line(kit_name: str, one: Swing) -> str:
    return (f"{kit_name} {one.corner} {one.view}, {one.current * 1e3:.3f} mA: swing {one.swing:.4f} V, (4/pi) I Rp "
            f"{one.formula:.4f} V ({one.swing / one.formula - 1:+.2%}), Rp {one.rp:.1f} ohm at {one.f_mhz:.2f} MHz")


# the kit's build


def schematic_fingers(path: Path) -> int:
    if not path.is_file():
        raise SizeError(f"no schematic of {CELL}: {path} is missing")
    line = re.search(r"(?im)^XMA .*\b(?:nf|ng)=(\d+)", path.read_text())
    if not line:
        raise SizeError(f"{path}: XMA names no finger count")
    return int(line[1])


def extracted_pair(setup) -> Path:
    """The extracted pair, present and no older than the pair's built layout."""
    path = setup.extracted(CELL)
    if not path.is_file():
        raise SizeError(f"no extracted {CELL}: {path} is missing (make signoff KIT={setup.kit_name})")
    layout = next((entry.get("layout") for entry in setup.config.get("cell", []) if entry.get("name") == CELL), None)
    if layout:
        layout = setup.root / setup.expand(layout)
        if not layout.is_file():
            raise SizeError(f"no layout of {CELL}: {layout} is missing (make views KIT={setup.kit_name})")
        if path.stat().st_mtime < layout.stat().st_mtime:
            raise SizeError(f"{path} is older than {layout} (make signoff KIT={setup.kit_name})")
    return path


def positive(values: dict, name: str, where: str) -> float:
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizeError(f"{where} has no positive {name}: {value!r}")
    return value


def folder(kit_name: str, bench: str, view: str, corner: str, suffix: str = "") -> str:
    return f"build/sim/drive_plan/{kit_name}/{Path(bench).stem}/{view}/{corner}{suffix}"


def check(kit_name: str, root: Path, workers: int = 1, say=print) -> list:
    """Runs the pair, says one line per figure and returns the figures outside their tolerance."""
    root = Path(root)
    runner = Runner(kit_name, root)
    setup = runner.setup
    if kit_name not in GM_BENCH:
        raise SizeError(f"no pair_gm bench for kit {kit_name}")
    design = load_design(kit_name, root)
    pair = design.get(CELL, {})
    fingers = positive(pair, "fingers", f"[{CELL}]")
    side = positive(pair, "coupling_side", f"[{CELL}]")
    if schematic_fingers(setup.schematic(CELL)) != fingers:
        raise SizeError(f"{setup.schematic(CELL)} is not the pair of {fingers} fingers that the design holds")
    extracted_pair(setup)
    plan = make_plan(kit_name, root, views=True)
    tables = built_tables(kit_name, root)
    if plan.startup is None or plan.startup.corner not in setup.corners:
        raise SizeError("the plan names no start-up corner among the kit's corners")

    # the lossiest band of every corner at the current where the table's pair just cancels its loss
    points, jobs = {}, []
    for corner in setup.corners:
        point = drive.lossiest(plan.points, corner)
        g_tank = 1e3 / point.rp
        sweep = [one for one in tables.get("pair_sweep", []) if one["corner"] == corner]
        if not sweep:
            raise SizeError(f"table pair_sweep holds no rows at {corner}")
        current = critical_current(drive.sweep_of(sweep), g_tank)
        points[corner] = (point.k, g_tank, current)
        at = (("pair_itail", current * 1e-3),)
        jobs += [Job(GM_BENCH[kit_name], corner, (CELL,), at=at, folder=folder(kit_name, GM_BENCH[kit_name], "schematic", corner)),
                 Job("benches/pair_y.sp", corner, (CELL,), extracted=True, at=at,
                     folder=folder(kit_name, "pair_y", "extracted", corner))]

    # band 10's lumped tank at its corner, at the plan's tail current and at twice it
    bias = plan.values["bias"]
    tank_corner = plan.band10[2]
    params = dict(setup.corner(tank_corner).params)
    where = f"corner {tank_corner}'s params"
    l_tank, r_tank = positive(params, "l_tank", where), positive(params, "r_tank", where)
    tank = [("schematic", 1.0), ("schematic", 2.0)]
    if kit_name in EXTRACTED_SWING:
        tank.append(("extracted", 1.0))
    for view, scale in tank:
        at = (("pair_itail", scale * bias["pair_itail"]), ("band10_c", bias["band10_c"]), ("band10_r", bias["band10_r"]))
        jobs.append(Job("benches/pair_tank.sp", tank_corner, (CELL,), extracted=view == "extracted", at=at,
                        folder=folder(kit_name, "pair_tank", view, tank_corner, f"_x{scale:g}")))

    results = runner.run_all(jobs, max(1, min(workers, len(jobs))))
    by_folder = {result.job.folder: result.values for result in results}
    failures = []
    found = []
    for corner, (band, g_tank, current) in points.items():
        mim = row(tables, "mim", corner)
        # the VG port sees both gates' resistors in parallel
        rbias = 2 * row(tables, "bias", corner)["vg_r_kohm"]
        op = by_folder[folder(kit_name, GM_BENCH[kit_name], "schematic", corner)]
        extracted = by_folder[folder(kit_name, "pair_y", "extracted", corner)]
        found.append(critical_of(corner, band, g_tank, current, op, extracted, coupling_ff(mim, side), rbias))
    for one in found:
        say(critical_line(kit_name, one))
    for one in found:
        say(pair_line(kit_name, one))
        failures += critical_failures(one)

    swings = {}
    for view, scale in tank:
        values = by_folder[folder(kit_name, "pair_tank", view, tank_corner, f"_x{scale:g}")]
        swings[view, scale] = swing_of(tank_corner, view, scale * bias["pair_itail"], values, bias["band10_r"], l_tank, r_tank)
        say(swing_line(kit_name, swings[view, scale]))
    if kit_name not in EXTRACTED_SWING:
        say(f"{kit_name} {tank_corner} extracted: left out (its pair_tank takes about 50 s)")
    for view, scale in tank:
        failures += swing_failures(swings[view, scale]) if scale == 1.0 else unsettled(swings[view, scale])
    failures += narrowing_failures(swings["schematic", 1.0], swings["schematic", 2.0])
    return failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.sizing.drive_check")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        failures = check(args.kit, Path(args.root), args.workers)
    except (SimError, ValueError, OSError) as error:
        sys.stdout.flush()
        print(f"drive check: {error}", file=sys.stderr)
        return 1
    sys.stdout.flush()
    if failures:
        print(f"drive check: {len(failures)} figures outside their tolerance:", file=sys.stderr)
        for line in failures:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
