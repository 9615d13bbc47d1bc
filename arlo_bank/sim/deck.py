"""Run decks, composed as signoff composes them."""

from __future__ import annotations

import dataclasses
import glob
import math
import os
import re
import tomllib
from pathlib import Path

from .. import kits


class SimError(RuntimeError):
    """A run that can't be composed, or whose simulation failed."""


def finite(text: str) -> float | None:
    """text as a finite number, else None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()

    def __str__(self):
        passives = [f"{part} {getattr(self, part)}" for part in ("res", "cap") if getattr(self, part) != "typ"]
        return ", ".join([self.process, f"{self.vdd:g} V", f"{self.temp:g} C", *passives])


class Setup:
    """A kit's sign-off configuration, signoff/lc_core_<kit>.toml with its included limits."""

    def __init__(self, kit_name: str, root: str | Path = "."):
        self.kit = kits.get(kit_name)
        self.kit_name = kit_name
        self.root = Path(root).resolve()
        self.config_path = self.root / "signoff" / f"lc_core_{kit_name}.toml"
        self.config = _read_config(self.config_path, self.root)
        self.corners = {}
        for entry in self.config.get("corner", []):
            corner = _corner(entry, self.config_path)
            if corner.name in self.corners:
                raise SimError(f"{self.config_path} and its includes name corner {corner.name} twice")
            self.corners[corner.name] = corner
        if not self.corners:
            raise SimError(f"{self.config_path} and its includes name no [[corner]]")
        self.spice = self.config.get("spice", {})
        self.schematics = {entry["name"]: entry.get("schematic") for entry in self.config.get("cell", []) if "name" in entry}
        self.extracted_paths = {entry["name"]: entry.get("extracted") for entry in self.config.get("cell", []) if "name" in entry}
        self.configured_paths = dict(self.extracted_paths)
        self.vars = {name: str(value) for name, value in self.config.get("vars", {}).items()}

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise SimError(f"unknown corner {name!r}: the corners of {self.kit_name} are {', '.join(self.corners)}")
        return self.corners[name]

    def paths(self, key: str) -> list:
        """The files of [spice] KEY, each pattern relative to the project's root."""
        found, patterns = [], self.spice.get(key, [])
        for pattern in [patterns] if isinstance(patterns, str) else patterns:
            whole = self.root / os.path.expandvars(str(pattern))
            matches = [whole] if whole.exists() else [Path(path) for path in sorted(glob.glob(str(whole), recursive=True))]
            if not matches:
                raise SimError(f"[spice] {key} of {self.config_path.name}: there is no file {pattern} "
                               f"(make views KIT={self.kit_name})")
            for match in matches:
                if not match.is_file() or match.stat().st_size == 0:
                    raise SimError(f"[spice] {key} of {self.config_path.name}: {match} is empty or is not a file")
            found += matches
        return found

    def schematic(self, cell: str) -> Path:
        return self.root / (self.expand(self.schematics.get(cell) or "") or f"cells/{self.kit_name}/{cell}.spice")

    def expand(self, text: str) -> str:
        """A path with the entries of [vars] and the environment's variables put in."""
        text = re.sub(r"\$\{?(\w+)\}?", lambda match: self.vars.get(match[1], match[0]), text)
        return os.path.expandvars(text)

    def extracted(self, cell: str) -> Path:
        """The cell's `extracted` netlist where the configuration names one, else what signoff extract writes."""
        return self.root / (self.expand(self.extracted_paths.get(cell) or "") or f"build/extracted/{cell}.spice")


def _read_config(path: Path, root: Path, parents=()) -> dict:
    if not path.is_file():
        raise SimError(f"no sign-off configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path} can't be read: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = root / os.path.expandvars(name)
        if other in (*parents, path):
            raise SimError(f"{path} includes itself through {other}")
        for key, value in _read_config(other, root, (*parents, path)).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            elif isinstance(value, dict):
                config[key] = value | config.get(key, {})
            else:
                config.setdefault(key, value)
    return config


def _corner(entry: dict, source: Path) -> Corner:
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise SimError(f"{source}: a [[corner]] lacks {', '.join(missing)}: {entry}")
    return Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"), entry.get("cap", "typ"),
                  tuple(entry.get("params", {}).items()))


def model_params(setup: Setup, sample: int | None = None) -> list:
    values = dict(setup.kit.MODEL_PARAMS) | (dict(setup.kit.MISMATCH_PARAMS) if sample else {})
    return [f".param {name}={value}" for name, value in values.items()]


