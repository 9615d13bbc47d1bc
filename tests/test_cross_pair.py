import klayout.db as db
import pytest

from arlo_bank import sizing, kits
from arlo_bank.layout import Box
from arlo_bank.primitives import SizeError
from arlo_bank.primitives.cross_pair import cross_pair, finger_order, stripe_nets
from arlo_bank.primitives.tap import guard_ring

KIT = kits.get("sky130")
KITS = ("sky130", "sg13g2")


def sizes(root, kit="sky130"):
    return sizing.load_design(kit, root)["cross_pair"]


def centroid(order, device):
    places = [k for k, name in enumerate(order) if name == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_both_devices_share_one_centroid_between_end_dummies(fingers):
    order = finger_order(fingers)
    assert order[0] == order[-1] == "dummy" and order.count("dummy") == 2
    assert order.count("A") == order.count("B") == fingers
    assert centroid(order, "A") == centroid(order, "B") == (len(order) - 1) / 2


def test_stripes_alternate_tail_and_drain():
    nets = stripe_nets(finger_order(4))
    assert nets == ["TAIL", "TAIL", "P", "TAIL", "N", "TAIL", "N", "TAIL", "P", "TAIL", "TAIL"]
    # each active finger has TAIL on one side and its own drain on the other
    order = finger_order(4)
    for k, device in enumerate(order):
        sides = {nets[k], nets[k + 1]}
        assert sides == ({"TAIL"} if device == "dummy" else {"TAIL", {"A": "P", "B": "N"}[device]})


def test_pair_refuses_missing_and_bad_sizes(root):
    good = sizes(root)
    with pytest.raises(SizeError, match="lacks bias_l"):
        cross_pair(KIT, {key: value for key, value in good.items() if key != "bias_l"})
    with pytest.raises(SizeError, match="multiple of 4"):
        cross_pair(KIT, good | {"fingers": 6})
    with pytest.raises(SizeError, match="straps"):
        cross_pair(KIT, good | {"finger_w": 3.5})
    with pytest.raises(SizeError, match="needs w"):
        cross_pair(KIT, good | {"finger_l": 0.145})
    with pytest.raises(SizeError, match="plate is"):
        cross_pair(KIT, good | {"coupling_side": 31.0})


def test_pair_netlist_is_the_intended_circuit(root):
    table = sizes(root)
    pair = cross_pair(KIT, table)
    text = pair.circuit.spice()
    assert ".subckt cross_pair P N TAIL VG VSS" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XMA"][1:5] == ["P", "GA", "TAIL", "VSS"] and lines["XMB"][1:5] == ["N", "GB", "TAIL", "VSS"]
    assert lines["XCA"][1:3] == ["GA", "N"] and lines["XCB"][1:3] == ["GB", "P"]
    assert lines["XRA"][1:3] == ["GA", "VG"] and lines["XRB"][1:3] == ["GB", "VG"]
    assert lines["XMD"][1:5] == ["TAIL", "TAIL", "TAIL", "VSS"]
    assert f"w={table['finger_w'] * table['fingers']:g}" in lines["XMA"] and f"nf={table['fingers']}" in lines["XMA"]


def test_sg13g2_pair_netlist_has_fingers_as_ng_and_bias_strings_in_series(root):
    table = sizes(root, "sg13g2")
    pair = cross_pair(kits.get("sg13g2"), table)
    lines = {line.split()[0]: line.split() for line in pair.circuit.spice().splitlines() if line.startswith("X")}
    width = round(table["finger_w"] * table["fingers"], 6)
    assert lines["XMA"][1:6] == ["P", "GA", "TAIL", "VSS", "sg13_lv_nmos"] and f"w={width:g}u" in lines["XMA"]
    assert f"ng={table['fingers']}" in lines["XMA"] and not any(word.startswith("ad=") for word in lines["XMA"])
    segments = table["bias_segments"]
    for end, gate in (("RA", "GA"), ("RB", "GB")):
        chain = [lines[f"X{end}{k}"] for k in range(segments)]
        assert chain[0][1] == gate and chain[-1][2] == "VG"
        assert all(first[2] == second[1] for first, second in zip(chain, chain[1:]))
        assert all(line[4] == "rppd" and f"l={table['bias_l']:g}u" in line for line in chain)


@pytest.mark.parametrize("kit_name", KITS)
def test_pair_gates_cross_the_diffusion_once_each(root, kit_name):
    table = sizes(root, kit_name)
    pair = cross_pair(kits.get(kit_name), table)
    gates = (pair.drawing.region("poly") & pair.drawing.region("diff")).merged()
    assert gates.count() == 2 * table["fingers"] + 2


def test_an_even_bias_string_is_refused(root):
    with pytest.raises(SizeError, match="bias_segments must be odd"):
        cross_pair(kits.get("sg13g2"), sizes(root, "sg13g2") | {"bias_segments": 4})


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_is_closed_and_contacted_on_every_side(kit_name):
    kit = kits.get(kit_name)
    ring = guard_ring(kit, Box(0, 0, 4.0, 3.0))
    tap = ring.drawing.region("tap").merged()
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    hole = db.Region(db.Box(0, 0, 4000, 3000))
    assert (hole & tap).is_empty()
    metal = ring.drawing.region("met1").merged()
    assert next(metal.each()).holes() == 1
    contacts = ring.drawing.region(kit.TAP_CUT["layer"])
    for side in ("left", "right", "top", "bottom"):
        box = ring.terminals[side][0][1]
        assert not (contacts & db.Region(db.Box(*(round(v * 1000) for v in (box.x0, box.y0, box.x1, box.y1))))).is_empty(), side


@pytest.mark.parametrize("inner, width, words", [
    (Box(0, 0, 4.0, 0.4), 0.6, "too small"),
    (Box(0, 0, 4.0, 3.002), 0.6, "grid"),
    (Box(0, 0, 4.0, 3.0), 0.25, "can't hold"),
    (Box(0, 0, 4.0, 3.0), 0.0, "positive"),
])
def test_ring_refuses_what_it_cannot_draw(inner, width, words):
    with pytest.raises(SizeError, match=words):
        guard_ring(KIT, inner, width)
