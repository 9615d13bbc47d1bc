import functools
import subprocess
import sys

import klayout.db as db
import pytest

from arlo_bank import kits
from arlo_bank.checks import CheckError, ring
from arlo_bank.checks.__main__ import main
import ring_sketch
from ring_sketch import AROUND_BOTH, LEFT, LEFT_PLACE, RIGHT, RIGHT_PLACE, box, gds, lines

KIT = kits.get("sg13g2")
RING_PLACE = "(-1.400, -1.400; 4.400, 2.050) um"
NO_RING = "no closed tap ring around it"
NOT_SUBSTRATE = "its tap ring is not a p+ substrate tap (psdm over it, outside nwell)"
CUT = ring_sketch.GEOMETRY["sg13g2"]["cut"]

Drawing = functools.partial(ring_sketch.Drawing, "sg13g2")
pair = functools.partial(ring_sketch.pair, "sg13g2")


def at(place, detail):
    return f"cross_pair: guard ring does not enclose the diffusion at {place}: {detail}"


def test_the_kit_draws_devices_and_taps_on_one_layer():
    assert KIT.LAYERS["diff"] == KIT.LAYERS["tap"]
    assert KIT.TAP_CUT["layer"] == "cont" and KIT.TAP_CUT["size"] == CUT


# enclosure

def test_a_closed_tied_ring_around_both_devices_passes(tmp_path):
    result = ring.check(gds(tmp_path, pair()), "cross_pair", KIT)
    assert (result.checked, result.findings) == (2, [])


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_a_gap_one_contact_wide_opens_the_ring(tmp_path, side):
    found = lines(ring.check(gds(tmp_path, pair(gap=side)), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NO_RING), at(RIGHT_PLACE, NO_RING)]


def test_no_ring_fails_at_each_device(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=())), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NO_RING), at(RIGHT_PLACE, NO_RING)]


@pytest.mark.parametrize("hole, inside, outside", [((-1.0, -1.0, 1.5, 1.65), LEFT_PLACE, RIGHT_PLACE),
                                                   ((1.5, -1.0, 4.0, 1.65), RIGHT_PLACE, LEFT_PLACE)],
                         ids=["left", "right"])
def test_a_ring_around_one_device_names_the_other(tmp_path, hole, inside, outside):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=(hole,))), "cross_pair", KIT))
    assert found == [at(outside, NO_RING)]


def test_a_ring_elsewhere_that_encloses_nothing_fails(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(ring_holes=((10.0, 10.0, 12.0, 12.0),))), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NO_RING), at(RIGHT_PLACE, NO_RING)]


# p+ substrate tap

def test_a_ring_without_its_psd_is_not_a_substrate_tap(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(implant=None)), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NOT_SUBSTRATE), at(RIGHT_PLACE, NOT_SUBSTRATE)]


def test_a_ring_in_nwell_is_not_a_substrate_tap(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(well=True)), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NOT_SUBSTRATE), at(RIGHT_PLACE, NOT_SUBSTRATE)]


@pytest.mark.parametrize("reach, passes", [(-1.005, True), (-1.0, False)])
def test_psd_cut_across_the_whole_ring_opens_it(tmp_path, reach, passes):
    # pSD cut across the left bar (x -1.4 to -1.0) from outside to reach
    drawing = pair(implant=None)
    over = db.Region(box(-1.43, -1.43, 4.43, 2.08)) - db.Region(box(-0.97, -0.97, 3.97, 1.62))
    drawing.add("psdm", over - db.Region(box(-1.5, 0.2, reach, 0.36)))
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    assert found == ([] if passes else [at(LEFT_PLACE, NOT_SUBSTRATE), at(RIGHT_PLACE, NOT_SUBSTRATE)])


@pytest.mark.parametrize("reach, passes", [(4.005, True), (4.0, False)])
def test_nwell_across_the_whole_ring_opens_it(tmp_path, reach, passes):
    # nwell across the right bar (x 4.0 to 4.4) from outside to reach
    drawing = pair()
    drawing.add("nwell", box(reach, 0.2, 6.0, 0.36))
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    assert found == ([] if passes else [at(LEFT_PLACE, NOT_SUBSTRATE), at(RIGHT_PLACE, NOT_SUBSTRATE)])


# devices and rings on one layer

def test_a_device_butted_to_the_ring_is_inside_it(tmp_path):
    # Activ merges with the ring's, and the pSD's edge parts them
    drawing = Drawing()
    drawing.nmos((-1.0, 0.0, 1.0, 0.65))
    drawing.nmos(RIGHT)
    drawing.ring(AROUND_BOTH)
    result = ring.check(gds(tmp_path, drawing), "cross_pair", KIT)
    assert (result.checked, result.findings) == (2, [])


def test_a_ring_crossed_by_poly_is_a_device_and_no_ring(tmp_path):
    drawing = pair()
    drawing.add("poly", box(-1.6, 0.2, 0.5, 0.33))
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    assert found == [at(RING_PLACE, NO_RING), at(LEFT_PLACE, NO_RING), at(RIGHT_PLACE, NO_RING)]


