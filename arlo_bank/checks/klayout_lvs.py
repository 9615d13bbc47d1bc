"""The kit's own KLayout LVS deck on each built cell: its GDS against its SPICE view."""

from __future__ import annotations

import argparse
import dataclasses
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import traceback
import typing
from pathlib import Path

import klayout.db as db

from .. import kits, registry
from . import CheckError, read_cell

PREFIX = "klayout-lvs"
# A hang guard for each cell, not a limit on the layout. The deck takes about 5 s on band_array and band_unit.
TIMEOUT = 600.0

# kit: its deck under $PDK_ROOT
DECKS = {"sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"}
INTERPRETER = "/opt/eda/bin/python"

# The deck reads devices as SPICE elements (M, C, R), never as X calls of model subcircuits, so the
# schematic is copied with each device's X turned into the letter of its element.
ELEMENTS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
            "cap_cmim": "C", "rppd": "R", "rsil": "R", "rhigh": "R"}

# The deck's net labels: the text layers it connects to a conductor. A text there names the net under it and
# never joins two nets, because the deck calls connect_implicit only for SRAM cells and for --implicit_nets.
NET_LABELS = {(8, 25), (10, 25), (30, 25), (31, 25), (50, 25), (67, 25), (126, 25), (134, 25), (27, 25)}

# the deck's own verdict lines in its log
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# the comparison's log and parameters
UNMATCHED_NET = re.compile(r"Net (\S+) is not matching any net")
UNITS = {"w": "um", "l": "um", "W": "um", "L": "um", "ps": "um", "A": "um2", "P": "um"}

STATUS = {db.NetlistCrossReference.Match: "match", db.NetlistCrossReference.MatchWithWarning: "warning",
          db.NetlistCrossReference.Mismatch: "mismatch", db.NetlistCrossReference.NoMatch: "no match",
          db.NetlistCrossReference.Skipped: "skipped", db.NetlistCrossReference.None_: "none"}
PAIRED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


@dataclasses.dataclass(frozen=True)
class Outcome:
    cell: str
    matched: bool
    reasons: list
    layout_devices: dict
    schematic_devices: dict
    seconds: float = 0.0
    dropped: dict = dataclasses.field(default_factory=dict)
    texts: list = dataclasses.field(default_factory=list)

    def notes(self) -> list:
        """What the deck's copies leave out of the views."""
        shorted = ", ".join(f"{number} shorted {name}" for name, number in sorted(self.dropped.items()))
        notes = [f"{shorted or 'no shorted device'} dropped from the schematic"]
        if self.texts:
            notes.append(f"text{'s' if len(self.texts) != 1 else ''} {', '.join(self.texts)} dropped from the layout")
        return notes

    def __str__(self):
        if self.matched:
            said = [counts_text(self.layout_devices), *self.notes(), f"{self.seconds:.1f} s"]
            return f"{self.cell}: match ({'; '.join(said)})"
        return f"{self.cell}: mismatch ({'; '.join(self.reasons + self.notes())})"


def counts_text(counts: dict) -> str:
    return ", ".join(f"{number} {name}" for name, number in sorted(counts.items())) or "no devices"


# schematic

class DeckSchematic(typing.NamedTuple):
    text: str
    ports: list
    dropped: dict  # model: devices left out