def model_lines(setup: Setup, corner: Corner, sample: int | None = None) -> list:
    if not os.environ.get("PDK_ROOT"):
        raise SimError("PDK_ROOT is not set, so the kit's models can't be found")
    if hasattr(setup.kit, "model_lines"):
        try:
            return model_params(setup, sample) + setup.kit.model_lines(corner.process, corner.res, corner.cap)
        except ValueError as error:
            raise SimError(f"corner {corner.name}: {error}") from None
    passives = setup.kit.PASSIVE_CORNERS.get((corner.res, corner.cap))
    if passives is None:
        raise SimError(f"corner {corner.name}: res {corner.res} with cap {corner.cap} is not a corner of {setup.kit_name}")
    lines = model_params(setup, sample)
    for pattern in setup.kit.MODEL_FILES:
        path = os.path.expandvars(pattern.format(process=corner.process, **passives))
        if not os.path.isfile(path):
            raise SimError(f"corner {corner.name}: the model file {path} is missing")
        lines.append(f".include {path}")
    return lines


def header(setup: Setup, corner: Corner, sample: int | None = None) -> list:
    """Models, seed, temperature, vdd, the corner's parameters and the [spice] includes."""
    lines = model_lines(setup, corner, sample)
    lines += [f".option seed={sample or 1} {setup.spice.get('options', '')}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{path}"' for path in setup.paths("include")]
    return lines


def spiceinit(setup: Setup) -> str:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *setup.kit.SPICEINIT]
    lines += [f"osdi '{path}'" for path in setup.paths("osdi")]
    lines += [f"setcs sourcepath = ( $sourcepath '{setup.root}' )", *map(str, setup.spice.get("init", []))]
    return "\n".join(lines) + "\n"


def _is_kit_model(path: str) -> bool:
    pdk = os.environ.get("PDK_ROOT")
    return "/libs.tech/" in path or bool(pdk) and path.startswith(pdk.rstrip("/") + "/")


def body_lines(setup: Setup, path: Path, parents=()) -> list:
    """A deck's lines less its title, comments, .end and the kit's models, with the project's includes read in."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no deck {path}" + (f" (included by {parents[-1]})" if parents else ""))
    text = re.sub(r"\$\{ROOT\}|\$ROOT\b", str(setup.root), path.read_text(errors="replace"))
    lines = [line.strip() for line in text.split("\n")]
    if not parents and lines and not lines[0].startswith("."):
        lines = lines[1:]
    kept = [re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and not line.startswith("*")]
    found = []
    for line in "\n".join(kept).replace("\n+", " ").split("\n"):
        include = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not include:
            if line.lower() not in ("", ".end"):
                found.append(line)
            continue
        name = os.path.expandvars(include[2])
        if _is_kit_model(name):
            continue
        if include[1].lower() == "lib":
            raise SimError(f"{path}: '{line}': a deck has no .lib of its own; use .include, and a corner's params "
                           "for what varies")
        other = path.parent / name if (path.parent / name).exists() else setup.root / name
        if other.resolve() not in [Path(parent).resolve() for parent in (*parents, path)]:
            found += body_lines(setup, other, (*parents, path))
    return found


def without_cells(lines: list, cells) -> list:
    """The lines less the deck's own definitions of these cells, so that cells.spice defines them."""
    own, inside, kept = {name.lower() for name in cells}, [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not own.intersection(inside):
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return kept


def flat_nodes(body: str, cells) -> str:
    """Inner nodes as an extracted netlist names them: xdut.x1.n becomes xdut.x1_n."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", body):
            inner = re.compile(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)")
            body = inner.sub(lambda match: match[1] + match[2].replace(".", "_"), body)
    return body


def compose(setup: Setup, bench: Path, corner_name: str, cells=(), extracted: bool = False, sample: int | None = None,
            at=()) -> str:
    """The text of run.sp. The cells come from cells.spice in the run's folder; `at` holds (name, value) pairs
    that come last, as signoff sim's --at."""
    corner = setup.corner(corner_name)
    for name, value in at:
        if not re.fullmatch(r"[A-Za-z_]\w*", str(name)) or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SimError(f"a parameter is a name and a number, not {name!r} = {value!r}")
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
        raise SimError(f"a sample is a number from 1, not {sample!r}")
    body = "\n".join(without_cells(body_lines(setup, setup.root / bench), {*setup.schematics, *cells}))
    if extracted:
        body = flat_nodes(body, cells)
    params = [f".param {name}={value}" for name, value in (("vdd", corner.vdd), *corner.params, *at)]
    # ngspice loses one of the last parameters that are defined twice where it stands without braces, so
    # signoff ends with a hundred spare ones.
    spare = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))
    lines = [f"* run at {corner}", *header(setup, corner, sample), ".include cells.spice", body, *params,
             *model_params(setup, sample), spare]
    return "\n".join(lines) + "\n.end\n"


def netlist(setup: Setup, bench_name: str, cells=(), extracted: bool = False) -> str:
    """The text of cells.spice: each cell's schematic, or its extracted netlist."""
    texts = []
    for cell in cells:
        path = setup.extracted(cell) if extracted else setup.schematic(cell)
        if not path.is_file():
            config = setup.config_path.relative_to(setup.root)
            how = f"signoff extract {config} {cell}" if extracted else f"make install-views KIT={setup.kit_name}"
            raise SimError(f"no netlist of {cell}: {path} is missing ({how})")
        texts.append(path.read_text())
    return "\n".join([f"* The cells of bench {bench_name}", *texts])
