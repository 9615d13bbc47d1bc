"""The netlister: a Circuit (ports, devices, instances) written as SPICE subcircuits.

A Circuit is written from the devices and nets that a primitive intends, never read back from drawn
shapes, so that LVS compares two independent views of a cell.
"""

from __future__ import annotations

import dataclasses
import re

_NAME = re.compile(r"[A-Za-z_][\w\[\]]*")


class NetlistError(ValueError):
    """A circuit that can't be written as SPICE."""


@dataclasses.dataclass
class Device:
    """One kit device: a SPICE instance of the kit's model subcircuit.

    name: the instance name without its X prefix; model: the kit's model name; nets: in the model's terminal
    order; params: {name: number}, every name in `needs` required.
    """

    name: str
    model: str
    nets: list
    params: dict
    needs: tuple = ()
    units: dict = dataclasses.field(default_factory=dict)  # suffix of a parameter's number, such as u for metres

    def line(self) -> str:
        missing = [key for key in self.needs if key not in self.params]
        if missing:
            raise NetlistError(f"device {self.name} ({self.model}) lacks the parameter(s) {', '.join(missing)}")
        for key, value in self.params.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
                raise NetlistError(f"device {self.name}: parameter {key} = {value!r} is not a number")
        words = " ".join(f"{key}={_number(value)}{self.units.get(key, '')}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model}" + (f" {words}" if words else "")


@dataclasses.dataclass
class Instance:
    """An instance of another Circuit."""

    name: str
    circuit: "Circuit"
    nets: list

    def line(self) -> str:
        if len(self.nets) != len(self.circuit.ports):
            raise NetlistError(f"instance {self.name} joins {len(self.nets)} nets to the {len(self.circuit.ports)} ports of {self.circuit.name}")
        return f"X{self.name} {' '.join(self.nets)} {self.circuit.name}"


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list = dataclasses.field(default_factory=list)
    instances: list = dataclasses.field(default_factory=list)

    def add(self, device: Device) -> Device:
        self.devices.append(device)
        return device

    def place(self, name: str, circuit: "Circuit", nets: list) -> Instance:
        instance = Instance(name, circuit, list(nets))
        self.instances.append(instance)
        return instance

    def nets(self) -> set:
        return {*self.ports, *(net for one in self.devices for net in one.nets), *(net for one in self.instances for net in one.nets)}

    def subcircuits(self) -> list:
        """This circuit and every one below it, each once, the lowest first."""
        found = []
        for instance in self.instances:
            for one in instance.circuit.subcircuits():
                if all(one.name != other.name for other in found):
                    found.append(one)
        return found + [self]

    def body(self) -> str:
        for word in [self.name, *self.ports, *(net for one in self.devices for net in one.nets)]:
            if not _NAME.fullmatch(word):
                raise NetlistError(f"{self.name}: {word!r} is not a SPICE name")
        if len(set(self.ports)) != len(self.ports):
            raise NetlistError(f"{self.name} names a port twice")
        names = [one.name.lower() for one in [*self.devices, *self.instances]]
        if len(set(names)) != len(names):
            raise NetlistError(f"{self.name} names an instance twice")
        if not self.devices and not self.instances:
            raise NetlistError(f"{self.name} holds nothing")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [one.line() for one in self.devices] + [one.line() for one in self.instances]
        return "\n".join(lines + [f".ends {self.name}"])

    def spice(self, header: str = "") -> str:
        """Every subcircuit, the lowest first, after comment lines from header."""
        comments = [f"* {line}" if line else "*" for line in header.splitlines()]
        return "\n".join(comments + [one.body() for one in self.subcircuits()]) + "\n"


def _number(value) -> str:
    return f"{value:.6g}" if isinstance(value, float) else str(value)
