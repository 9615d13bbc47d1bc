import re

import klayout.db as db
import pytest

from arlo_bank import kits
from arlo_bank.sizing import load_design
from arlo_bank.compiler import bank, writers
from arlo_bank.views import floorplan
from conftest import ROOT


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    primitive = bank.band_array(kits.get("sky130"), load_design("sky130", ROOT))
    path = writers.write_gds(primitive, tmp_path_factory.mktemp("gds") / "band_array.gds")
    return primitive, path


def draw(root, gds, out):
    return floorplan.main(["--kit", "sky130", "--cell", "band_array", "--root", str(root), "--gds", str(gds), "--out", str(out)])


def test_first_unit_lies_half_a_row_pitch_off_centre(root, built, tmp_path, capsys):
    primitive, gds = built
    assert draw(root, gds, tmp_path / "plan.png") == 0
    printed = capsys.readouterr().out

    # one column: the first unit is half a row pitch from the centre, in y only
    pitch_y = primitive.plan["pitch"][1]
    first = re.search(r"^\s+1\s+B0\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", printed, re.M)
    assert first, printed
    x_um, x_pitches, y_um, y_pitches = map(float, first.groups())
    assert (x_um, x_pitches) == (0, 0)
    assert y_um == pytest.approx(pitch_y / 2, abs=1e-4) and y_pitches == pytest.approx(0.5, abs=1e-4)
    assert 0 < (tmp_path / "plan.png").stat().st_size < 150_000


def test_missing_gds_is_refused(root, tmp_path, capsys):
    assert draw(root, tmp_path / "none.gds", tmp_path / "plan.png") == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "plan.png").exists()


def test_garbled_gds_is_refused(root, tmp_path, capsys):
    (tmp_path / "band_array.gds").write_text("not a layout")
    assert draw(root, tmp_path / "band_array.gds", tmp_path / "plan.png") == 1
    assert "can't be read" in capsys.readouterr().err


def moved(source, target, cell_name, dx):
    """A copy of the GDS with the first instance of cell_name moved by dx dbu."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("band_array")
    instance = next(one for one in top.each_inst() if layout.cell(one.cell_index).name == cell_name)
    instance.transform(db.Trans(db.Vector(dx, 0)))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("cell_name", ["band_unit", "band_array_dummy"])
def test_unit_or_dummy_moved_one_grid_step_is_refused(root, built, tmp_path, capsys, cell_name):
    gds = moved(built[1], tmp_path / "band_array.gds", cell_name, 5)
    assert draw(root, gds, tmp_path / "plan.png") == 1
    assert "does not match a fresh build" in capsys.readouterr().err
    assert not (tmp_path / "plan.png").exists()


def test_unit_swapped_with_a_dummy_is_refused(root, built, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built[1]))
    top = layout.cell("band_array")
    unit = next(one for one in top.each_inst() if layout.cell(one.cell_index).name == "band_unit")
    dummy = next(one for one in top.each_inst() if layout.cell(one.cell_index).name == "band_array_dummy")
    unit.cell_index, dummy.cell_index = dummy.cell_index, unit.cell_index
    layout.write(str(tmp_path / "band_array.gds"))
    assert draw(root, tmp_path / "band_array.gds", tmp_path / "plan.png") == 1
    assert "no band_unit instances at" in capsys.readouterr().err


def test_a_cell_that_is_no_array_is_refused(root, tmp_path, capsys):
    assert floorplan.main(["--kit", "sky130", "--cell", "band_unit", "--root", str(root), "--gds", str(tmp_path / "x.gds"),
                           "--out", str(tmp_path / "plan.png")]) == 1
    assert "not an array" in capsys.readouterr().err


def test_unknown_kit_is_refused(root, tmp_path, capsys):
    assert floorplan.main(["--kit", "nokit", "--cell", "band_array", "--out", str(tmp_path / "plan.png")]) == 1
    assert "nokit" in capsys.readouterr().err
