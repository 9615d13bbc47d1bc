"""ngspice runs through spicelib, one folder and one thread a run."""

from __future__ import annotations

import concurrent.futures
import dataclasses
import hashlib
import re
import shutil
import subprocess
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError, run_function
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import deck
from .deck import SimError

ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (?:few|many) parameters for subcircuit|"
                   r"^Warning from checkvalid|^Warning : IC on non-existent node", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s*$|\s+\w+\s*=)", re.M)


class Ngspice(NGspiceSimulator):
    """spicelib's ngspice, started as signoff starts it: `ngspice -b DECK`, its output the log."""

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None) -> int:
        if not cls.is_available():
            raise SpiceSimulatorError("ngspice is not on PATH")
        # spicelib's own run adds -D ngbehavior=kiltpsa, which overrides .spiceinit's ngbehavior, and -r, with
        # which ngspice's batch mode skips every .measure. Neither is passed here. Output is line-buffered, so
        # that a message on stderr can't land inside a printed number.
        command = ["stdbuf", "-oL", *cls.spice_exe, *(cmd_line_switches or []), "-b", str(netlist_file)]
        return run_function(command, timeout=timeout, stdout=stdout, stderr=stderr, cwd=cwd)


@dataclasses.dataclass(frozen=True)
class Job:
    """One run: a deck at a corner, on the cells' schematics or extracted netlists, nominal or one mismatch sample."""

    bench: str | Path
    corner: str
    cells: tuple = ()
    extracted: bool = False
    sample: int | None = None
    folder: str | Path | None = None
    at: tuple = ()


@dataclasses.dataclass
class Result:
    job: Job
    folder: Path
    log: Path
    values: dict

    def value(self, name: str) -> float:
        if name.lower() not in self.values:
            raise SimError(f"{name} was not printed; see {self.log}")
        return self.values[name.lower()]


def errors(text: str) -> list:
    return [line.strip()[:200] for line in text.split("\n") if ERROR.search(line)]


def values(text: str) -> dict:
    """{name in lower case: its last value} of the 'name = number' lines that meas and print write."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(text)}


class Runner:
    def __init__(self, kit_name: str, root: str | Path = ".", timeout: float = 1800.0):
        self.setup = deck.Setup(kit_name, root)
        self.root = self.setup.root
        self.timeout = timeout

    def folder(self, job: Job) -> Path:
        """build/sim/<kit>/<bench>/<view>/<corner>, with the sample, each --at and each netlist other than the
        configured one in the name, so that no two different runs share a folder."""
        if job.folder is not None:
            return self.root / job.folder
        view = "extracted" if job.extracted else "schematic"
        name = job.corner + (f"_sample_{job.sample}" if job.sample else "")
        name += "".join(f"+at_{key}={value:g}" for key, value in job.at)
        if job.extracted:
            for cell in (job.cells,) if isinstance(job.cells, str) else job.cells:
                path = self.setup.extracted_paths.get(cell)
                if path != self.setup.configured_paths.get(cell):
                    digest = hashlib.sha1(str(path).encode()).hexdigest()[:6]
                    name += f"+netlist_{cell}={Path(str(path)).stem}.{digest}"
        return self.root / "build" / "sim" / self.setup.kit_name / Path(job.bench).stem / view / name

    def files(self, job: Job) -> dict:
        """{name: text} of the run's deck, cells and .spiceinit."""
        cells = (job.cells,) if isinstance(job.cells, str) else tuple(job.cells)
        return {
            "run.sp": deck.compose(self.setup, Path(job.bench), job.corner, cells, job.extracted, job.sample, job.at),
            "cells.spice": deck.netlist(self.setup, Path(job.bench).stem, cells, job.extracted),
            ".spiceinit": deck.spiceinit(self.setup),
        }

    def run(self, job: Job) -> Result:
        files = self.files(job)
        folder = self.folder(job)
        if self.root.is_relative_to(folder.resolve()):
            raise SimError(f"{folder} holds the project, so it can't be a run folder")

        # a fresh folder, so that no earlier run's output is read
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for name, text in files.items():
            (folder / name).write_text(text)

        log = folder / "run.log"
        with open(log, "w") as handle:
            try:
                code = Ngspice.run(folder / "run.sp", timeout=self.timeout, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
            except subprocess.TimeoutExpired:
                raise SimError(f"ngspice ran out of time ({self.timeout:g} s) at {job.corner}; see {log}") from None
            except (SpiceSimulatorError, OSError) as error:
                raise SimError(f"ngspice can't run ({error}); see {log}") from None
        text = log.read_text(errors="replace")
        found = errors(text)
        if code != 0:
            raise SimError(f"ngspice exited with {code} at {job.corner}: {'; '.join(found[:2]) or 'no message'}; see {log}")
        if found:
            raise SimError(f"ngspice failed at {job.corner}: {'; '.join(found[:2])}; see {log}")
        if "Doing analysis at TEMP" not in text:
            raise SimError(f"the deck ran no analysis at {job.corner}; see {log}")
        return Result(job, folder, log, values(text))

    def run_all(self, jobs, workers: int = 1) -> list:
        """Runs side by side, up to workers at once. Any failure raises one SimError naming every failed run's log."""
        jobs = list(jobs)
        if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
            raise SimError(f"workers is a whole number from 1, not {workers!r}")
        for job in jobs:
            self.setup.corner(job.corner)
        folders = [self.folder(job).resolve() for job in jobs]
        if len(set(folders)) != len(folders):
            twice = sorted({str(folder) for folder in folders if folders.count(folder) > 1})
            raise SimError(f"two runs share a folder: {', '.join(twice)}")

        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(self.run, job) for job in jobs]
        results, failed = [], []
        for future in futures:
            try:
                results.append(future.result())
            except SimError as error:
                failed.append(str(error))
        if failed:
            raise SimError("\n".join(failed))
        return results
