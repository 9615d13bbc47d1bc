"""The band plan: band edges per corner from the cells' tables, and the sizes that hold the window."""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

from .. import kits
from ..compiler import writers
from ..primitives import SizeError
from ..sim.deck import Setup
from ..sim.tables import table_commit
from . import design_paths, drive, load_design, read_plan
from .switch import SwitchCorner, size_switch
from .tables import built_tables, read_tables

SIDE_STEP = 0.05  # um, the grid of a size that sizing writes
BISECTIONS = 60


@dataclasses.dataclass(frozen=True)
class Rows:
    """The specification's limits that the plan predicts."""
    f_low: float  # MHz, at most
    f_high: float  # MHz, at least
    overlap: float  # MHz, at least


@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner's tables, in fF, and its tank."""
    name: str
    l_tank: float  # H per side
    c_pad: float  # fF
    array: tuple  # C per side at k = 0 .. N
    c_off: float  # one unit alone, off, per side
    pair: float
    mim_area: float  # fF/um2
    mim_perimeter: float  # fF/um
    varactor: tuple  # ((amplitude, c_vlo, c_vhi), ...), amplitude rising
    c_switch: float = 0.0  # one end of the built switch, off

    def mim(self, side: float, plates: int = 1) -> float:
        return plates * (self.mim_area * side * side + 4 * self.mim_perimeter * side)

    def varactor_c(self, amplitude: float) -> tuple:
        """(C at vtune_lo, C at vtune_hi) at this amplitude per side, linear between the table's rows."""
        points = self.varactor
        if not points[0][0] <= amplitude <= points[-1][0]:
            raise SizeError(f"corner {self.name}: amplitude {amplitude:g} V is outside the varactor table "
                            f"({points[0][0]:g} to {points[-1][0]:g} V)")
        for low, high in zip(points, points[1:]):
            if low[0] <= amplitude <= high[0]:
                share = 0.0 if high[0] == low[0] else (amplitude - low[0]) / (high[0] - low[0])
                return tuple(low[i] + share * (high[i] - low[i]) for i in (1, 2))
        return points[0][1:]


@dataclasses.dataclass(frozen=True)
class Sizes:
    unit_mim_side: float  # um
    varactor_rows: int
    coupling_side: float  # um
    fixed_mim_side: float  # um
    fixed_mim_plates: int
    switch_fingers: int = 0
    pair_fingers: int = 0


@dataclasses.dataclass(frozen=True)
class Band:
    k: int
    f_min: float  # MHz
    f_max: float  # MHz


@dataclasses.dataclass(frozen=True)
class Margins:
    corner: str
    f_low: float  # MHz: the row's limit less the lowest frequency reached
    f_high: float  # MHz: the highest frequency reached less the row's limit
    overlap: float  # MHz: the least overlap less the row's limit
    pair: tuple  # (k, k + 1) of the least overlap


def resonance_mhz(l_tank: float, c_side_ff: float) -> float:
    """The tank's resonance: l_tank and C per side (the differential tank is 2L with C / 2)."""
    if not (l_tank > 0 and c_side_ff > 0):
        raise SizeError(f"no resonance of L = {l_tank:g} H with C = {c_side_ff:g} fF")
    return 1e-6 / (2 * math.pi * math.sqrt(l_tank * c_side_ff * 1e-15))


def c_for_mhz(l_tank: float, f_mhz: float) -> float:
    """C per side in fF that resonates with l_tank at f_mhz."""
    return 1e15 / (l_tank * (2 * math.pi * f_mhz * 1e6) ** 2)


def amplitude_at(amplitude, corner: str, k: int) -> tuple:
    """(A at vtune_lo, A at vtune_hi) per side: one amplitude for every band, or a map {(corner, k): (A, A)}."""
    if isinstance(amplitude, dict):
        if (corner, k) not in amplitude:
            raise SizeError(f"no amplitude for band {k} at {corner}")
        return amplitude[(corner, k)]
    return amplitude, amplitude


