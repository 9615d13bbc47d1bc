"""Budgets as printed figures: seconds of each sign-off check, ms a transient step, disk under build/."""

from __future__ import annotations

import json
import re
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


def seconds(report_path: Path) -> list:
    """[(check, status, seconds)] of one report.json, in the report's order."""
    try:
        report = json.loads(Path(report_path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{report_path} is missing: signoff has not run") from None
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{report_path} can't be read: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{report_path} has no checks")
    rows = []
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{report_path}: check {name} has no seconds")
        rows.append((name, str(check.get("status", "?")), float(value)))
    return rows


# Transient decks whose cost a step is printed, each on the netlist that signoff simulated. The varactor's
# run sits mid-window with half the target swing on TANK.
STEP_RUNS = (
    ("band_unit", "benches/unit_stress.sp", lambda params, bias: ()),
    ("band_array", "benches/array_step.sp", lambda params, bias: ()),
    ("cross_pair", "benches/pair_tank.sp", lambda params, bias: ()),
    ("varactor", "benches/cv_tran.sp", lambda params, bias: (("tran_amplitude", bias["swing_target_v"] / 2),
                                                             ("tran_vtune", (params["vtune_lo"] + params["vtune_hi"]) / 2))),
)
STEP_TIME = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.M)
STEP_COUNT = re.compile(r"^Transient timepoints = (\d+)\s*$", re.M)


def step_cost(log_text: str) -> tuple:
    """(ms a step, steps) from the log of a run that ended with `rusage all`."""
    times, counts = STEP_TIME.findall(log_text), STEP_COUNT.findall(log_text)
    if len(times) != 1 or len(counts) != 1:
        raise ReportError(f"the log gives {len(times)} transient times and {len(counts)} step counts, where one of each is needed")
    steps = int(counts[0])
    if steps < 1:
        raise ReportError("the log counts no transient step")
    return 1000 * float(times[0]) / steps, steps


def with_rusage(text: str, bench) -> str:
    """The deck with `rusage all` as the last line of its control block, once."""
    if text.count(".endc") != 1:
        raise ReportError(f"{bench} has no single .endc to add rusage before")
    if re.search(r"(?m)^\s*rusage all\s*$", text):
        return text
    return text.replace(".endc", "rusage all\n.endc")


def step_costs(kit_name: str, root: Path, name: str) -> list:
    """[(cell, ms a step, steps)] of each STEP_RUNS deck at tt, run with `rusage all` on signoff's netlist."""
    from . import pex, registry
    from .checks.kpex_rows import on_magic
    from .sizing import load_design
    from .sim import Job, Runner, SimError

    runner = Runner(kit_name, root)
    params, bias = dict(runner.setup.corner("tt").params), load_design(kit_name, root).get("bias", {})
    found = []
    built = registry.names(kit_name)
    netlists = [(cell, bench, conditions, Path("build/signoff") / name / "netlists" / f"{cell}.spice", cell)
                for cell, bench, conditions in STEP_RUNS if cell in built]
    if kit_name in pex.PDKS:
        # klayout-pex's netlists too, of the cells that signoff simulates on Magic's and make views extracts
        # (signoff/pending, brief:sg13g2:kpex_band_unit)
        magic = set(on_magic(runner.setup.config, built)) & set(registry.extracted(kit_name))
        netlists += [(cell, bench, conditions, Path("build") / kit_name / "extracted" / f"{cell}.spice", f"{cell} (klayout-pex)")
                     for cell, bench, conditions in STEP_RUNS if cell in magic]
    for cell, bench, conditions, netlist, label in netlists:
        if not (root / netlist).is_file():
            raise ReportError(f"{netlist} is missing: signoff or make views has not run")
        runner.setup.extracted_paths[cell] = str(netlist)
        timed = root / "build" / "budgets" / Path(bench).name
        timed.parent.mkdir(parents=True, exist_ok=True)
        timed.write_text(with_rusage((root / bench).read_text(), bench))
        try:
            at = conditions(params, bias)
            result = runner.run(Job(timed, "tt", (cell,), extracted=True, folder=root / "build" / "budgets" / label.split()[0], at=at))
        except SimError as error:
            raise ReportError(str(error)) from None
        except KeyError as error:
            raise ReportError(f"the step runs need {error} from the tt corner's params or the design's [bias]") from None
        found.append((label, *step_cost(result.log.read_text(errors="replace"))))
    return found


def disk_bytes(folder: Path) -> int:
    return sum(path.stat().st_size for path in Path(folder).rglob("*") if path.is_file() and not path.is_symlink())


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m arlo_bank.report BUILD/SIGNOFF NAME [NAME ...]", file=sys.stderr)
        return 2
    base, failed = Path(argv[0]), False
    for name in argv[1:]:
        try:
            rows = seconds(base / name / "report.json")
            print(f"== seconds per check of signoff run {name} (budget: the architecture, section 9)")
            for check, status, value in rows:
                print(f"  {check:10s} {status:6s} {value:8.1f} s")
            print(f"  {'total':10s} {'':6s} {sum(row[2] for row in rows):8.1f} s")
            costs = step_costs(name.removeprefix("lc_core_"), base.parent.parent, name)
            print(f"== ms per transient step at tt, one core, on the netlists that {name} simulated")
            for cell, cost, steps in costs:
                print(f"  {cell:24s} {cost:8.3f} ms over {steps} steps")
        except ReportError as error:
            print(f"budgets: {error}", file=sys.stderr)
            failed = True
    build = base.parent
    if build.is_dir():
        print(f"== disk under {build}/: {disk_bytes(build) / 1e6:.1f} MB (budget 2 GB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
