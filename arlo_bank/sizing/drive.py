"""The tank's loss per band, the pair and the tail from it, the swing per band, and the bias generators' bounds."""

from __future__ import annotations

import bisect
import dataclasses
import math

from ..primitives import SizeError
from ..primitives.cross_pair import FINGER_STEP

SWING_ROUNDS = 30  # of the swing against the band plan, to a fixed point
SWING_TOLERANCE = 1e-4  # V per side: amplitudes that move less than this are fixed
MOST_PAIR_FINGERS = 64


@dataclasses.dataclass(frozen=True)
class Sweep:
    """The pair's per-side admittance at f_q and its tail node's DC level, against tail current (table pair_sweep)."""
    current: tuple  # mA, rising
    g: tuple  # mS per side, negative while the pair gains
    c: tuple  # fF per side
    v_tail: tuple  # V

    def at(self, name: str, current_ma: float, fingers: int = 1, built: int = 1) -> float:
        """The figure at current_ma for a pair of fingers, scaled from the built pair at the same current
        density: G(f, I) = f / f0 G(f0, I f0 / f); v_tail is the built pair's at that density."""
        values = getattr(self, name)
        scale = built / fingers
        density = current_ma * scale
        points = self.current
        if not points[0] <= density <= points[-1]:
            raise SizeError(f"{current_ma:g} mA on {fingers} fingers is {density:g} mA on the built pair's {built}, "
                            f"outside the pair table ({points[0]:g} to {points[-1]:g} mA)")
        index = min(max(bisect.bisect_left(points, density), 1), len(points) - 1)
        low, high = index - 1, index
        share = (density - points[low]) / (points[high] - points[low])
        value = values[low] + share * (values[high] - values[low])
        return value if name == "v_tail" else value / scale


def sweep_of(rows) -> Sweep:
    rows = sorted(rows, key=lambda row: row["itail_ma"])
    current = tuple(row["itail_ma"] for row in rows)
    if len(current) < 2 or any(b <= a for a, b in zip(current, current[1:])) or current[0] <= 0:
        raise SizeError(f"the pair table's currents are not a rising list of two or more: {current}")
    return Sweep(current, tuple(row["g_side_ms"] for row in rows), tuple(row["c_side_ff"] for row in rows),
                 tuple(row["v_tail_v"] for row in rows))


@dataclasses.dataclass(frozen=True)
class Loss:
    """One corner's losses and bias figures."""
    name: str
    f_q: float  # Hz, where the tables' Q are read
    l_tank: float  # H per side
    r_tank: float  # ohm, in series with l_tank
    array_q: tuple  # the array's Q at f_q, k = 0 .. N
    varactor_q: tuple  # (Q at vtune_lo, Q at vtune_hi), small-signal at f_q
    sweep: Sweep
    vdd: float
    voff: float  # V
    stress_amplitude: float  # V per side at which the unit's off nodes were measured
    off_min: float  # V, the off unit's switch node's trough there
    off_max: float  # V, its peak there
    bias: dict  # the bias ports' figures (table bias)
    vg: float  # V, the pair's gate bias

    def g_cells(self, k: int, f_mhz: float, c_array_ff: float, c_var_ff: float, end: int) -> float:
        """The array's and the varactor's parallel conductance per side in S, each a series RC read from its Q at
        f_q."""
        w, wq = 2 * math.pi * f_mhz * 1e6, 2 * math.pi * self.f_q
        return w * w * (c_array_ff / self.array_q[k] + c_var_ff / self.varactor_q[end]) * 1e-15 / wq

    def g_tank(self, k: int, f_mhz: float, c_array_ff: float, c_var_ff: float, end: int) -> float:
        """The tank's parallel conductance per side in S: the inductor with its series r_tank, and the cells."""
        w = 2 * math.pi * f_mhz * 1e6
        return self.r_tank / (self.r_tank ** 2 + (w * self.l_tank) ** 2) + self.g_cells(k, f_mhz, c_array_ff, c_var_ff, end)

    def trough(self, amplitude: float) -> float:
        """The off node's trough at amplitude per side, its drop scaled from the unit's stress run."""
        return self.voff - (self.voff - self.off_min) * amplitude / self.stress_amplitude

    def peak(self, amplitude: float) -> float:
        return self.voff + (self.off_max - self.voff) * amplitude / self.stress_amplitude


