import subprocess
import sys

import klayout.db as db
import pytest

from arlo_bank import kits, registry
from arlo_bank.checks import CheckError, taps
from arlo_bank.checks.__main__ import CHECKS, main
from arlo_bank.sizing import load_design
from arlo_bank.compiler import writers
from conftest import ROOT
from sketch import Sketch, gds_tree, text

KIT = kits.get("sky130")
GATE = 0.3
STRIPE = 0.67  # varac.4 either side of a 0.17 contact
PITCH = round(GATE + STRIPE, 6)
CUT = 0.17
HEIGHT = 1.0


class Drawing(Sketch):
    def __init__(self, name="varactor"):
        super().__init__(name)

    def row(self, y0, gates=3, bare=(), well=True):
        """A horizontal tap row crossed by gates, a contact centred in each region but those in bare."""
        width = gates * PITCH + STRIPE
        self.add("tap", (0, y0, width, y0 + HEIGHT))
        for k in range(gates):
            x0 = STRIPE + k * PITCH
            self.add("poly", (x0, y0 - 0.3, x0 + GATE, y0 + HEIGHT + 0.3))
        for k in range(gates + 1):
            if k not in bare:
                x0 = k * PITCH + (STRIPE - CUT) / 2
                self.add("licon", (x0, y0 + (HEIGHT - CUT) / 2, x0 + CUT, y0 + (HEIGHT + CUT) / 2))
        if well:
            self.add("nwell", (-0.2, y0 - 0.5, width + 0.2, y0 + HEIGHT + 0.5))


def run(tmp_path, drawing, name="varactor"):
    return taps.check(drawing.write(tmp_path / f"{name}.gds"), name, KIT)


def region_place(k, y0=0.0):
    x0 = k * PITCH
    return f"({x0:.3f}, {y0:.3f}; {x0 + STRIPE:.3f}, {y0 + HEIGHT:.3f}) um"


def test_row_with_every_region_contacted_passes(tmp_path):
    drawing = Drawing()
    drawing.row(0)
    result = run(tmp_path, drawing)
    assert (result.checked, result.findings) == (4, [])


@pytest.mark.parametrize("k, name", [(0, "row 1, left end"), (1, "row 1, gap 1 (between gates 1 and 2)"),
                                     (2, "row 1, gap 2 (between gates 2 and 3)"), (3, "row 1, right end")])
def test_one_region_without_a_contact_fails(tmp_path, k, name):
    drawing = Drawing()
    drawing.row(0, bare=(k,))
    assert text(run(tmp_path, drawing)) == [f"varactor: tap is not contacted at {region_place(k)}: {name} holds no licon"]


@pytest.mark.parametrize("lower_first", [True, False])
@pytest.mark.parametrize("bare_row, y0", [(1, 0.0), (2, 3.0)])
def test_the_same_gap_is_found_whichever_row_comes_first(tmp_path, lower_first, bare_row, y0):
    drawing = Drawing()
    rows = [(0.0, (1,) if bare_row == 1 else ()), (3.0, (1,) if bare_row == 2 else ())]
    for row_y0, bare in rows if lower_first else rows[::-1]:
        drawing.row(row_y0, bare=bare)
    result = run(tmp_path, drawing)
    assert result.checked == 8
    assert text(result) == [f"varactor: tap is not contacted at {region_place(1, y0)}: "
                            f"row {bare_row}, gap 1 (between gates 1 and 2) holds no licon"]


def test_two_bare_regions_are_listed_along_the_row(tmp_path):
    drawing = Drawing()
    drawing.row(0, bare=(3, 0))
    assert [finding.detail for finding in run(tmp_path, drawing).findings] == [
        "row 1, left end holds no licon", "row 1, right end holds no licon"]


@pytest.mark.parametrize("contact", [
    (-CUT, 0.415, 0.0, 0.585),      # abutting the tap's left edge from outside
    (-0.085, 0.415, 0.085, 0.585),  # astride the tap's left edge
    (0.25, -0.1, 0.42, 0.07),       # astride the tap's bottom edge
    (STRIPE, 0.415, STRIPE + CUT, 0.585),  # on the gate beside the region
])
def test_a_contact_outside_the_region_or_on_the_gate_does_not_count(tmp_path, contact):
    drawing = Drawing()
    drawing.row(0, bare=(0,))
    drawing.add("licon", contact)
    assert [finding.detail for finding in run(tmp_path, drawing).findings] == ["row 1, left end holds no licon"]


def test_a_contact_just_inside_the_region_counts(tmp_path):
    drawing = Drawing()
    drawing.row(0, bare=(0,))
    drawing.add("licon", (0.0, 0.0, CUT, CUT))
    assert run(tmp_path, drawing).findings == []


def test_an_upright_row_names_its_bottom_and_top_ends(tmp_path):
    drawing = Drawing()
    drawing.add("nwell", (-1.0, -1.0, 2.0, 4.0))
    drawing.add("tap", (0.0, 0.0, 1.0, 2 * STRIPE + GATE))
    drawing.add("poly", (-0.3, STRIPE, 1.3, STRIPE + GATE))
    drawing.add("licon", (0.415, 0.25, 0.585, 0.42))
    assert [finding.detail for finding in run(tmp_path, drawing).findings] == ["row 1, top end holds no licon"]


