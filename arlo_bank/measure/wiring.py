"""Parasitic capacitance on one net of a Magic netlist, summed over the net's pieces."""

import re
from collections import defaultdict
from pathlib import Path

from .q import MeasureError, spice_number


class WiringError(MeasureError):
    """The netlist cannot give the figure: missing, garbled, or without the subcircuit or the net."""


def net_of(node):
    """The net a node belongs to. An rc extraction splits a net into pieces named NET, NET__label3xt0,
    NET__a_20177_12559t0 and so on."""
    return node.split("__")[0]


def subcircuit(path, name):
    """The element lines of .subckt name in a netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(starts) != 1:
        raise WiringError(f"{path}: {len(starts)} definitions of .subckt {name}, where one is needed")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            return body
        if re.match(r"(?i)\.subckt\b", line):
            break
        body.append(line)
    raise WiringError(f"{path}: .subckt {name} has no .ends")


def capacitors(path, name):
    """(node, node, farad) of every C element of .subckt name. Device capacitors (the MIMs) are X lines and
    are not among them."""
    found = []
    for line in subcircuit(path, name):
        words = line.split()
        kind = words[0][0].upper()
        if kind not in "CR":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: {line[:80]!r} is not an element with two nodes and a value")
        try:
            value = spice_number(words[3])
        except MeasureError:
            raise WiringError(f"{path}: {line[:80]!r} has no value") from None
        # A parasitic resistor joins pieces of one net; if it does not, the naming rule is wrong.
        if kind == "R" and net_of(words[1]) != net_of(words[2]):
            raise WiringError(f"{path}: {words[0]} joins {words[1]} and {words[2]}, pieces of two nets")
        if kind == "C":
            found.append((words[1], words[2], value))
    if not found:
        raise WiringError(f"{path}: .subckt {name} holds no C elements; was it extracted with parasitics?")
    return found


def coupling(path, name, net):
    """{other net: farad}, the C elements from every piece of net to other nets in .subckt name."""
    total = defaultdict(float)
    for first, second, value in capacitors(path, name):
        ends = net_of(first), net_of(second)
        if ends[0] == ends[1] or net not in ends:
            continue
        total[ends[1] if ends[0] == net else ends[0]] += value
    if not total:
        raise WiringError(f"{path}: no C element of .subckt {name} touches net {net}")
    return dict(total)
