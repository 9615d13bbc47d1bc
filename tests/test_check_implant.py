import subprocess
import sys
from pathlib import Path

import pytest

from arlo_bank import kits, registry
from arlo_bank.checks import CheckError, implant
from arlo_bank.checks.__main__ import CHECKS, main
from arlo_bank.sizing import load_design
from arlo_bank.compiler import writers
from arlo_bank.primitives.resistor import resistor
from sketch import Sketch, gds_tree, text

KIT = kits.get("sky130")
RPM4 = KIT.RULES["rpm.4"]
STEP = KIT.GRID
LEFT = (0.0, 0.0, 0.35, 6.0)
RIGHT = (1.15, 0.0, 1.5, 6.0)
LEFT_PLACE = "(0.000, 0.000; 0.350, 6.000) um"
RIGHT_PLACE = "(1.150, 0.000; 1.500, 6.000) um"
SIDES = ("left", "bottom", "right", "top")
ROOT = Path(__file__).resolve().parents[1]
RESISTED = registry.holding("sky130", registry.POLY_RESISTOR)


def around(shape, left=RPM4, bottom=RPM4, right=RPM4, top=RPM4):
    x0, y0, x1, y1 = shape
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


class Drawing(Sketch):
    def __init__(self, name="band_unit"):
        super().__init__(name)

    def resistor(self, stripe, mark="urpm"):
        """A poly stripe with a 2.0 um contact at each head, its body under polyres, all under the mark."""
        x0, y0, x1, y1 = stripe
        middle = (x0 + x1) / 2
        self.add("poly", stripe)
        self.add("polyres", (x0, y0 + 2.08, x1, y1 - 2.08))
        for head in (y0 + 0.08, y1 - 2.08):
            self.add("licon", (middle - 0.095, head, middle + 0.095, head + 2.0))
        self.add(mark, around(stripe, 0.46, 0.2, 0.46, 0.2))


def run(tmp_path, drawing, name="band_unit"):
    return implant.check(drawing.write(tmp_path / f"{name}.gds"), name, KIT)


def test_enclosed_resistor_passes(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT))
    result = run(tmp_path, drawing)
    assert (result.checked, result.findings) == (1, [])


@pytest.mark.parametrize("side", SIDES)
def test_enclosure_one_step_short_on_one_side_fails(tmp_path, side):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT, **{side: round(RPM4 - STEP, 6)}))
    (finding,) = run(tmp_path, drawing).findings
    assert finding.message == "implant does not enclose the poly resistor"
    assert str(finding).startswith(f"band_unit: implant does not enclose the poly resistor at {LEFT_PLACE}")
    assert "psdm encloses it by less than rpm.4's 0.110 um" in finding.detail


@pytest.mark.parametrize("side", SIDES)
def test_enclosure_one_step_over_passes(tmp_path, side):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT, **{side: round(RPM4 + STEP, 6)}))
    assert run(tmp_path, drawing).findings == []


def test_short_enclosure_names_the_uncovered_sliver(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT, right=round(RPM4 - STEP, 6)))
    (finding,) = run(tmp_path, drawing).findings
    assert finding.detail.endswith("uncovered: (0.455, -0.110; 0.460, 6.110) um")


def test_no_psdm_fails(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT)
    (finding,) = run(tmp_path, drawing).findings
    assert finding.detail.startswith("no psdm over it")


@pytest.mark.parametrize("covered, bare, bare_place", [(LEFT, RIGHT, RIGHT_PLACE), (RIGHT, LEFT, LEFT_PLACE)])
def test_psdm_over_one_of_two_resistors_fails(tmp_path, covered, bare, bare_place):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.resistor(RIGHT)
    drawing.add("psdm", around(covered))
    result = run(tmp_path, drawing)
    assert result.checked == 2
    assert text(result) == [f"band_unit: implant does not enclose the poly resistor at {bare_place}: no psdm over it; "
                            f"uncovered: ({bare[0] - RPM4:.3f}, {bare[1] - RPM4:.3f}; {bare[2] + RPM4:.3f}, {bare[3] + RPM4:.3f}) um"]


def test_psdm_over_another_poly_shape_fails(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT)
    gate = (3.0, 0.0, 3.15, 6.0)
    drawing.add("poly", gate)
    drawing.add("psdm", around(gate, 1.0, 1.0, 1.0, 1.0))
    (finding,) = run(tmp_path, drawing).findings
    assert LEFT_PLACE in str(finding) and finding.detail.startswith("no psdm over it")


def test_psdm_over_the_body_but_not_the_heads_fails(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around((LEFT[0], LEFT[1] + 2.08, LEFT[2], LEFT[3] - 2.08)))
    (finding,) = run(tmp_path, drawing).findings
    assert finding.detail.startswith("psdm covers only part of it")