def test_no_contact_anywhere_is_a_finding_in_every_region(tmp_path):
    drawing = Drawing()
    drawing.row(0, bare=(0, 1, 2, 3))
    result = run(tmp_path, drawing)
    assert (result.checked, len(result.findings)) == (4, 4)


def test_a_tap_without_gates_is_checked_and_does_not_shift_the_rows(tmp_path):
    drawing = Drawing()
    drawing.add("tap", (0.0, -3.0, 4.0, -2.4))
    drawing.row(0, bare=(2,))
    result = run(tmp_path, drawing)
    assert result.checked == 5
    assert [finding.detail for finding in result.findings] == ["tap with no gate holds no licon",
                                                              "row 1, gap 2 (between gates 2 and 3) holds no licon"]


def test_missing_cell_cant_run(tmp_path):
    drawing = Drawing("other")
    drawing.row(0)
    with pytest.raises(CheckError, match="has no cell varactor"):
        run(tmp_path, drawing, "varactor")


@pytest.mark.parametrize("layer", ["tap", "poly"])
def test_missing_tap_or_poly_layer_cant_run(tmp_path, layer):
    drawing = Drawing()
    drawing.row(0)
    drawing.layout.delete_layer(drawing.layout.find_layer(*KIT.LAYERS[layer]))
    with pytest.raises(CheckError, match=f"unreadable layer {layer}"):
        run(tmp_path, drawing)


def test_a_row_outside_the_well_has_no_varactor_gate_and_cant_run(tmp_path):
    drawing = Drawing()
    drawing.row(0, well=False)
    with pytest.raises(CheckError, match="no varactor gate"):
        run(tmp_path, drawing)


def contacted(name):
    drawing = Drawing(name)
    drawing.row(0)
    return drawing


def test_command_passes_prints_and_exits_0(tmp_path, capsys):
    cells = registry.holding("sky130", registry.VARACTOR_ARRAY)
    root = gds_tree(tmp_path, {name: contacted(name) for name in cells})
    assert main(["taps", "--kit", "sky130", "--root", str(root)]) == 0
    assert capsys.readouterr().out.splitlines() == [f"check-taps: {name}: ok (4 tap regions {taps.OK})" for name in cells]


def test_command_finding_exits_1(tmp_path, capsys):
    drawing = Drawing()
    drawing.row(0, bare=(1,))
    root = gds_tree(tmp_path, {"varactor": drawing})
    assert main(["taps", "--kit", "sky130", "--root", str(root)]) == 1
    assert "check-taps: varactor: tap is not contacted at" in capsys.readouterr().out


def test_command_cant_run_exits_2(tmp_path):
    assert main(["taps", "--kit", "nokit", "--root", str(tmp_path)]) == 2
    assert main(["taps", "--kit", "sky130", "--root", str(tmp_path)]) == 2


def test_command_without_a_varactor_cell_cant_run(tmp_path, monkeypatch, capsys):
    kept = tuple(cell for cell in registry.BUILT["sky130"] if registry.VARACTOR_ARRAY not in cell.holds)
    monkeypatch.setitem(registry.BUILT, "sky130", kept)
    assert main(["taps", "--kit", "sky130", "--root", str(tmp_path)]) == 2
    assert "builds no cell that holds a varactor array" in capsys.readouterr().err


def test_command_crash_exits_2(tmp_path, monkeypatch):
    def crash(path, name, kit):
        raise ZeroDivisionError("planted")

    root = gds_tree(tmp_path, {"varactor": contacted("varactor")})
    monkeypatch.setitem(CHECKS, "taps", (crash, registry.VARACTOR_ARRAY, "tap region", taps.OK))
    assert main(["taps", "--kit", "sky130", "--root", str(root)]) == 2


def test_module_runs_as_a_command(tmp_path):
    root = gds_tree(tmp_path, {"varactor": contacted("varactor")})
    done = subprocess.run([sys.executable, "-m", "arlo_bank.checks", "taps", "--kit", "sky130", "--root", str(root)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def built_varactor(tmp_path):
    design = load_design("sky130", ROOT)
    cell = registry.cell("sky130", "varactor")
    return writers.write_gds(cell.build(KIT, design["varactor"]), tmp_path / "varactor.gds")


def test_project_varactor_passes(tmp_path):
    sizes = load_design("sky130", ROOT)["varactor"]
    result = taps.check(built_varactor(tmp_path), "varactor", KIT)
    assert result.findings == []
    assert result.checked == (sizes["fingers"] + 1) * sizes["rows"] + 1  # and the substrate tap


def test_project_varactor_with_one_gap_bare_fails(tmp_path):
    path = built_varactor(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("varactor")
    tap = db.Region(cell.begin_shapes_rec(layout.find_layer(*KIT.LAYERS["tap"]))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*KIT.LAYERS["poly"])))
    gaps = sorted((tap - poly).merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    chosen = gaps[-2].bbox()  # the top row's last gap
    contacts = cell.shapes(layout.find_layer(*KIT.LAYERS["licon"]))
    for shape in list(contacts.each_overlapping(chosen)):
        contacts.erase(shape)
    layout.write(str(path))
    (finding,) = taps.check(path, "varactor", KIT).findings
    sizes = load_design("sky130", ROOT)["varactor"]
    rows, last = sizes["rows"], sizes["fingers"] - 1
    assert finding.detail == f"row {rows}, gap {last} (between gates {last} and {last + 1}) holds no licon"