@pytest.mark.parametrize("implant", [False, True], ids=["n_plus", "p_plus"])
def test_device_activ_around_a_device_is_no_ring(tmp_path, implant):
    drawing = Drawing()
    drawing.nmos(LEFT)
    annulus = db.Region(box(-1.0, -1.0, 2.0, 1.65)) - db.Region(box(-0.5, -0.5, 1.5, 1.15))
    drawing.add("diff", annulus)
    drawing.add("poly", box(1.6, -1.2, 1.73, 1.85))
    if implant:
        drawing.add("psdm", annulus.sized(30))
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    assert found == [at("(-1.000, -1.000; 2.000, 1.650) um", NO_RING), at(LEFT_PLACE, NO_RING)]


# ties

def test_a_ring_with_its_metal_1_cut_fails(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(metal_gap="top")), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, "its metal 1 is open"), at(RIGHT_PLACE, "its metal 1 is open")]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_a_ring_without_contacts_on_one_side_fails(tmp_path, side):
    found = lines(ring.check(gds(tmp_path, pair(bare=side)), "cross_pair", KIT))
    detail = f"the tap ring at {RING_PLACE} has no contacts on its {side} side"
    assert found == [at(LEFT_PLACE, detail), at(RIGHT_PLACE, detail)]


def test_only_the_kits_contact_layer_ties_the_ring(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(cut_layer="via")), "cross_pair", KIT))
    detail = f"the tap ring at {RING_PLACE} has no contacts on its left, bottom, right and top sides"
    assert found == [at(LEFT_PLACE, detail), at(RIGHT_PLACE, detail)]


@pytest.mark.parametrize("inner_bare, outer_bare, passes", [("left", None, True), (None, "left", True), ("left", "top", False)])
def test_either_of_two_nested_rings_may_tie_the_devices(tmp_path, inner_bare, outer_bare, passes):
    drawing = pair(bare=inner_bare)
    drawing.ring((-3.0, -3.0, 6.0, 3.65), bare=outer_bare)
    found = lines(ring.check(gds(tmp_path, drawing), "cross_pair", KIT))
    if passes:
        assert found == []
    else:
        assert len(found) == 4
        assert sum(line.endswith("no contacts on its left side") for line in found) == 2
        assert sum(line.endswith("no contacts on its top side") for line in found) == 2


# can't run

def test_a_missing_or_garbled_gds_cannot_be_checked(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        ring.check(tmp_path / "none.gds", "cross_pair", KIT)
    (tmp_path / "garbled.gds").write_text("not a GDS\n")
    with pytest.raises(CheckError, match="can't be read"):
        ring.check(tmp_path / "garbled.gds", "cross_pair", KIT)
    whole = gds(tmp_path, pair()).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(CheckError, match="can't be read"):
        ring.check(tmp_path / "cut.gds", "cross_pair", KIT)


def test_a_cell_whose_activ_is_all_tap_cannot_be_checked(tmp_path):
    drawing = Drawing()
    drawing.ring(AROUND_BOTH)
    drawing.add("poly", box(0.0, 0.0, 0.13, 1.0))
    with pytest.raises(CheckError, match=r"no transistor diffusion \(diff crossed by poly\)"):
        ring.check(gds(tmp_path, drawing), "cross_pair", KIT)


# command line

def test_the_command_prints_ok_or_the_places_and_exits_accordingly(tmp_path, capsys):
    gds(tmp_path / "good", pair())
    assert main(["ring", "--kit", "sg13g2", "--root", str(tmp_path / "good")]) == 0
    assert capsys.readouterr().out == "check-ring: cross_pair: ok (2 diffusions inside one closed ring)\n"

    gds(tmp_path / "open", pair(gap="left"))
    assert main(["ring", "--kit", "sg13g2", "--root", str(tmp_path / "open"), "cross_pair"]) == 1
    assert capsys.readouterr().out.splitlines() == [f"check-ring: {at(LEFT_PLACE, NO_RING)}",
                                                    f"check-ring: {at(RIGHT_PLACE, NO_RING)}"]

    assert main(["ring", "--kit", "sg13g2", "--root", str(tmp_path / "empty")]) == 2
    assert "check-ring: cross_pair: can't run:" in capsys.readouterr().err


def test_the_module_runs_as_a_command(tmp_path, root):
    gds(tmp_path / "good", pair())
    gds(tmp_path / "bad", pair(implant=None))
    command = [sys.executable, "-m", "arlo_bank.checks", "ring", "--kit", "sg13g2", "--root"]
    done = subprocess.run([*command, str(tmp_path / "good")], cwd=root, capture_output=True, text=True, timeout=120)
    assert (done.returncode, done.stdout) == (0, "check-ring: cross_pair: ok (2 diffusions inside one closed ring)\n")
    done = subprocess.run([*command, str(tmp_path / "bad")], cwd=root, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stdout.count("guard ring does not enclose") == 2
