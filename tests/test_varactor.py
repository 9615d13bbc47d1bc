import pytest

from arlo_bank import sizing, kits
from arlo_bank.primitives import SizeError
from arlo_bank.primitives.varactor import varactor, varactor_cell

KIT = kits.get("sky130")


def sizes(root):
    return sizing.load_design("sky130", root)["varactor"]


def dbu(um):
    return round(um * 1000)


def region(primitive, layer):
    return primitive.drawing.region(layer).merged()


@pytest.mark.parametrize("maker, words", [
    (lambda: varactor(KIT, 5.0, 0.15, 4, 1), "varac.1"),
    (lambda: varactor(KIT, 0.95, 0.3, 4, 1), "varac.2"),
    (lambda: varactor(KIT, 5.0, 0.302, 4, 1), "grid"),
    (lambda: varactor(KIT, 5.0, 0.3, 0, 1), "whole number"),
    (lambda: varactor(KIT, 5.0, 0.3, 4, 0), "whole number"),
])
def test_bad_varactor_sizes_are_clear_errors(maker, words):
    with pytest.raises(SizeError, match=words):
        maker()


def test_cell_refuses_missing_and_bad_sizes(root):
    good = sizes(root)
    with pytest.raises(SizeError, match="lacks bias_l"):
        varactor_cell(KIT, {key: value for key, value in good.items() if key != "bias_l"})
    with pytest.raises(SizeError, match="plate is"):
        varactor_cell(KIT, good | {"coupling_side": 31.0})
    with pytest.raises(SizeError, match="positive"):
        varactor_cell(KIT, good | {"bias_l": 0.0})


def test_the_varactor_at_its_smallest_rules(root):
    """Each channel lies exactly varac.4 from the contacts beside it, and the well covers its poly by varac.5."""
    array = varactor(KIT, 1.0, 0.18, 3, 2)
    channels = region(array, "poly") & region(array, "tap")
    assert channels.count() == 6
    contacts = region(array, "licon") & region(array, "tap")
    assert channels.separation_check(contacts, dbu(KIT.rule("varac.4"))).count() == 0
    assert channels.separation_check(contacts, dbu(KIT.rule("varac.4") + 0.005)).count() > 0
    poly = region(array, "poly")
    assert region(array, "nwell").enclosing_check(poly, dbu(KIT.rule("varac.5"))).count() == 0
    assert region(array, "nwell").enclosing_check(poly, dbu(KIT.rule("varac.5") + 0.005)).count() > 0
    assert region(array, "nwell").enclosing_check(region(array, "tap"), dbu(KIT.rule("difftap.10"))).count() == 0


def test_cell_netlist_and_labels(root):
    cell = varactor_cell(KIT, sizes(root))
    s = sizes(root)
    assert cell.circuit.ports == ["TANK", "VTUNE", "VBIAS", "VSS"]
    lines = {device.name: device for device in cell.circuit.devices}
    assert lines["CV"].nets == ["VARG", "VTUNE", "VSS"]
    assert lines["CV"].params == {"w": s["finger_w"], "l": s["finger_l"], "m": s["fingers"] * s["rows"]}
    assert lines["CC"].nets == ["VARG", "TANK"] and lines["CC"].params["m"] == s["coupling_columns"] * s["coupling_rows"]
    assert lines["RB"].nets == ["VARG", "VBIAS", "VSS"]
    layout = cell.drawing.layout
    texts = {shape.text.string for index in layout.layer_indexes() for shape in cell.drawing.cell.shapes(index).each()
             if shape.is_text()}
    assert texts == {"TANK", "VTUNE", "VBIAS", "VSS", "VARG"}