@dataclasses.dataclass(frozen=True)
class Point:
    """One band at one corner and window end."""
    corner: str
    k: int
    end: int  # 0: vtune_lo, 1: vtune_hi
    f_mhz: float
    c_array_ff: float
    c_var_ff: float
    c_side_ff: float  # all of it
    rp: float  # ohm per side, without the pair


def lossiest(points, corner: str) -> Point:
    """The point of least Rp at corner; the first of equal ones."""
    mine = [point for point in points if point.corner == corner]
    if not mine:
        raise SizeError(f"no band at corner {corner}")
    return min(mine, key=lambda point: point.rp)


def least_rp(points) -> dict:
    """{k: the point of least Rp over corners and ends}."""
    found = {}
    for point in points:
        if point.k not in found or point.rp < found[point.k].rp:
            found[point.k] = point
    return found


def tail_currents(points, target: float, built=None, slack: float = 0.03, grid: float = 1e-3) -> tuple:
    """Tail current per band in mA for the differential swing target at the least Rp of each band,
    (4 / pi) I Rp = target, never less than the band before's. A built current stays while it is at least the need
    and at most slack above it; otherwise the need rounds up to grid mA."""
    worst = least_rp(points)
    if sorted(worst) != list(range(len(worst))):
        raise SizeError(f"the bands are not k = 0 to N: {sorted(worst)}")
    currents = []
    for k in range(len(worst)):
        need = math.pi / 4 * target / worst[k].rp * 1e3
        if currents:
            need = max(need, currents[-1])
        old = built[k] if built and k < len(built) else None
        if old is not None and need <= old + 1e-12 and old <= need * (1 + slack):
            currents.append(old)
        else:
            currents.append(round(math.ceil(need / grid - 1e-9) * grid, 6))
    return tuple(currents)


def legs(currents) -> tuple:
    """(base, (leg of B0, ..., leg of B(N-1))): band k has bits B0 to B(k-1) on."""
    if any(b < a for a, b in zip(currents, currents[1:])):
        raise SizeError(f"the tail currents fall from band to band: {currents}")
    return currents[0], tuple(round(b - a, 6) for a, b in zip(currents, currents[1:]))


def amplitudes(points, currents) -> dict:
    """{(corner, k): (A at vtune_lo, A at vtune_hi)}, the per-side amplitude (2 / pi) I Rp."""
    found = {}
    for point in points:
        pair = list(found.get((point.corner, point.k), (None, None)))
        pair[point.end] = 2 / math.pi * currents[point.k] * 1e-3 * point.rp
        found[(point.corner, point.k)] = tuple(pair)
    if any(None in pair for pair in found.values()):
        raise SizeError("a band lacks one of its window ends")
    return found


@dataclasses.dataclass(frozen=True)
class Startup:
    fingers: int
    least: int
    margin: float  # -G_pair / G_tank at the worst point
    corner: str
    k: int
    lossiest: dict  # corner: k of least Rp


def startup(points, losses: dict, currents, built: int, needed: float, step: int = FINGER_STEP) -> Startup:
    """The pair keeps its built fingers while -G_pair at each band's tail current is at least needed times the
    tank's G in the lossiest band of every corner; otherwise it takes the least count, in steps of the
    primitive's, that is."""
    if built < step or built % step:
        raise SizeError(f"the pair's fingers must be a multiple of {step}, not {built}")
    corners = sorted({point.corner for point in points})
    worst = {corner: lossiest(points, corner) for corner in corners}

    def margin(fingers):
        found = []
        for corner, point in worst.items():
            g = -losses[corner].sweep.at("g", currents[point.k], fingers, built) * 1e-3
            found.append((g * point.rp, corner, point.k))
        return min(found, key=lambda one: one[0])

    def holds(fingers):
        try:
            return margin(fingers)[0] >= needed
        except SizeError:
            return False

    least = next((fingers for fingers in range(step, MOST_PAIR_FINGERS + 1, step) if holds(fingers)), None)
    if least is None:
        raise SizeError(f"no pair up to {MOST_PAIR_FINGERS} fingers starts with a margin of {needed:g}; at {built} "
                        f"fingers it is {margin(built)[0]:.2f}")
    fingers = built if holds(built) else max(least, built)
    value, corner, k = margin(fingers)
    return Startup(fingers, least, value, corner, k, {corner: point.k for corner, point in worst.items()})


