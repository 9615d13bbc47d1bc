import functools
import subprocess
import sys
import types

import klayout.db as db
import pytest

from arlo_bank import kits, registry
from arlo_bank.checks import CheckError, read_cell, region, ring
from arlo_bank.checks.__main__ import CHECKS, main
import ring_sketch
from ring_sketch import AROUND_BOTH, LEFT, LEFT_PLACE, RIGHT, RIGHT_PLACE, box, gds, lines, units

KIT = kits.get("sky130")
Drawing = functools.partial(ring_sketch.Drawing, "sky130")
pair = functools.partial(ring_sketch.pair, "sky130")


# enclosure

def test_a_closed_tied_ring_around_both_devices_passes(tmp_path):
    result = ring.check(gds(tmp_path, pair()), "cross_pair", KIT)
    assert result.findings == []
    assert result.checked == 2


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_a_gap_one_contact_wide_opens_the_ring(tmp_path, side):
    found = lines(ring.check(gds(tmp_path, pair(gap=side)), "cross_pair", KIT))
    assert found == [f"cross_pair: guard ring does not enclose the diffusion at {LEFT_PLACE}: no closed tap ring around it",
                     f"cross_pair: guard ring does not enclose the diffusion at {RIGHT_PLACE}: no closed tap ring around it"]


def test_no_ring_fails_at_each_device(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=())), "cross_pair", KIT))
    assert len(found) == 2
    assert LEFT_PLACE in found[0] and RIGHT_PLACE in found[1]
    assert all("guard ring does not enclose" in line for line in found)


def test_a_ring_around_one_device_names_the_other(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=((-1.0, -1.0, 1.5, 1.65),))), "cross_pair", KIT))
    assert len(found) == 1
    assert "guard ring does not enclose" in found[0] and RIGHT_PLACE in found[0]
    assert LEFT_PLACE not in found[0]


def test_a_ring_elsewhere_that_encloses_nothing_fails(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=((10.0, 10.0, 12.0, 12.0),))), "cross_pair", KIT))
    assert len(found) == 2
    assert all("guard ring does not enclose" in line for line in found)


@pytest.mark.parametrize("edge, passes", [(0.0, True), (0.005, False)])
def test_a_diffusion_may_touch_the_ring_but_not_overlap_it(tmp_path, edge, passes):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=((edge, -1.0, 4.0, 1.65),))), "cross_pair", KIT))
    assert found == ([] if passes else [f"cross_pair: guard ring does not enclose the diffusion at {LEFT_PLACE}: no closed tap ring around it"])


@pytest.mark.parametrize("options", [{"well": True}, {"implant": "nsdm"}], ids=["in_nwell", "n_implant"])
def test_a_ring_that_is_not_a_substrate_tap_fails(tmp_path, options):
    found = lines(ring.check(gds(tmp_path, pair(**options)), "cross_pair", KIT))
    assert len(found) == 2
    assert all(line.endswith("its tap ring is not a p+ substrate tap (psdm over it, outside nwell)") for line in found)


def test_devices_in_a_placed_cell_are_found_where_they_are_placed(tmp_path):
    def placed(hole):
        drawing = Drawing()
        child = drawing.layout.create_cell("nmos_pair")
        drawing.nmos(LEFT, cell=child)
        drawing.nmos(RIGHT, cell=child)
        drawing.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(*units(20.0, 0.0)))))
        drawing.ring(hole)
        return drawing

    result = ring.check(gds(tmp_path / "around", placed((19.0, -1.0, 24.0, 1.65))), "cross_pair", KIT)
    assert (result.checked, result.findings) == (2, [])
    found = lines(ring.check(gds(tmp_path / "unplaced", placed(AROUND_BOTH)), "cross_pair", KIT))
    assert len(found) == 2 and "(20.000, 0.000; 21.000, 0.650) um" in found[0]


# ties

def test_a_ring_with_its_metal_1_cut_fails(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(metal_gap="top")), "cross_pair", KIT))
    assert found == [f"cross_pair: guard ring does not enclose the diffusion at {LEFT_PLACE}: its metal 1 is open",
                     f"cross_pair: guard ring does not enclose the diffusion at {RIGHT_PLACE}: its metal 1 is open"]


def test_metal_1_strapped_over_a_diffusion_still_closes(tmp_path):
    drawing = pair()
    drawing.add("met1", box(-1.2, 0.2, 0.5, 0.4))
    assert ring.check(gds(tmp_path, drawing), "cross_pair", KIT).findings == []


