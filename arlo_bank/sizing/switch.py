"""The band switch from its on-resistance against the unit's Q."""

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

from ..primitives import SizeError

MOST_FINGERS = 64


def switch_line(view: str, name: str, nets) -> str:
    """The switch's instance line of the band unit's schematic view, as name on nets (drain, gate, source, body)."""
    found = [line for line in view.splitlines() if line.split()[:1] == ["XMSW"]]
    if len(found) != 1:
        raise SizeError(f"the band unit's view holds {len(found)} switch lines XMSW, not one")
    words = found[0].split()
    if len(words) < 6:
        raise SizeError(f"the switch line is garbled: {found[0]}")
    return " ".join([name, *nets, *words[5:]])


def fingers_of(line: str) -> int:
    match = re.search(r"\b(?:nf|ng)=(\d+)\b", line)
    if not match:
        raise SizeError(f"the switch line names no finger count: {line}")
    return int(match[1])


def switch_deck(view: str) -> str:
    """The band unit's switch alone at f_q: on, at VG = vdd with both ends at VSS, its on-resistance 1 / Re Y of one
    end; off, at VG = 0 with both ends at VOFF, that end's capacitance to AC ground."""
    return "\n".join([
        "* switch: the band unit's switch device alone, on and off",
        switch_line(view, "XON", ("DON", "VDD", "0", "0")),
        switch_line(view, "XOFF", ("DOFF", "0", "SOFF", "0")),
        "VDD VDD 0 dc {vdd}",
        "VON DON 0 dc 0 ac 1",
        "VOFF DOFF 0 dc {voff_ratio*vdd} ac 1",
        "VSOFF SOFF 0 dc {voff_ratio*vdd}",
        ".ac lin 1 {f_q} {f_q}",
        ".control",
        "set num_threads=1",
        "save i(von) i(voff)",
        "run",
        "let ron_ohm = -1 / real(i(von))",
        "let c_off_ff = -imag(i(voff)) / (2 * pi * real(frequency)) * 1e15",
        "print ron_ohm c_off_ff",
        "destroy all",
        ".endc",
        ".end",
    ]) + "\n"


@dataclasses.dataclass(frozen=True)
class SwitchCorner:
    """One corner's figures of the unit (extracted, table band_unit) and of its switch (table switch)."""
    name: str
    f_q: float  # Hz
    q_on: float  # the unit alone, on
    c_on_ff: float  # per side
    ron_ohm: float  # the switch device at the built fingers
    c_dev_ff: float  # one end of the switch, off
    bus_r_ohm: float  # per side, the array's buses

    def series_r(self) -> float:
        """The on unit's series resistance between P and N: 1 / (w Cs Q), Cs half the per-side C."""
        if not (self.q_on > 0 and self.c_on_ff > 0 and self.f_q > 0):
            raise SizeError(f"corner {self.name}: Q {self.q_on:g} and C {self.c_on_ff:g} fF give no series resistance")
        return 1 / (2 * math.pi * self.f_q * self.c_on_ff * 0.5e-15 * self.q_on)

    def rest_r(self) -> float:
        """The unit's series resistance less the device's: contacts, vias, plates and straps."""
        rest = self.series_r() - self.ron_ohm
        if rest < 0:
            raise SizeError(f"corner {self.name}: the switch's {self.ron_ohm:.2f} ohm exceed the unit's series "
                            f"{self.series_r():.2f} ohm; the tables are not of one unit")
        return rest

    def q(self, fingers: int, built: int, units: int = 0) -> float:
        """Q of one unit at f_q with the switch at fingers, in an array of units (0: the unit alone)."""
        r = self.ron_ohm * built / fingers + self.rest_r() + 2 * units * self.bus_r_ohm
        return 1 / (2 * math.pi * self.f_q * self.c_on_ff * 0.5e-15 * r)


@dataclasses.dataclass(frozen=True)
class Switch:
    fingers: int
    least: int  # the least even count that meets the floor with its margin
    corner: str  # the worst corner at fingers
    q: float  # in the array, at the worst corner
    q_alone: float
    floor: float
    margin: float
    device_share: float  # of the unit's series resistance at the worst corner
    fault_fingers: int  # the largest even count whose Q alone falls fault_below under the floor
    fault_q: float
    c_off_added_ff: float  # per side and unit, against the built switch


def worst_corner(corners, fingers: int, built: int, units: int) -> SwitchCorner:
    """The corner of the least Q; the first of equal ones."""
    if not corners:
        raise SizeError("no corners to size the switch at")
    return min(corners, key=lambda corner: corner.q(fingers, built, units))


def size_switch(corners, built: int, units: int, floor: float, margin: float, fault_below: float) -> Switch:
    """The switch keeps its built fingers while Q in the array holds floor (1 + margin) at every corner; otherwise it
    takes the least even count that does. The least count is reported either way."""
    if built < 2 or built % 2:
        raise SizeError(f"the switch's fingers must be even and at least 2, not {built}")

    def holds(fingers):
        return worst_corner(corners, fingers, built, units).q(fingers, built, units) >= floor * (1 + margin)

    least = next((fingers for fingers in range(2, MOST_FINGERS + 1, 2) if holds(fingers)), None)
    if least is None:
        worst = worst_corner(corners, MOST_FINGERS, built, units)
        raise SizeError(f"no switch up to {MOST_FINGERS} fingers holds Q {floor * (1 + margin):g}: at {MOST_FINGERS} "
                        f"fingers Q is {worst.q(MOST_FINGERS, built, units):.2f} at {worst.name}, the unit's wiring alone "
                        f"{worst.rest_r():.1f} ohm")
    fingers = built if holds(built) else max(least, built)
    worst = worst_corner(corners, fingers, built, units)
    alone = worst_corner(corners, fingers, built, 0)
    cut = [count for count in range(fingers - 2, 0, -2)
           if worst_corner(corners, count, built, 0).q(count, built, 0) <= floor - fault_below]
    if not cut:
        raise SizeError(f"no switch under {fingers} fingers takes Q alone {fault_below:g} below {floor:g}")
    fault = cut[0]
    fault_corner = worst_corner(corners, fault, built, 0)
    return Switch(fingers, least, worst.name, worst.q(fingers, built, units), alone.q(fingers, built, 0), floor, margin,
                  worst.ron_ohm * built / fingers / (worst.ron_ohm * built / fingers + worst.rest_r()),
                  fault, fault_corner.q(fault, built, 0),
                  max(corner.c_dev_ff for corner in corners) * (fingers / built - 1))


def view_fingers(root: Path, kit_name: str) -> int:
    return fingers_of(switch_line((Path(root) / "build" / kit_name / "spice" / "band_unit.spice").read_text(), "XMSW", "DGSB"))