def deck_schematic(source: Path, cell: str) -> DeckSchematic:
    """The schematic as the deck reads it: kit devices as M, C and R elements, subcircuit calls kept; the cell's
    ports; the devices left out, by model."""
    if not source.is_file():
        raise CheckError(f"{source} is missing")
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{source} can't be read: {error}") from None

    # continuation lines joined, comments dropped
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{source}:{number}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))

    subcircuits = {line.split()[1].lower(): line.split()[2:] for _, line in lines
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell.lower() not in subcircuits:
        raise CheckError(f"{source} has no subcircuit {cell}")
    ports = [word for word in subcircuits[cell.lower()] if "=" not in word and word.lower() != "params:"]

    out = []
    dropped = {}
    for number, line in lines:
        words = line.split()
        first = words[0].lower()
        if first in (".include", ".inc", ".lib"):
            raise CheckError(f"{source}:{number}: {words[0]} reads another file, and the deck is given this one alone")
        if first[0] != "x":
            out.append(line)
            continue
        positional = [word for word in words if "=" not in word]
        params = [word for word in words if "=" in word]
        if len(positional) < 3:
            raise CheckError(f"{source}:{number}: can't read the instance {line!r}")
        name, nets, model = positional[0], positional[1:-1], positional[-1]
        if model.lower() in subcircuits:
            out.append(line)
        elif model.lower() not in ELEMENTS:
            raise CheckError(f"{source}:{number}: {name} calls {model}, which is neither a subcircuit of the file "
                             f"nor a device the deck reads ({', '.join(sorted(ELEMENTS))})")
        # The deck purges every layout device whose terminals all lie on one net, so the schematic loses the same.
        elif len({net.upper() for net in nets}) == 1:
            dropped[model.lower()] = dropped.get(model.lower(), 0) + 1
        else:
            out.append(" ".join([ELEMENTS[model.lower()] + name[1:], *nets, model, *params]))
    return DeckSchematic("\n".join(out) + "\n", ports, dropped)


# layout

def deck_layout(gds: Path, cell: str, ports: list, target: Path) -> list:
    """A copy of the GDS for the deck, without the cell's own net labels that name none of its ports (a bench's
    probe names); the names taken out. Such a text over a subcell's shape would make a pin of that subcell's net."""
    layout, top = read_cell(gds, cell)

    named = {port.upper() for port in ports}
    removed = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in NET_LABELS:
            continue
        probes = [shape for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text_string.upper() not in named]
        for shape in probes:
            removed.append(shape.text_string)
            top.shapes(index).erase(shape)
    layout.write(str(target))
    return sorted(removed)


# the deck's run

def deck_path(kit_name: str) -> Path:
    if kit_name not in DECKS:
        raise CheckError(f"kit {kit_name} has no KLayout LVS deck here (only {', '.join(sorted(DECKS))})")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set, so the kit's LVS deck can't be found")
    deck = Path(pdk) / DECKS[kit_name]
    if not deck.is_file():
        raise CheckError(f"the kit's LVS deck {deck} is missing")
    return deck


def interpreter() -> str:
    """The Python that runs the deck: $PYTHON_EXE, else the tool image's."""
    chosen = os.environ.get("PYTHON_EXE") or INTERPRETER
    found = shutil.which(chosen)
    if not found:
        raise CheckError(f"the deck's interpreter {chosen} is missing")
    return found


class Run(typing.NamedTuple):
    folder: Path
    dropped: dict  # model: shorted devices left out of the schematic
    texts: list  # net labels left out of the layout


def run_deck(kit_name: str, root: Path, cell: str, timeout: float = TIMEOUT) -> Run:
    """Run the deck on copies of one cell's views in its own folder, emptied first."""
    root = Path(root)
    gds = root / "build" / kit_name / "gds" / f"{cell}.gds"
    source = root / "build" / kit_name / "spice" / f"{cell}.spice"
    if not gds.is_file():
        raise CheckError(f"{gds} is missing")
    deck = deck_path(kit_name)
    python = interpreter()
    if not shutil.which("klayout"):
        raise CheckError("klayout is not on PATH, and the deck runs it")
    schematic = deck_schematic(source, cell)

    folder = root / "build" / kit_name / "klayout_lvs" / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{cell}.cdl"
    netlist.write_text(f"* Generated by arlo_bank.checks.klayout_lvs from {source.name} for the kit's LVS deck; "
                       f"do not edit.\n{schematic.text}")
    # The deck names its report and log after the layout's file, so the copy keeps the cell's name.
    layout = folder / f"{cell}.gds"
    texts = deck_layout(gds, cell, schematic.ports, layout)

    # Series resistors are not merged, so each rppd segment's length is compared, not only a chain's sum.
    command = [python, str(deck), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}", "--run_mode=deep", "--no_series_res"]
    # The deck starts klayout in a shell of its own: on a time-out the whole group is killed, not just the
    # interpreter, to leave no klayout behind.
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise CheckError(f"the deck was stopped by the hang guard of {timeout:g} s, with no verdict; this says "
                         f"nothing about the layout") from None
    (folder / "run_lvs.out").write_text(output)
    if process.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if "ERROR" in line]
        said = errors[-1] if errors else (output.strip().splitlines() or ["no output"])[-1]
        raise CheckError(f"the deck stopped with exit code {process.returncode}: {said[-300:]}")
    return Run(folder, schematic.dropped, texts)


# the deck's report

TOKEN = re.compile(r"\s*(?:(\()|(\))|'((?:[^'\\]|\\.)*)'|\"((?:[^\"\\]|\\.)*)\"|([^\s(),'\"]+)|(,))")


def parse_tree(text: str) -> list:
    """The lvsdb's bracketed text as nested lists of words; a quoted word stays a str, unescaped."""
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
    stack = [[]]
    position = 0
    while position < len(body):
        match = TOKEN.match(body, position)
        if match is None:
            if body[position:].strip():
                raise ValueError(f"unreadable text at character {position}")
            break
        position = match.end()
        opening, closing, single, double, word, _comma = match.groups()
        if opening:
            stack.append([])
        elif closing:
            if len(stack) == 1:
                raise ValueError(f"a bracket closes nothing at character {position}")
            done = stack.pop()
            stack[-1].append(done)
        elif single is not None or double is not None:
            stack[-1].append(re.sub(r"\\(.)", r"\1", single if single is not None else double))
        elif word is not None:
            stack[-1].append(word)
    if len(stack) != 1:
        raise ValueError("the text ends inside a bracket")
    return stack[0]