def test_a_metal_1_plate_with_a_hole_beside_the_diffusion_is_no_ring(tmp_path):
    drawing = pair(metal_gap="top")
    drawing.add("met1", db.Region(box(-0.2, -0.2, 1.2, 1.0)) - db.Region(box(0.3, 0.7, 0.7, 0.9)))
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    assert len(found) == 2 and all(line.endswith("its metal 1 is open") for line in found)


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_a_ring_without_contacts_on_one_side_fails(tmp_path, side):
    found = lines(ring.check(gds(tmp_path, pair(bare=side)), "cross_pair", KIT))
    ring_place = "(-1.410, -1.410; 4.410, 2.060) um"
    assert found == [f"cross_pair: guard ring does not enclose the diffusion at {LEFT_PLACE}: the tap ring at {ring_place} has no contacts on its {side} side",
                     f"cross_pair: guard ring does not enclose the diffusion at {RIGHT_PLACE}: the tap ring at {ring_place} has no contacts on its {side} side"]


def test_one_contact_facing_a_side_is_enough(tmp_path):
    drawing = pair(bare="left")
    drawing.add("licon", box(-1.29, 0.0, -1.12, 0.17))
    assert ring.check(gds(tmp_path / "one", drawing), "cross_pair", KIT).findings == []

    # A corner contact faces no side.
    drawing = pair(bare="left")
    drawing.add("licon", box(-1.29, -1.29, -1.12, -1.12))
    found = lines(ring.check(gds(tmp_path / "corner", drawing), "cross_pair", KIT))
    assert len(found) == 2 and all(line.endswith("has no contacts on its left side") for line in found)


def test_contacts_are_counted_by_side():
    hole = box(0, 0, 1, 1)
    assert ring.bare_sides(db.Region(), hole) == ["left", "bottom", "right", "top"]
    assert ring.bare_sides(db.Region(box(-0.3, 0.5, -0.1, 0.7)), hole) == ["bottom", "right", "top"]
    assert ring.sides_text(["left", "top"]) == "left and top sides"


@pytest.mark.parametrize("inner_bare, outer_bare, passes", [("left", None, True), (None, "left", True), ("left", "top", False)])
def test_either_of_two_nested_rings_may_tie_the_devices(tmp_path, inner_bare, outer_bare, passes):
    drawing = Drawing()
    drawing.nmos(LEFT)
    drawing.nmos(RIGHT)
    drawing.ring(AROUND_BOTH, bare=inner_bare)
    drawing.ring((-3.0, -3.0, 6.0, 3.65), bare=outer_bare)
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    if passes:
        assert found == []
    else:
        assert len(found) == 4
        assert sum(line.endswith("no contacts on its left side") for line in found) == 2
        assert sum(line.endswith("no contacts on its top side") for line in found) == 2


# can't run