def test_res_high_po_under_rpm_is_checked(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT, mark="rpm")
    drawing.add("psdm", around(LEFT, top=round(RPM4 - STEP, 6)))
    assert len(run(tmp_path, drawing).findings) == 1


def test_poly_outside_the_marks_is_not_a_resistor(tmp_path):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT))
    drawing.add("poly", (3.0, 0.0, 3.15, 6.0))
    assert run(tmp_path, drawing).checked == 1


def test_the_project_resistor_passes_and_fails_without_its_psdm(tmp_path):
    drawn = resistor(KIT, 10.0, 3)
    layout = drawn.drawing.layout
    path = tmp_path / "resistor.gds"
    layout.write(str(path))
    assert (implant.check(path, "resistor", KIT).checked, implant.check(path, "resistor", KIT).findings) == (3, [])
    drawn.drawing.cell.shapes(drawn.drawing.index("psdm")).clear()
    layout.write(str(path))
    assert len(implant.check(path, "resistor", KIT).findings) == 3


def test_missing_cell_cant_run(tmp_path):
    drawing = Drawing("other")
    drawing.resistor(LEFT)
    with pytest.raises(CheckError, match="has no cell band_unit"):
        run(tmp_path, drawing)


def test_missing_poly_layer_cant_run(tmp_path):
    drawing = Drawing()
    drawing.add("psdm", around(LEFT))
    with pytest.raises(CheckError, match="unreadable layer poly"):
        run(tmp_path, drawing)


def test_cell_without_a_resistor_cant_run(tmp_path):
    drawing = Drawing()
    drawing.add("poly", LEFT)
    drawing.add("psdm", around(LEFT))
    with pytest.raises(CheckError, match="no poly resistor"):
        run(tmp_path, drawing)


def test_kit_without_the_rule_cant_run(tmp_path, monkeypatch):
    drawing = Drawing()
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT))
    monkeypatch.delitem(KIT.RULES, "rpm.4")
    with pytest.raises(CheckError, match="no rule rpm.4"):
        run(tmp_path, drawing)


def enclosed(name):
    drawing = Drawing(name)
    drawing.resistor(LEFT)
    drawing.add("psdm", around(LEFT))
    return drawing


def test_command_passes_prints_and_exits_0(tmp_path, capsys):
    root = gds_tree(tmp_path, {name: enclosed(name) for name in RESISTED})
    assert main(["implants", "--kit", "sky130", "--root", str(root)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"check-implants: {name}: ok (1 poly resistor stripe {implant.OK})"
                                                    for name in RESISTED]


def test_command_finding_exits_1(tmp_path, capsys):
    bare = Drawing("band_unit")
    bare.resistor(LEFT)
    root = gds_tree(tmp_path, {"band_unit": bare})
    assert main(["implants", "--kit", "sky130", "--root", str(root), "band_unit"]) == 1
    assert "check-implants: band_unit: implant does not enclose the poly resistor at" in capsys.readouterr().out


def test_command_cant_run_exits_2(tmp_path):
    assert main(["implants", "--kit", "nokit", "--root", str(tmp_path)]) == 2
    assert main(["implants", "--kit", "sky130", "--root", str(tmp_path)]) == 2


def test_command_finding_and_cant_run_exits_2(tmp_path):
    bare = Drawing("band_unit")
    bare.resistor(LEFT)
    root = gds_tree(tmp_path, {"band_unit": bare})
    assert main(["implants", "--kit", "sky130", "--root", str(root), "band_unit", "varactor"]) == 2


def test_command_crash_exits_2(tmp_path, monkeypatch):
    def crash(path, name, kit):
        raise ZeroDivisionError("planted")

    monkeypatch.setitem(CHECKS, "implants", (crash, registry.POLY_RESISTOR, "poly resistor stripe", implant.OK))
    assert main(["implants", "--kit", "sky130", "--root", str(tmp_path)]) == 2


def test_module_runs_as_a_command(tmp_path):
    root = gds_tree(tmp_path, {name: enclosed(name) for name in RESISTED})
    done = subprocess.run([sys.executable, "-m", "arlo_bank.checks", "implants", "--kit", "sky130", "--root", str(root)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_project_cells_pass(tmp_path):
    design = load_design("sky130", ROOT)
    for name in RESISTED:
        path = writers.write_gds(registry.cell("sky130", name).make(KIT, design), tmp_path / f"{name}.gds")
        result = implant.check(path, name, KIT)
        assert result.checked > 0 and result.findings == [], text(result)