def tank(corner: Corner, sizes: Sizes, built: Sizes, amplitude, pair=None) -> list:
    """[(k, end, C_array, C_var, C per side)] in fF of k = 0 .. N at both window ends (0: vtune_lo). A cell built at
    other sizes scales by its MIM's capacitance at this corner (unit), by its gate count (varactor, with its coupling
    MIM) or by its switch's off capacitance on each off unit; pair, {(corner, k): fF}, is the pair's C per band."""
    unit = corner.mim(sizes.unit_mim_side) / corner.mim(built.unit_mim_side)
    gates = sizes.varactor_rows / built.varactor_rows
    switch = corner.c_switch * (sizes.switch_fingers / built.switch_fingers - 1) if built.switch_fingers else 0.0
    fixed = corner.mim(sizes.fixed_mim_side, sizes.fixed_mim_plates) + corner.c_pad
    last = len(corner.array) - 1
    found = []
    for k, c in enumerate(corner.array):
        switched = corner.array[0] + unit * (c - corner.array[0]) + (last - k) * switch
        c_pair = corner.pair if pair is None else pair[(corner.name, k)]
        for end, a in enumerate(amplitude_at(amplitude, corner.name, k)):
            c_var = gates * corner.varactor_c(a)[end]
            found.append((k, end, switched, c_var, fixed + c_pair + switched + c_var))
    return found


def bands(corner: Corner, sizes: Sizes, built: Sizes, amplitude, pair=None) -> list:
    """fmin(k) and fmax(k) of k = 0 .. N, the ends of the window with the most and the least C."""
    ends = {}
    for k, _, _, _, c in tank(corner, sizes, built, amplitude, pair):
        ends.setdefault(k, []).append(resonance_mhz(corner.l_tank, c))
    return [Band(k, min(f), max(f)) for k, f in sorted(ends.items())]


def overlap(lower: Band, upper: Band) -> float:
    """The band overlap row's definition, upper being band k and lower band k + 1."""
    return min(lower.f_max - upper.f_min, upper.f_min - lower.f_min)


def margins(corner_name: str, found: list, rows: Rows) -> Margins:
    """Each row's margin over bands k = 0 .. N; the least overlap's band pair, the first of equal ones."""
    found = sorted(found, key=lambda band: band.k)
    if len(found) < 2 or [band.k for band in found] != list(range(len(found))):
        raise SizeError(f"a plan needs bands k = 0 to N, N at least 1, not {[band.k for band in found]}")
    least = None
    for upper, lower in zip(found, found[1:]):
        value = overlap(lower, upper)
        if least is None or value < least[0]:
            least = (value, (upper.k, lower.k))
    return Margins(corner_name, rows.f_low - min(band.f_min for band in found), max(band.f_max for band in found) - rows.f_high,
                   least[0] - rows.overlap, least[1])


def worst(all_margins: list) -> dict:
    """{row: the corner's Margins with the least margin}, the first of equal ones."""
    if not all_margins:
        raise SizeError("no corners to take the worst of")
    return {row: min(all_margins, key=lambda one: getattr(one, row)) for row in ("f_low", "f_high", "overlap")}


# reading


def _row_limit(setup: Setup, name: str, key: str):
    for spec in setup.config.get("spec", []):
        if spec.get("name") == name and isinstance(spec.get(key), (int, float)) and not isinstance(spec.get(key), bool):
            return spec[key]
    raise SizeError(f"{setup.config_path} states no {key} of row {name}")


def limit_rows(setup: Setup) -> Rows:
    found = {}
    for spec in setup.config.get("spec", []):
        if spec.get("name") in ("f_low", "f_high", "band_overlap"):
            found[spec["name"]] = spec.get("max" if spec["name"] == "f_low" else "min")
    missing = [name for name in ("f_low", "f_high", "band_overlap") if not isinstance(found.get(name), (int, float))]
    if missing:
        raise SizeError(f"{setup.config_path} states no limit of {', '.join(missing)}")
    return Rows(found["f_low"], found["f_high"], found["band_overlap"])


def _mine(tables: dict, name: str) -> dict:
    mine = {table: [row for row in rows if row["corner"] == name] for table, rows in tables.items()}
    once = ("band_unit", "mim", "switch", "varactor_q", "bias")
    if any(len(mine.get(table, ())) != 1 for table in once) or not mine.get("band_array") or not mine.get("pair_sweep"):
        raise SizeError(f"the tables do not hold corner {name} once")
    return mine