def test_a_missing_garbled_or_cut_gds_cannot_be_checked(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        ring.check(tmp_path / "none.gds", "cross_pair", KIT)
    (tmp_path / "garbled.gds").write_text("not a GDS\n")
    with pytest.raises(CheckError, match="can't be read"):
        ring.check(tmp_path / "garbled.gds", "cross_pair", KIT)
    whole = gds(tmp_path, pair()).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(CheckError, match="can't be read"):
        ring.check(tmp_path / "cut.gds", "cross_pair", KIT)


def test_a_gds_without_the_cell_cannot_be_checked(tmp_path):
    drawing = Drawing("other")
    drawing.nmos(LEFT)
    with pytest.raises(CheckError, match=r"has no cell cross_pair \(top cells: other\)"):
        ring.check(gds(tmp_path, drawing), "cross_pair", KIT)


def test_a_cell_without_device_diffusion_cannot_be_checked(tmp_path):
    drawing = Drawing()
    drawing.ring(AROUND_BOTH)
    drawing.add("poly", box(0.0, 0.0, 0.15, 1.0))
    with pytest.raises(CheckError, match=r"unreadable layer diff \(65/20\)"):
        ring.check(gds(tmp_path / "none", drawing), "cross_pair", KIT)

    # diffusion that no poly crosses is not a device
    drawing.add("diff", box(1.0, 0.0, 2.0, 0.5))
    with pytest.raises(CheckError, match=r"no transistor diffusion \(diff crossed by poly\)"):
        ring.check(gds(tmp_path / "bare", drawing), "cross_pair", KIT)


def test_a_layer_the_kit_does_not_name_is_unreadable(tmp_path):
    layout, cell = read_cell(gds(tmp_path, pair()), "cross_pair")
    partial = types.SimpleNamespace(NAME="nokit", LAYERS={name: layer for name, layer in KIT.LAYERS.items() if name != "met1"})
    with pytest.raises(CheckError, match="unreadable layer met1: kit nokit names no such layer"):
        region(layout, cell, partial, "met1")
    assert region(layout, cell, KIT, "nwell", needed=False).is_empty()
    with pytest.raises(CheckError, match=r"unreadable layer nwell \(64/20\)"):
        region(layout, cell, KIT, "nwell")


# command line

def test_the_command_prints_ok_or_the_places_and_exits_accordingly(tmp_path, capsys):
    gds(tmp_path / "good", pair())
    assert main(["ring", "--kit", "sky130", "--root", str(tmp_path / "good")]) == 0
    assert capsys.readouterr().out == "check-ring: cross_pair: ok (2 diffusions inside one closed ring)\n"

    gds(tmp_path / "open", pair(gap="left"))
    assert main(["ring", "--kit", "sky130", "--root", str(tmp_path / "open"), "cross_pair"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"check-ring: cross_pair: guard ring does not enclose the diffusion at {LEFT_PLACE}: no closed tap ring around it",
                   f"check-ring: cross_pair: guard ring does not enclose the diffusion at {RIGHT_PLACE}: no closed tap ring around it"]


def test_the_command_cannot_run_without_a_kit_or_a_readable_cell(tmp_path, capsys):
    gds(tmp_path, pair())
    assert main(["ring", "--kit", "nokit", "--root", str(tmp_path)]) == 2
    assert "check-ring: unknown kit 'nokit'" in capsys.readouterr().err

    assert main(["ring", "--kit", "sky130", "--root", str(tmp_path / "empty")]) == 2
    error = capsys.readouterr().err
    assert "check-ring: cross_pair: can't run:" in error and "cross_pair.gds is missing" in error

    (tmp_path / "build/sky130/gds/garbled.gds").write_text("GDS?")
    assert main(["ring", "--kit", "sky130", "--root", str(tmp_path), "garbled"]) == 2
    assert "check-ring: garbled: can't run:" in capsys.readouterr().err


def test_a_check_that_crashes_cannot_run(tmp_path, capsys, monkeypatch):
    def crash(path, name, kit):
        raise ZeroDivisionError("division by zero")

    gds(tmp_path, pair())
    monkeypatch.setitem(CHECKS, "ring", (crash, registry.PAIR, "diffusion", ring.OK))
    assert main(["ring", "--kit", "sky130", "--root", str(tmp_path)]) == 2
    assert "check-ring: cross_pair: can't run: the check crashed (ZeroDivisionError: division by zero)" in capsys.readouterr().err


@pytest.mark.parametrize("cells", [["open", "absent"], ["absent", "open"]])
def test_a_cell_that_cannot_run_outranks_a_finding_in_either_order(tmp_path, capsys, cells):
    gds(tmp_path, pair(gap="top", name="open"), name="open")
    assert main(["ring", "--kit", "sky130", "--root", str(tmp_path), *cells]) == 2
    captured = capsys.readouterr()
    assert "check-ring: open: guard ring does not enclose" in captured.out
    assert "check-ring: absent: can't run:" in captured.err


def test_the_module_runs_as_a_command(tmp_path, root):
    gds(tmp_path / "good", pair())
    gds(tmp_path / "bad", pair(ring_holes=((-1.0, -1.0, 1.5, 1.65),)))
    command = [sys.executable, "-m", "arlo_bank.checks", "ring", "--kit"]
    done = subprocess.run([*command, "sky130", "--root", str(tmp_path / "good")], cwd=root, capture_output=True, text=True, timeout=120)
    assert (done.returncode, done.stdout) == (0, "check-ring: cross_pair: ok (2 diffusions inside one closed ring)\n")
    done = subprocess.run([*command, "sky130", "--root", str(tmp_path / "bad")], cwd=root, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stdout == f"check-ring: cross_pair: guard ring does not enclose the diffusion at {RIGHT_PLACE}: no closed tap ring around it\n"
    done = subprocess.run([*command, "nokit", "--root", str(tmp_path / "good")], cwd=root, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr
