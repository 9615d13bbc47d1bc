import subprocess
import sys

import klayout.db as db
import pytest

from arlo_bank import kits
from arlo_bank.checks import CheckError, ring
from arlo_bank.checks.__main__ import main

KIT = kits.get("sg13g2")
LEFT = (0.0, 0.0, 1.0, 0.65)
RIGHT = (2.0, 0.0, 3.0, 0.65)
AROUND_BOTH = (-1.0, -1.0, 4.0, 1.65)
LEFT_PLACE = "(0.000, 0.000; 1.000, 0.650) um"
RIGHT_PLACE = "(2.000, 0.000; 3.000, 0.650) um"
RING_PLACE = "(-1.400, -1.400; 4.400, 2.050) um"
NO_RING = "no closed tap ring around it"
NOT_SUBSTRATE = "its tap ring is not a p+ substrate tap (psdm over it, outside nwell)"

# contacts 0.16 at a pitch of 0.36, 0.07 inside Activ; pSD 0.03 over Activ
CUT, PITCH, CUT_ENCLOSURE = 0.16, 0.36, 0.07
IMPLANT_OVER = KIT.TAP_IMPLANT[1]


def units(*values):
    return [round(value * 1000) for value in values]


def box(x0, y0, x1, y1):
    return db.Box(*units(x0, y0, x1, y1))


class Drawing:
    def __init__(self, name="cross_pair"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shapes, cell=None):
        target = (cell or self.cell).shapes(self.layout.layer(*KIT.LAYERS[layer]))
        target.insert(shapes if isinstance(shapes, db.Region) else db.Region(shapes))

    def nmos(self, diffusion, cell=None):
        """Activ crossed by GatPoly. SG13G2's NMOS has no implant layer of its own: no pSD is n+."""
        x0, y0, x1, y1 = diffusion
        middle = (x0 + x1) / 2
        self.add("diff", box(*diffusion), cell)
        self.add("poly", box(middle - 0.065, y0 - 0.18, middle + 0.065, y1 + 0.18), cell)

    def ring(self, hole, width=0.4, gap=None, metal_gap=None, bare=None, implant=True, well=False, cut_layer="cont"):
        """Four Activ bars around hole with Cont along each side, pSD and Metal1 over. gap cuts the Activ, Cont
        and Metal1 of one side one contact wide; metal_gap cuts Metal1 alone; bare leaves one side without
        contacts."""
        x0, y0, x1, y1 = hole
        bars = {"left": box(x0 - width, y0, x0, y1), "right": box(x1, y0, x1 + width, y1),
                "bottom": box(x0 - width, y0 - width, x1 + width, y0), "top": box(x0 - width, y1, x1 + width, y1 + width)}
        tap = db.Region()
        for bar in bars.values():
            tap.insert(bar)
        tap.merge()

        # contacts along each bar's centre line
        size, pitch, end = units(CUT, PITCH, CUT_ENCLOSURE)
        contacts = db.Region()
        for side, bar in bars.items():
            if side == bare:
                continue
            along_x = side in ("bottom", "top")
            start, stop = (bar.left, bar.right) if along_x else (bar.bottom, bar.top)
            centre = bar.center().y if along_x else bar.center().x
            for position in range(start + end, stop - end - size + 1, pitch):
                contacts.insert(db.Box(position, centre - size // 2, position + size, centre + size // 2) if along_x
                                else db.Box(centre - size // 2, position, centre + size // 2, position + size))

        def cut(side):
            bar = bars[side]
            half = units(CUT / 2)[0]
            middle = bar.center()
            if side in ("bottom", "top"):
                return db.Region(db.Box(middle.x - half, bar.bottom - 10, middle.x + half, bar.top + 10))
            return db.Region(db.Box(bar.left - 10, middle.y - half, bar.right + 10, middle.y + half))

        opening = cut(gap) if gap else db.Region()
        metal_opening = cut(metal_gap) if metal_gap else db.Region()
        self.add("tap", tap - opening)
        self.add(cut_layer, contacts - opening)
        self.add("met1", tap - opening - metal_opening)
        if implant:
            self.add("psdm", tap.sized(units(IMPLANT_OVER)[0]))
        if well:
            self.add("nwell", tap.sized(units(0.31)[0]))

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def pair(ring_holes=(AROUND_BOTH,), name="cross_pair", **options):
    drawing = Drawing(name)
    drawing.nmos(LEFT)
    drawing.nmos(RIGHT)
    for hole in ring_holes:
        drawing.ring(hole, **options)
    return drawing


def gds(tmp_path, drawing, name="cross_pair"):
    return drawing.save(tmp_path / "build" / "sg13g2" / "gds" / f"{name}.gds")


def lines(result):
    return [str(finding) for finding in result.findings]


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
    found = lines(ring.check(gds(tmp_path, pair(implant=False)), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NOT_SUBSTRATE), at(RIGHT_PLACE, NOT_SUBSTRATE)]


def test_a_ring_in_nwell_is_not_a_substrate_tap(tmp_path):
    found = lines(ring.check(gds(tmp_path, pair(well=True)), "cross_pair", KIT))
    assert found == [at(LEFT_PLACE, NOT_SUBSTRATE), at(RIGHT_PLACE, NOT_SUBSTRATE)]


@pytest.mark.parametrize("reach, passes", [(-1.005, True), (-1.0, False)])
def test_psd_cut_across_the_whole_ring_opens_it(tmp_path, reach, passes):
    # pSD cut across the left bar (x -1.4 to -1.0) from outside to reach
    drawing = pair(implant=False)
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
    gds(tmp_path / "bad", pair(implant=False))
    command = [sys.executable, "-m", "arlo_bank.checks", "ring", "--kit", "sg13g2", "--root"]
    done = subprocess.run([*command, str(tmp_path / "good")], cwd=root, capture_output=True, text=True, timeout=120)
    assert (done.returncode, done.stdout) == (0, "check-ring: cross_pair: ok (2 diffusions inside one closed ring)\n")
    done = subprocess.run([*command, str(tmp_path / "bad")], cwd=root, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stdout.count("guard ring does not enclose") == 2
