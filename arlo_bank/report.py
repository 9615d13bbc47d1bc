"""Seconds of each sign-off check, read from signoff's report.json, and the disk that build/ holds.

`python -m arlo_bank.report build/signoff lc_core_sky130 [...]` prints one table a run. The budgets
(architecture, section 9) are benchmarks, not timed tests: this only prints. A missing or unreadable
report is an error, never an empty table.
"""

from __future__ import annotations

import json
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
        except ReportError as error:
            print(f"budgets: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"== seconds per check of signoff run {name} (budget: the architecture, section 9)")
        for check, status, value in rows:
            print(f"  {check:10s} {status:6s} {value:8.1f} s")
        print(f"  {'total':10s} {'':6s} {sum(row[2] for row in rows):8.1f} s")
    build = base.parent
    if build.is_dir():
        print(f"== disk under {build}/: {disk_bytes(build) / 1e6:.1f} MB (budget 2 GB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