@dataclasses.dataclass(frozen=True)
class Swing:
    corner: str
    k: int
    least: float  # V differential, of both ends
    most: float
    trough: float | None  # V, the last off unit's switch node; None in band N
    peak: float | None
    pair_vdg: float  # V, a pair device's drain over its gate at the drain's peak


def swings(points, losses: dict, currents, units: int) -> list:
    """Each band's swing at each corner, least and most over the window's ends, with the stress that the most
    puts on the last off unit's switch node and on the pair. A pair device's drain peaks A above VDD while its
    gate, driven from the other drain through the coupling MIM, falls about A below VG: VDD - VG + 2 A, the
    coupling's share taken as 1."""
    found = []
    for corner in sorted({point.corner for point in points}):
        loss = losses[corner]
        for k in sorted({point.k for point in points if point.corner == corner}):
            values = [4 / math.pi * currents[k] * 1e-3 * point.rp for point in points if point.corner == corner and point.k == k]
            most = max(values)
            off = k < units
            found.append(Swing(corner, k, min(values), most, loss.trough(most / 2) if off else None,
                               loss.peak(most / 2) if off else None, loss.vdd - loss.vg + most))
    return found


@dataclasses.dataclass(frozen=True)
class Bound:
    port: str
    ohm: float  # the most source resistance
    corner: str
    why: str
    tau_ns: float  # the node's time constant from an ideal source


def bounds(losses: dict, swing_list: list, currents, units: int, trough_min: float, voff_share: float, tau_growth: float) -> list:
    """Each bias generator's most source resistance. VOFF carries the on units' bias current: it may move by at most
    voff_share of the last off unit's trough margin. Every port's node, shared by n cells, settles through
    r + n R_source against its capacitance: R_source <= tau_growth r / n."""
    found = []
    by = {(one.corner, one.k): one for one in swing_list}
    dc = []
    for (corner, k), one in by.items():
        if one.trough is None or k == 0:
            continue
        load = k * losses[corner].bias["i_voff_on_ua"] * 1e-6
        margin = one.trough - trough_min
        if margin <= 0:
            raise SizeError(f"band {k} at {corner}: the last off unit's trough {one.trough:.3f} V is not above "
                            f"{trough_min:g} V, so VOFF has no margin to give")
        dc.append((voff_share * margin / load, corner, f"band {k}: {load * 1e6:.1f} uA against a trough margin of {margin:.3f} V"))
    ports = (("VOFF", "voff_off", units), ("VBIAS", "vbias", 2), ("VG", "vg", 1))
    for port, name, shared in ports:
        settle = []
        for corner, loss in losses.items():
            r, c = loss.bias[f"{name}_r_kohm"] * 1e3, loss.bias[f"{name}_c_pf"] * 1e-12
            settle.append((tau_growth * r / shared, corner, f"settling: {shared} node(s) of {r / 1e3:.1f} kohm", r * c * 1e9))
        least = min(settle, key=lambda one: one[0])
        tau = max(one[3] for one in settle)
        if port == "VOFF" and dc:
            load = min(dc, key=lambda one: one[0])
            if load[0] < least[0]:
                found.append(Bound(port, load[0], load[1], load[2], tau))
                continue
        found.append(Bound(port, least[0], least[1], least[2], tau))
    return found


def significant(value: float, digits: int = 2) -> float:
    """value rounded down to digits significant figures."""
    if not value > 0:
        raise SizeError(f"{value!r} is not a positive bound")
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return round(math.floor(value / scale + 1e-9) * scale, 12)


def kept_bound(built, needed: float, slack: float = 0.1) -> float:
    """A built bound stays while it is at most the need and not more than slack under it."""
    if isinstance(built, (int, float)) and not isinstance(built, bool) and needed * (1 - slack) <= built <= needed:
        return built
    return significant(needed)


def kept_value(built, needed: float, grid: float, slack: float = 0.02) -> float:
    """A built figure stays while it is within slack of the need; otherwise the need on grid."""
    if isinstance(built, (int, float)) and not isinstance(built, bool) and abs(built / needed - 1) <= slack:
        return built
    return float(f"{round(needed / grid) * grid:.6g}")
