import re
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
COLUMNS = ["finding", "kind", "severity", "failing case", "fix", "covered by", "state"]
SEVERITIES = {"high", "medium", "low"}
STATES = re.compile(r"^(fixed|met|part|open)\b")
FINDINGS = [f"DR{n}" for n in (*range(1, 22), 23)] + ["M1", "M2"] + [f"SR{n}" for n in range(1, 5)] + [f"G{n}" for n in range(1, 9)] + [f"K{n}" for n in range(1, 5)] + ["A9", "S1"]


def rows(source: str):
    """The review's tables as lists of cell texts; any docutils message, down to INFO, raises."""
    tree = publish_doctree(source, settings_overrides={"halt_level": 1, "report_level": 1, "warning_stream": False})
    tables = []
    for table in tree.findall(nodes.table):
        tables.append([[entry.astext().replace("\n", " ") for entry in row.findall(nodes.entry)]
                       for row in table.findall(nodes.row)])
    return tables


@pytest.fixture(scope="module")
def tables():
    return rows(REVIEW.read_text())


def test_review_renders_as_tables(tables):
    assert tables
    for table in tables:
        assert table[0] == COLUMNS
        assert all(len(row) == len(COLUMNS) for row in table)


def test_every_finding_has_a_row_with_severity_and_state(tables):
    found = {row[0]: row for table in tables for row in table[1:]}
    assert set(FINDINGS) <= set(found)
    assert len(found) == sum(len(table) - 1 for table in tables), "a finding is listed twice"
    for name, row in found.items():
        assert row[2] in SEVERITIES, name
        assert STATES.match(row[6]), name
        assert all(row), name


def test_a_broken_table_fails():
    broken = ".. list-table::\n   :header-rows: 1\n\n   * - #\n     - kind\n   * - DR1\n"
    with pytest.raises(SystemMessage):
        rows(broken)


def test_a_missing_review_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows((tmp_path / "design_review.rst").read_text())


def test_a_header_cell_read_as_a_title_fails():
    with pytest.raises(SystemMessage):
        rows(".. list-table::\n   :header-rows: 1\n\n   * - #\n     - kind\n   * - DR1\n     - limits\n")