def groups(items: list):
    """(key, body) of each bracketed group in items: a word followed by a list."""
    for index in range(len(items) - 1):
        if isinstance(items[index], str) and isinstance(items[index + 1], list):
            yield items[index], items[index + 1]


def xref_messages(tree: list, cell: str, required: bool = True) -> list:
    """The comparison's log of the cell: (level, text) for each entry, errors first. A subcircuit that the report
    holds no log for has none (required=False)."""
    found = None
    for key, body in groups(tree):
        if key in ("Z", "xref"):
            for inner_key, circuit in groups(body):
                named = circuit and isinstance(circuit[0], str) and circuit[0].lower() == cell.lower()
                if inner_key in ("X", "circuit") and named:
                    found = circuit
    if found is None:
        if not required:
            return []
        raise CheckError(f"the report compares no layout circuit {cell}")
    messages = []
    for key, body in groups(found):
        if key not in ("L", "log"):
            continue
        for entry_key, entry in groups(body):
            if entry_key not in ("M", "entry") or not entry:
                continue
            level = {"E": "error", "W": "warning", "I": "info"}.get(entry[0], entry[0])
            text = next((words[0] for name, words in groups(entry) if name in ("B", "description") and words), "")
            messages.append((level, text))
    order = {"error": 0, "warning": 1}
    return sorted(messages, key=lambda message: order.get(message[0], 2))


def net_name(pair) -> str:
    net = pair.first() or pair.second()
    return net.expanded_name()


def device_counts(circuit) -> dict:
    counts = {}
    for device in circuit.each_device():
        name = device.device_class().name.lower()
        counts[name] = counts.get(name, 0) + 1
    return counts


def device_text(device) -> str:
    return f"{device.device_class().name.lower()} {device.expanded_name()}"


def parameter_difference(layout_device, schematic_device) -> str:
    """The primary parameters that differ, layout's value first."""
    differences = []
    for definition in layout_device.device_class().parameter_definitions():
        if not definition.is_primary:
            continue
        drawn = layout_device.parameter(definition.name)
        meant = schematic_device.parameter(definition.name)
        if abs(drawn - meant) > 1e-6 * max(abs(drawn), abs(meant), 1e-12):
            unit = f" {UNITS[definition.name]}" if definition.name in UNITS else ""
            differences.append(f"{definition.name} {drawn:g}{unit} in layout, {meant:g}{unit} in schematic")
    return ", ".join(differences) or "parameters differ"


def circuit_reasons(xref, pair, messages: list) -> list:
    """What differs within one circuit pair: device counts, devices, the comparison's errors, nets."""
    layout_devices = device_counts(pair.first())
    schematic_devices = device_counts(pair.second()) if pair.second() else {}

    # The deck logs each unmatched net on its own line; those are summed up with the net pairs below.
    logged_nets = set()
    logged = []
    for level, said in messages:
        net = UNMATCHED_NET.match(said)
        if net:
            logged_nets.add(net.group(1))
        elif level == "error" and said:
            logged.append(said)

    reasons = []
    for name in sorted(set(layout_devices) | set(schematic_devices)):
        drawn, meant = layout_devices.get(name, 0), schematic_devices.get(name, 0)
        if drawn != meant:
            reasons.append(f"{drawn} {name} in layout, {meant} in schematic")
    unpaired, changed = [], []
    for devices in xref.each_device_pair(pair):
        status = devices.status()
        drawn, meant = devices.first(), devices.second()
        if drawn is None or meant is None:
            unpaired.append(f"{device_text(drawn or meant)} only in {'layout' if meant is None else 'schematic'}")
        elif status == db.NetlistCrossReference.MatchWithWarning:
            changed.append(f"{device_text(meant)}: {parameter_difference(drawn, meant)}")
        elif status != db.NetlistCrossReference.Match:
            unpaired.append(f"{device_text(meant)} {STATUS.get(status, 'unmatched')}")
    reasons += changed + unpaired + logged
    nets = sorted(logged_nets | {net_name(one) for one in xref.each_net_pair(pair) if one.status() not in PAIRED})
    if nets:
        shown = ", ".join(nets[:4]) + (f" and {len(nets) - 4} more" if len(nets) > 4 else "")
        reasons.append(f"net{'s' if len(nets) != 1 else ''} {shown} unmatched")
    return reasons