def corners_of(setup: Setup, tables: dict, design: dict | None = None) -> list:
    """Each corner's tank; the pair's C at band 10's tail current of the design, or at the table's middle current."""
    corners = []
    for name, corner in setup.corners.items():
        params = dict(corner.params)
        mine = _mine(tables, name)
        array = sorted(mine["band_array"], key=lambda row: row["k"])
        if [row["k"] for row in array] != list(range(len(array))):
            raise SizeError(f"band_array's rows at {name} are not k = 0 to N")
        unit, mim = mine["band_unit"][0], mine["mim"][0]
        points = tuple(sorted((row["amplitude_v"], row["c_vlo_ff"], row["c_vhi_ff"]) for row in mine["varactor_cv"]))
        if len(points) < 2:
            raise SizeError(f"the varactor table holds fewer than two amplitudes at {name}")
        sweep = drive.sweep_of(mine["pair_sweep"])
        itail = (design or {}).get("bias", {}).get("pair_itail")
        itail_ma = itail * 1e3 if isinstance(itail, (int, float)) and sweep.current[0] <= itail * 1e3 <= sweep.current[-1] \
            else sweep.current[len(sweep.current) // 2]
        corners.append(Corner(name, params["l_tank"], params["c_pad"] * 1e15, tuple(row["c_side_ff"] for row in array),
                              unit["c_off_ff"], sweep.at("c", itail_ma), mim["c_area_ff_um2"], mim["c_perimeter_ff_um"], points,
                              mine["switch"][0]["c_off_ff"]))
    return corners


def losses_of(setup: Setup, tables: dict, design: dict) -> dict:
    """{corner: drive.Loss} of the tables."""
    bias = design.get("bias", {})
    found = {}
    for name, corner in setup.corners.items():
        params = dict(corner.params)
        mine = _mine(tables, name)
        array = sorted(mine["band_array"], key=lambda row: row["k"])
        unit, var = mine["band_unit"][0], mine["varactor_q"][0]
        if min([row["q"] for row in array] + [var["q_vlo"], var["q_vhi"]]) <= 0:
            raise SizeError(f"a Q of the tables at {name} is not positive")
        found[name] = drive.Loss(name, params["f_q"], params["l_tank"], params["r_tank"], tuple(row["q"] for row in array),
                                 (var["q_vlo"], var["q_vhi"]), drive.sweep_of(mine["pair_sweep"]), corner.vdd,
                                 bias["voff_ratio"] * corner.vdd, bias["swing_target_v"] / 2, unit["off_min_v"], unit["off_max_v"],
                                 mine["bias"][0], bias["pair_vg_ratio"] * corner.vdd)
    return found


def switch_corners_of(setup: Setup, tables: dict) -> list:
    found = []
    for name, corner in setup.corners.items():
        mine = _mine(tables, name)
        unit, switch = mine["band_unit"][0], mine["switch"][0]
        found.append(SwitchCorner(name, dict(corner.params)["f_q"], unit["q_on"], unit["c_on_ff"], switch["ron_ohm"],
                                  switch["c_off_ff"], unit["bus_r_ohm"]))
    return found


def built_sizes(design: dict) -> Sizes:
    try:
        return Sizes(design["band_unit"]["mim_side"], design["varactor"]["rows"], design["varactor"]["coupling_side"],
                     design["core"]["fixed_mim_side"], design["core"]["fixed_mim_plates"], design["band_unit"]["switch_nf"],
                     design["cross_pair"]["fingers"])
    except (KeyError, TypeError) as error:
        raise SizeError(f"the design lacks {error}") from None


PLAN_CHOICES = {"f_margin": float, "overlap_margin_mhz": float, "rounds": int, "switch_q_margin": float,
                "switch_fault_below": float, "startup_margin": float, "voff_share": float, "bias_tau_growth": float}


def choices(design: dict) -> dict:
    plan = design.get("plan", {})
    for name, kind in PLAN_CHOICES.items():
        value = plan.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or kind is int and not isinstance(value, int):
            raise SizeError(f"[plan] {name} must be a number of at least 0, not {value!r}")
    return plan


# solving


def _grid(value: float, up: bool = False) -> float:
    steps = value / SIDE_STEP
    return round((math.ceil(steps - 1e-9) if up else round(steps)) * SIDE_STEP, 3)


def holds(all_margins: list, rows: Rows, f_margin: float, overlap_margin: float) -> bool:
    return all(one.f_low >= rows.f_low * f_margin and one.f_high >= rows.f_high * f_margin and one.overlap >= overlap_margin
               for one in all_margins)


def evaluate(corners, sizes, built, amplitude, rows, pair=None) -> list:
    return [margins(corner.name, bands(corner, sizes, built, amplitude, pair), rows) for corner in corners]


def fixed_side(corners, sizes, built, amplitude, rows, kit, pair=None) -> float:
    """The fixed MIM's side that leaves f_low and f_high the same least relative margin over the corners."""
    def balance(side):
        found = evaluate(corners, dataclasses.replace(sizes, fixed_mim_side=side), built, amplitude, rows, pair)
        return min(one.f_high for one in found) / rows.f_high - min(one.f_low for one in found) / rows.f_low

    low, high = kit.MIM_LIMITS["min"], kit.MIM_LIMITS["max"]
    if balance(low) < 0:
        return low
    if balance(high) > 0:
        return high
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (middle, high) if balance(middle) > 0 else (low, middle)
    return _grid((low + high) / 2)


def least_factor(works, start: float = 1.0, limit: float = 16.0, step: float = 1.02) -> float:
    """The least factor from start at which works(factor) holds, found in steps of 2 % and then by bisection,
    since too large a factor can fail again; SizeError where none up to limit does."""
    if works(start):
        return start
    low = high = start
    while True:
        if high >= limit:
            raise SizeError(f"no factor up to {limit:g} meets the rows")
        low, high = high, min(high * step, limit)
        if works(high):
            break
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        low, high = (low, middle) if works(middle) else (middle, high)
    return high


def solve(corners, built: Sizes, amplitude, rows: Rows, plan: dict, kit, pair=None, start: Sizes | None = None) -> tuple:
    """(sizes, margins at them). A size stays as it was built while every row holds with its margin there;
    otherwise the unit grows by equation (2)'s need, then the varactor by equation (3)'s, and the fixed MIM
    balances f_low against f_high. start holds the switch's and the pair's fingers that the plan has chosen."""
    start = start or built
    f_margin, overlap_margin = plan["f_margin"], plan["overlap_margin_mhz"]

    def sized(unit=1.0, gates=1.0):
        sizes = dataclasses.replace(start, unit_mim_side=unit_side(unit), varactor_rows=math.ceil(built.varactor_rows * gates - 1e-9))
        return dataclasses.replace(sizes, fixed_mim_side=fixed_side(corners, sizes, built, amplitude, rows, kit, pair))

    def unit_side(factor):
        if factor == 1.0:
            return built.unit_mim_side
        tt = next((corner for corner in corners if corner.name == "tt"), None)
        if tt is None:
            raise SizeError("the unit's MIM is scaled at tt, which the tables do not hold")
        target = factor * tt.mim(built.unit_mim_side)
        # area s^2 + 4 perimeter s = target
        side = (-4 * tt.mim_perimeter + math.sqrt(16 * tt.mim_perimeter ** 2 + 4 * tt.mim_area * target)) / (2 * tt.mim_area)
        return _grid(side, up=True)

    def window(unit):
        found = evaluate(corners, sized(unit), built, amplitude, rows, pair)
        return all(one.f_low >= rows.f_low * f_margin and one.f_high >= rows.f_high * f_margin for one in found)

    unit = least_factor(window)
    gates = least_factor(lambda gates: holds(evaluate(corners, sized(unit, gates), built, amplitude, rows, pair), rows, f_margin, overlap_margin))
    sizes = sized(unit, gates)
    # the fixed MIM too keeps its size while every row holds with its margin there
    kept = dataclasses.replace(sizes, fixed_mim_side=built.fixed_mim_side)
    if (sizes.unit_mim_side, sizes.varactor_rows) == (built.unit_mim_side, built.varactor_rows) and \
            holds(evaluate(corners, kept, built, amplitude, rows, pair), rows, f_margin, overlap_margin):
        sizes = kept
    if sizes.varactor_rows != built.varactor_rows:
        sizes = dataclasses.replace(sizes, coupling_side=_grid(built.coupling_side * math.sqrt(sizes.varactor_rows / built.varactor_rows), up=True))
    for name, side, remedy in (("band_unit mim_side", sizes.unit_mim_side, ""),
                               ("fixed_mim_side", sizes.fixed_mim_side, "; change [core] fixed_mim_plates"),
                               ("varactor coupling_side", sizes.coupling_side, "; add [varactor] coupling_columns or coupling_rows")):
        if not kit.MIM_LIMITS["min"] <= side <= kit.MIM_LIMITS["max"]:
            raise SizeError(f"{name} {side:g} um is outside the kit's MIM plate ({kit.MIM_LIMITS['min']:g} to "
                            f"{kit.MIM_LIMITS['max']:g} um){remedy}")
    return sizes, evaluate(corners, sizes, built, amplitude, rows, pair)


def least_n(corners, sizes: Sizes, amplitude: float, rows: Rows, plan: dict, kit, most: int = 20) -> int | None:
    """The least number of units that meets every row with its margin, the fixed MIM solved again for each; an
    array of n units is the built one with (N - n) units, each its step and its own off capacitance, taken out
    or added."""
    for n in range(1, most + 1):
        trial = []
        for corner in corners:
            last = len(corner.array) - 1
            step = (corner.array[-1] - corner.array[0]) / last
            base = corner.array[0] + (n - last) * corner.c_off
            trial.append(dataclasses.replace(corner, array=tuple(base + k * step for k in range(n + 1))))
        side = fixed_side(trial, sizes, sizes, amplitude, rows, kit)
        if holds(evaluate(trial, dataclasses.replace(sizes, fixed_mim_side=side), sizes, amplitude, rows), rows,
                 plan["f_margin"], plan["overlap_margin_mhz"]):
            return n
    return None


def per_side_amplitude(design: dict) -> float:
    """The varactor table's amplitude is per side: half the differential swing target."""
    swing = design.get("bias", {}).get("swing_target_v")
    if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not swing > 0:
        raise SizeError(f"[bias] swing_target_v must be a positive number, not {swing!r}")
    return swing / 2


@dataclasses.dataclass
class Result:
    sizes: Sizes
    built: Sizes
    amplitude: float  # the target's, per side
    margins: list
    small_signal: list  # Margins with the varactor's small-signal C
    bands: dict  # corner: [Band], at each band's own swing
    small_bands: dict  # corner: [Band], small-signal
    least_n: int | None
    rows: Rows
    switch: object = None  # switch.Switch
    startup: object = None  # drive.Startup
    currents: tuple = ()  # mA per band
    points: list = dataclasses.field(default_factory=list)  # drive.Point
    swings: list = dataclasses.field(default_factory=list)  # drive.Swing
    bounds: list = dataclasses.field(default_factory=list)  # drive.Bound
    band10: tuple = ()  # (C per side in F, R per side in ohm) of band 10's array and varactor, for pair_tank
    rounds: int = 0  # of the swing against the band plan
    stress_bound: float = 0.0  # V, the off node's and the pair's peak
    values: dict = dataclasses.field(default_factory=dict)  # the plan file's tables


def tank_points(corners, losses: dict, sizes: Sizes, built: Sizes, amplitude, pair) -> list:
    """Every band at every corner and window end, with its Rp per side."""
    found = []
    for corner in corners:
        loss = losses[corner.name]
        for k, end, c_array, c_var, c in tank(corner, sizes, built, amplitude, pair):
            f = resonance_mhz(corner.l_tank, c)
            found.append(drive.Point(corner.name, k, end, f, c_array, c_var, c, 1 / loss.g_tank(k, f, c_array, c_var, end)))
    return found


def built_currents(design: dict):
    tail = design.get("tail", {})
    base, legs = tail.get("base_ma"), tail.get("leg_ma")
    if not isinstance(base, (int, float)) or not isinstance(legs, list):
        return None
    currents = [base]
    for leg in legs:
        currents.append(round(currents[-1] + leg, 6))
    return currents


def drive_plan(corners, losses, built: Sizes, start: Sizes, target: float, rows: Rows, plan: dict, kit, design: dict,
               swing_rounds: int | None = None) -> tuple:
    """The band plan with each band's swing, to a fixed point: (sizes, margins, points, currents, startup, amplitudes,
    rounds). The swing sets the varactor's cycle-averaged C and the pair's C, which set the bands and their loss."""
    amplitude, pair, old = target / 2, None, built_currents(design)
    swing_rounds = swing_rounds or drive.SWING_ROUNDS
    history = []
    for number in range(1, swing_rounds + 1):
        sizes, found = solve(corners, built, amplitude, rows, plan, kit, pair, start)
        points = tank_points(corners, losses, sizes, built, amplitude, pair)
        currents = drive.tail_currents(points, target, old)
        up = drive.startup(points, losses, currents, built.pair_fingers, plan["startup_margin"])
        start = dataclasses.replace(start, pair_fingers=up.fingers)
        new_pair = {(point.corner, point.k): losses[point.corner].sweep.at("c", currents[point.k], up.fingers, built.pair_fingers)
                    for point in points}
        new_amplitude = drive.amplitudes(points, currents)
        moved = max(abs(a - b) for key, pair_now in new_amplitude.items()
                    for a, b in zip(pair_now, amplitude_at(amplitude, *key)))
        history.append(moved)
        if moved < drive.SWING_TOLERANCE and pair is not None and \
                max(abs(new_pair[key] - pair[key]) for key in new_pair) < 0.01:
            return sizes, found, points, currents, up, amplitude, pair, number
        amplitude, pair = new_amplitude, new_pair
    raise SizeError(f"the swing and the band plan reach no fixed point in {swing_rounds} rounds; the largest amplitude "
                    f"moved by " + ", ".join(f"{one * 1e3:.3f}" for one in history) + " mV")


def make_plan(kit_name: str, root: Path, tables_folder: Path | None = None, views: bool = False, amplitude=None) -> Result:
    """The plan from the tables that make tables last wrote, or from one folder that holds every table."""
    kit = kits.get(kit_name)
    root = Path(root)
    design = load_design(kit_name, root)
    plan = choices(design)
    setup = Setup(kit_name, root)
    rows = limit_rows(setup)
    tables = read_tables(kit_name, tables_folder) if tables_folder else built_tables(kit_name, root, views)
    corners = corners_of(setup, tables, design)
    losses = losses_of(setup, tables, design)
    built = built_sizes(design)
    target = 2 * per_side_amplitude(design)
    units = len(corners[0].array) - 1
    switch = size_switch(switch_corners_of(setup, tables), built.switch_fingers, units, _row_limit(setup, "switch_q", "min"),
                         plan["switch_q_margin"], plan["switch_fault_below"])
    start = dataclasses.replace(built, switch_fingers=switch.fingers)
    if amplitude is not None:
        sizes, found = solve(corners, built, amplitude, rows, plan, kit, None, start)
        small = evaluate(corners, sizes, built, 0.0, rows)
        return Result(sizes, built, amplitude, found, small,
                      {corner.name: bands(corner, sizes, built, amplitude) for corner in corners},
                      {corner.name: bands(corner, sizes, built, 0.0) for corner in corners},
                      least_n(corners, sizes, amplitude, rows, plan, kit), rows, switch)
    if target < _row_limit(setup, "swing", "min"):
        raise SizeError(f"[bias] swing_target_v {target:g} V is under the swing row's floor of {_row_limit(setup, 'swing', 'min'):g} V")
    sizes, found, points, currents, up, each, pair, number = drive_plan(corners, losses, built, start, target, rows, plan, kit, design)
    small = evaluate(corners, sizes, built, 0.0, rows, pair)
    swing_list = drive.swings(points, losses, currents, units)
    bound_list = drive.bounds(losses, swing_list, currents, units, _row_limit(setup, "off_node_low_a", "min"), plan["voff_share"],
                              plan["bias_tau_growth"])
    ten = [point for point in points if point.k == units]
    worst = min(ten, key=lambda point: point.rp)
    g_cells = losses[worst.corner].g_cells(units, worst.f_mhz, worst.c_array_ff, worst.c_var_ff, worst.end)
    corner_of = {corner.name: corner for corner in corners}
    band10 = ((corner_of[worst.corner].mim(sizes.fixed_mim_side, sizes.fixed_mim_plates) + worst.c_array_ff + worst.c_var_ff) * 1e-15,
              1 / g_cells, worst.corner, worst.end)
    result = Result(sizes, built, target / 2, found, small,
                    {corner.name: bands(corner, sizes, built, each, pair) for corner in corners},
                    {corner.name: bands(corner, sizes, built, 0.0, pair) for corner in corners},
                    least_n(corners, sizes, target / 2, rows, plan, kit), rows, switch, up, currents, points, swing_list,
                    bound_list, band10, number, _row_limit(setup, "off_node_high_a", "max"))
    result.values = plan_values(result, design)
    return result


# output


def plan_values(result: Result, design: dict) -> dict:
    """The plan file's tables: a figure of the last plan stays while it holds (drive.kept_value, kept_bound)."""
    sizes, bias = result.sizes, design.get("bias", {})
    base, legs = drive.legs(result.currents)
    bounds = {one.port: one.ohm for one in result.bounds}
    return {
        "band_unit": {"mim_side": sizes.unit_mim_side, "switch_nf": sizes.switch_fingers},
        "varactor": {"rows": sizes.varactor_rows, "coupling_side": sizes.coupling_side},
        "cross_pair": {"fingers": sizes.pair_fingers},
        "core": {"fixed_mim_side": sizes.fixed_mim_side},
        "bias": {"pair_itail": float(f"{result.currents[-1] * 1e-3:.6g}"),
                 "band10_c": drive.kept_value(bias.get("band10_c"), result.band10[0], 1e-14),
                 "band10_r": drive.kept_value(bias.get("band10_r"), result.band10[1], 1.0),
                 "voff_source_max_ohm": drive.kept_bound(bias.get("voff_source_max_ohm"), bounds["VOFF"]),
                 "vbias_source_max_ohm": drive.kept_bound(bias.get("vbias_source_max_ohm"), bounds["VBIAS"]),
                 "vg_source_max_ohm": drive.kept_bound(bias.get("vg_source_max_ohm"), bounds["VG"])},
        "tail": {"base_ma": base, "leg_ma": list(legs)},
    }


def _toml(value) -> str:
    if isinstance(value, list):
        return "[" + ", ".join(_toml(one) for one in value) + "]"
    return f"{value:g}" if isinstance(value, float) else str(value)


def plan_text(kit_name: str, values: dict, commit: str) -> str:
    lines = [f"# Generated by `make sizing KIT={kit_name}` at commit {commit} (arlo_bank.sizing); do not edit."]
    for table, entries in values.items():
        lines += ["", f"[{table}]", *(f"{name} = {_toml(value)}" for name, value in entries.items())]
    return "\n".join(lines) + "\n"


def write_plan(kit_name: str, root: Path) -> tuple:
    """build/<kit>/plan.toml from the kit's built tables, and its margins beside it: (paths, Result)."""
    root = Path(root)
    result = make_plan(kit_name, root, views=True)
    text = plan_text(kit_name, result.values, table_commit(root, kit_name))
    written = [writers._atomic(root / "build" / kit_name / "plan.toml", lambda path: path.write_text(text)),
               writers._atomic(root / "build" / kit_name / "plan_margins.txt", lambda path: path.write_text(margins_text(result)))]
    print(margins_text(result), end="")
    return written, result


def size(kit_name: str, root: Path, workers: int = 1, build=None, characterise=None) -> list:
    """Views, tables and plan again until the plan is the one its cells were built at. Each round installs its
    views, since signoff extracts the band unit and the pair against the committed ones. The plan and the
    tables it came from are then copied under designs/."""
    from ..flow import build_views, install_views, merge_extracted
    from .tables import COLUMNS, MOVING, write_tables

    root = Path(root)
    build = build or (lambda: (build_views(kit_name, root), install_views(kit_name, root), merge_extracted(kit_name, root)))
    characterise = characterise or (lambda: write_tables(kit_name, root, workers))
    rounds = choices(load_design(kit_name, root))["rounds"]
    history = []
    for number in range(1, rounds + 1):
        build()
        characterise()
        written, result = write_plan(kit_name, root)
        plan_path = design_paths(kit_name, root)[1]
        before = read_plan(plan_path, kit_name)
        text = (root / "build" / kit_name / "plan.toml").read_text()
        written.append(writers._atomic(plan_path, lambda path: path.write_text(text)))
        history.append(result.sizes)
        if result.sizes == result.built and result.values == before:
            for name in sorted(set(COLUMNS) - set(MOVING)):
                table = (root / "build" / kit_name / "tables" / f"{name}.csv").read_text()
                written.append(writers._atomic(root / "designs" / "tables" / kit_name / f"{name}.csv",
                                               lambda path, table=table: path.write_text(table)))
            return written
    raise SizeError(f"make sizing KIT={kit_name}: no fixed point in {rounds} rounds; the sizes went "
                    + " then ".join(f"({one.unit_mim_side:g}, {one.varactor_rows}, {one.coupling_side:g}, {one.fixed_mim_side:g})"
                                    for one in history) + " (unit MIM, varactor rows, coupling MIM, fixed MIM, um)")


def margins_text(result: Result) -> str:
    lines = [f"per-side amplitude of the target {result.amplitude:g} V; least N {result.least_n}",
             "corner   f_low MHz (margin)   f_high MHz (margin)   least overlap MHz (margin, bands)   small-signal f_low f_high overlap"]
    for one, small in zip(result.margins, result.small_signal):
        lines.append(f"{one.corner:8} {result.rows.f_low - one.f_low:9.2f} ({one.f_low:+.2f})   "
                     f"{result.rows.f_high + one.f_high:9.2f} ({one.f_high:+.2f})   "
                     f"{result.rows.overlap + one.overlap:8.2f} ({one.overlap:+.2f}, {one.pair[0]}-{one.pair[1]})   "
                     f"{result.rows.f_low - small.f_low:.2f} {result.rows.f_high + small.f_high:.2f} {result.rows.overlap + small.overlap:.2f}")
    if result.switch:
        one = result.switch
        lines += ["", f"switch: {one.fingers} fingers (least {one.least}); Q in the array {one.q:.2f} and alone {one.q_alone:.2f} at "
                      f"{one.corner} against {one.floor:g} x {1 + one.margin:g}; the device {one.device_share:.1%} of the unit's series R; "
                      f"switch_shrunk: {one.fault_fingers} fingers, Q alone {one.fault_q:.2f}"]
    if result.startup:
        up = result.startup
        lines += [f"pair: {up.fingers} fingers (least {up.least}); start-up margin {up.margin:.2f} at {up.corner} band {up.k}; "
                  "lossiest band " + ", ".join(f"{corner} {k}" for corner, k in sorted(up.lossiest.items())),
                  f"swing fixed point in {result.rounds} rounds"]
    if result.currents:
        base, legs = drive.legs(result.currents)
        lines += ["", "band  tail mA  " + "  ".join(f"Rp {corner} ohm" for corner in sorted({p.corner for p in result.points}))
                  + "  swing V least-most  off node's trough V  its peak V  pair's drain over gate V"]
        for k, current in enumerate(result.currents):
            rp = "  ".join(f"{min(p.rp for p in result.points if p.k == k and p.corner == corner):11.1f}"
                           for corner in sorted({p.corner for p in result.points}))
            mine = [one for one in result.swings if one.k == k]
            troughs = [one.trough for one in mine if one.trough is not None]
            peaks = [one.peak for one in mine if one.peak is not None]
            off = f"{min(troughs):.3f}  {max(peaks):.3f}" if troughs else "-  -"
            lines.append(f"{k:4}  {current:7.3f}  {rp}  {min(one.least for one in mine):.3f}-{max(one.most for one in mine):.3f}  "
                         f"{off}  {max(one.pair_vdg for one in mine):.3f}")
        lines.append(f"stress bound {result.stress_bound:g} V (row off_node_high_a): off node peak {max(one.peak for one in result.swings if one.peak is not None):.3f} V, "
                     f"pair's drain over gate {max(one.pair_vdg for one in result.swings):.3f} V")
        lines.append(f"tail legs: base {base:g} mA, " + ", ".join(f"B{i} {leg:g}" for i, leg in enumerate(legs)) + " mA")
        lines.append(f"band 10 lumped for pair_tank: {result.band10[0] * 1e12:.2f} pF and {result.band10[1]:.0f} ohm per side "
                     f"({result.band10[2]}, window end {'vtune_hi' if result.band10[3] else 'vtune_lo'})")
    for one in result.bounds:
        lines.append(f"{one.port}: source at most {one.ohm:.4g} ohm ({one.corner}, {one.why}); node tau {one.tau_ns:.0f} ns")
    return "\n".join(lines) + "\n"
