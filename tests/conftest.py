import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


def need(tool):
    """A test that needs a tool fails where the tool is missing: it is never skipped."""
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path