def read_report(folder: Path, cell: str, seconds: float = 0.0) -> Outcome:
    """The deck's verdict from its log, with the reasons read from its report (.lvsdb)."""
    folder = Path(folder)
    log = folder / f"{cell}.log"
    report = folder / f"{cell}.lvsdb"
    if not log.is_file():
        raise CheckError(f"the deck wrote no log {log}")
    verdict = log.read_text(errors="replace")
    if MISMATCH in verdict:
        matched = False
    elif MATCH in verdict:
        matched = True
    else:
        raise CheckError(f"the deck's log {log} holds no verdict")
    if not report.is_file():
        raise CheckError(f"the deck wrote no report {report}")

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
        tree = parse_tree(report.read_text(errors="replace"))
    except (RuntimeError, ValueError) as error:
        said = str(error).split(" in LayoutVsSchematic.read")[0].splitlines()[0]
        raise CheckError(f"the report {report} can't be read: {said[:200]}") from None
    xref = lvs.xref()
    pair = None
    if xref is not None:
        pair = next((one for one in xref.each_circuit_pair()
                     if one.first() and one.first().name.lower() == cell.lower()), None)
    if pair is None:
        raise CheckError(f"the report {report} compares no layout circuit {cell}")
    extraction = [entry.message for entry in lvs.each_log_entry() if entry.severity == db.LogEntryData.Error]
    reasons = [f"extraction: {message}" for message in extraction]
    if pair.second() is None:
        reasons.append(f"the schematic has no circuit {cell}")

    # Subcircuits first: a mismatch inside one leaves the top circuit's pair matched or unmatched without reason.
    unpaired_circuits = []
    for other in xref.each_circuit_pair():
        if other.first() is not None and other.first().name.lower() == cell.lower():
            continue
        if other.status() == db.NetlistCrossReference.Match:
            continue
        if other.first() is None or other.second() is None:
            name = (other.first() or other.second()).name
            unpaired_circuits.append(name)
            reasons.append(f"subcircuit {name} only in {'layout' if other.second() is None else 'schematic'}")
            continue
        name = other.first().name
        found = circuit_reasons(xref, other, xref_messages(tree, name, required=False))
        if other.status() not in PAIRED:
            unpaired_circuits.append(name)
            found = found or [f"{STATUS.get(other.status(), 'no match')} with no difference named"]
        reasons += [f"in {name}: {reason}" for reason in found]
    messages = xref_messages(tree, cell)
    reasons += circuit_reasons(xref, pair, messages)

    layout_devices = device_counts(pair.first())
    schematic_devices = device_counts(pair.second()) if pair.second() else {}
    if matched and (pair.status() not in PAIRED or unpaired_circuits or any(level == "error" for level, _ in messages)):
        raise CheckError(f"the deck's log says the netlists match, but its report {report} shows "
                         f"{'; '.join(reasons) or STATUS.get(pair.status(), 'no match')}")
    if not matched and not reasons:
        reasons.append(f"the deck found no match ({STATUS.get(pair.status(), 'no match')}) and named no difference")
    if len(reasons) > 4:
        reasons = reasons[:4] + [f"{len(reasons) - 4} more"]
    return Outcome(cell, matched, reasons, layout_devices, schematic_devices, seconds)


def check(kit_name: str, root: Path, cell: str, timeout: float = TIMEOUT) -> Outcome:
    start = time.monotonic()
    run = run_deck(kit_name, root, cell, timeout)
    outcome = read_report(run.folder, cell, time.monotonic() - start)
    return dataclasses.replace(outcome, dropped=run.dropped, texts=run.texts)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m arlo_bank.checks.klayout_lvs", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"hang guard, seconds a cell (default {TIMEOUT:g})")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell the kit builds)")
    args = parser.parse_args(argv)
    try:
        kits.get(args.kit)
        cells = args.cells or registry.names(args.kit)
    except kits.KitError as error:
        print(f"{PREFIX}: {error}", file=sys.stderr)
        return 2
    try:
        deck_path(args.kit)
    except CheckError as error:
        print(f"{PREFIX}: can't run: {error}", file=sys.stderr)
        return 2

    # 1 for a mismatch, 2 where the deck can't run or its report can't be read
    status = 0
    for name in cells:
        try:
            outcome = check(args.kit, Path(args.root), name, args.timeout)
        except CheckError as error:
            print(f"{PREFIX}: {name}: can't run: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            # A crash is a check that can't run, never a mismatch or a match.
            traceback.print_exc()
            print(f"{PREFIX}: {name}: can't run: the check crashed ({type(error).__name__}: {error})", file=sys.stderr)
            status = 2
            continue
        print(outcome)
        if not outcome.matched:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
