import re
import shutil

import klayout.db as db
import pytest

from arlo_bank import flow, sizing, kits
from arlo_bank.compiler import bank
from arlo_bank.compiler.array import compile_array
from arlo_bank.compiler.order import Group, OrderError, Rule
from arlo_bank.layout import LayoutError
from arlo_bank.primitives import Primitive, SizeError
from arlo_bank.primitives.band_unit import band_unit
from conftest import ROOT

KIT = kits.get("sky130")


@pytest.fixture(scope="module")
def array():
    return bank.band_array(KIT, sizing.load_design("sky130", ROOT))


def subcircuit(spice, name):
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", spice)
    assert found, f"no subcircuit {name}"
    return found.group(0).splitlines()


def test_spice_holds_ten_units_and_the_dummy_ring(array):
    spice = array.circuit.spice()
    lines = subcircuit(spice, "band_array")
    units = [line.split() for line in lines if line.split()[-1] == "band_unit"]
    assert [words[0] for words in units] == [f"XU{k}" for k in range(10)]
    assert [words[3] for words in units] == [f"B{k}" for k in range(10)]

    # ring around 1 x 10: 3 x 12 sites less the 10 units, two MIMs each
    mims = [line.split() for line in lines if KIT.MIM in line.split()]
    assert len(mims) == 2 * (3 * 12 - 10) == 52
    assert all(words[1:3] == ["VSS", "VSS"] for words in mims)
    assert not re.search(r"(?i)\bm\s*=", spice)


def test_bus_metal_is_mirrored_about_the_active_column(array):
    cell = array.drawing.cell
    bus = db.Region(cell.begin_shapes_rec(array.drawing.index(KIT.ARRAY["bus"]))).merged()
    units = [inst.bbox() for inst in cell.each_inst() if inst.cell.name == "band_unit"]
    assert len(units) == 10 and len({(box.left, box.right) for box in units}) == 1
    twice_centre = units[0].left + units[0].right

    mirrored = bus.transformed(db.Trans(db.Trans.M90, db.Vector(twice_centre, 0)))
    assert not (bus & db.Region(db.Box(-10**9, -10**9, twice_centre // 2, 10**9))).is_empty()
    assert (mirrored ^ bus).is_empty()


def project(tmp_path, root, edit=None):
    """A copy of designs/ under tmp_path, its sky130 band array section edited."""
    shutil.copytree(root / "designs", tmp_path / "designs")
    path = tmp_path / "designs/lc_core/sky130.toml"
    text = path.read_text()
    start = text.index("[band_array]")
    end = text.index("\n[", start) + 1
    if edit:
        path.write_text(text[:start] + edit(text[start:end]) + text[end:])
    return tmp_path


def replaced(pattern, line):
    def edit(section):
        changed, count = re.subn(pattern, line, section, flags=re.M)
        assert count == 1, f"{pattern} matches {count} lines of [band_array]"
        return changed
    return edit


def test_the_copied_project_builds(tmp_path, root):
    written = flow.build_views("sky130", project(tmp_path, root))
    assert tmp_path / "build/sky130/spice/band_array.spice" in written


@pytest.mark.parametrize("edit, message", [
    (replaced(r"^rows\s*=.*$", "rows = 0"), "rows must be a whole number of at least 1, not 0"),
    (lambda section: "", r"\[band_array\] lacks columns, rows"),
    (replaced(r"^columns\s*=.*$", 'columns = "2"'), "columns must be a whole number of at least 1, not '2'"),
])
def test_bad_band_array_writes_nothing(tmp_path, root, edit, message):
    copy = project(tmp_path, root, edit)
    with pytest.raises(SizeError, match=message):
        flow.build_views("sky130", copy)
    assert not (copy / "build").exists()


def test_unknown_kit_writes_nothing(tmp_path, root):
    copy = project(tmp_path, root)
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        flow.build_views("nokit", copy)
    assert not (copy / "build").exists()


@pytest.fixture(scope="module")
def unit():
    return band_unit(KIT, sizing.load_design("sky130", ROOT)["band_unit"])


def test_unit_whose_p_plate_is_not_its_left_edge_is_refused(unit):
    metal, plate = unit.terminals["P"][0]
    moved = Primitive(unit.drawing, unit.circuit, unit.terminals | {"P": [(metal, plate.moved(KIT.GRID, 0.0))]})
    with pytest.raises(LayoutError, match="P and N plates must be its left and right edges"):
        compile_array(KIT, moved, [Group(f"B{k}", 1) for k in range(10)], Rule("common_centroid", 1, 10))


def test_unknown_rule_is_refused(unit):
    with pytest.raises(OrderError, match="no placement rule 'interleaved'"):
        compile_array(KIT, unit, [Group(f"B{k}", 1) for k in range(10)], Rule("interleaved", 1, 10))
