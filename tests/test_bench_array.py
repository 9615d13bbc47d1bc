import klayout.db as db
import pytest

from arlo_bank import bench_array, kits
from arlo_bank.sizing import load_design
from arlo_bank.compiler.order import Group, OrderError, Rule
from arlo_bank.primitives.band_unit import band_unit
from arlo_bank.report import ReportError
from conftest import ROOT

LOG = "Transient timepoints = 1226\nTransient analysis time = 14.2356\n"


def test_step_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    cost, steps = bench_array.logged_step(tmp_path / "run.log")
    assert steps == 1226 and cost == pytest.approx(1000 * 14.2356 / 1226)


@pytest.mark.parametrize("text", [None, "", "Total analysis time (seconds) = 14.3\n", LOG.split("\n")[0], LOG + LOG])
def test_step_needs_the_transient_lines(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(ReportError):
        bench_array.logged_step(tmp_path / "run.log")


@pytest.fixture(scope="module")
def unit():
    kit = kits.get("sky130")
    return kit, band_unit(kit, load_design("sky130", ROOT)["band_unit"])


def test_weighted_four_by_four_is_timed_and_written(unit, tmp_path):
    kit, drawn = unit
    groups = bench_array.weighted(4)
    assert [(group.name, group.units) for group in groups] == [("D0", 1), ("D1", 1), ("D2", 2), ("D3", 4), ("D4", 8)]
    seconds, path = bench_array.array_seconds(kit, drawn, groups, Rule("common_centroid", 4, 4), "array_4x4", tmp_path)
    assert set(seconds) == {"order", "tile", "write"} and all(value > 0 for value in seconds.values())
    layout = db.Layout()
    layout.read(str(path))
    units = [one for one in layout.cell("array_4x4").each_inst() if layout.cell(one.cell_index).name == "band_unit"]
    assert len(units) == 16


def test_one_unit_too_many_is_refused(unit, tmp_path):
    kit, drawn = unit
    groups = [*bench_array.weighted(4)[:-1], Group("D4", 9)]
    with pytest.raises(OrderError):
        bench_array.array_seconds(kit, drawn, groups, Rule("common_centroid", 4, 4), "array_4x4", tmp_path)
    assert not (tmp_path / "array_4x4.gds").exists()
