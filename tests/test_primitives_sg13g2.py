import klayout.db as db
import pytest

from arlo_bank import sizing, kits
from arlo_bank.kits import KitError
from arlo_bank.primitives import SizeError
from arlo_bank.primitives.band_unit import band_unit
from arlo_bank.primitives.mim import mim
from arlo_bank.primitives.mos import mos
from arlo_bank.primitives.resistor import resistor
from arlo_bank.primitives.varactor import varactor_cell

KIT = kits.get("sg13g2")


def sizes(root):
    return sizing.load_design("sg13g2", root)["band_unit"]


@pytest.mark.parametrize("maker, message", [
    (lambda: mos(KIT, 1.0, 0.12), "needs w >= 0.15 and l >= 0.13"),
    (lambda: mos(KIT, 0.1, 0.13), "needs w >= 0.15"),
    (lambda: mim(KIT, 1.1, 10.0), "plate is 1.14 to 75"),
    (lambda: mim(KIT, 76.0, 10.0), "plate is 1.14 to 75"),
    (lambda: resistor(KIT, 10.0, 2, w=0.45, pitch=1.2), "at least 0.5 um wide"),
    (lambda: resistor(KIT, 10.0, 2, w=0.5, pitch=0.95), "leaves under 0.5 um"),
])
def test_sizes_past_the_kits_limits_fail(maker, message):
    with pytest.raises(SizeError, match=message):
        maker()


def test_a_segment_under_the_least_length_fails():
    with pytest.raises(KitError, match="at least 0.5 um long"):
        resistor(KIT, 0.45, 2, w=0.5, pitch=1.2)


def test_mos_draws_activ_and_gatpoly_and_names_ng():
    device = mos(KIT, 2.0, 0.13, 4)
    line = device.circuit.devices[0].line()
    assert line == "XM0 D G S B sg13_lv_nmos w=8u l=0.13u ng=4"
    layers = {KIT.LAYERS[name]: name for name in ("diff", "poly", "cont", "met1")}
    drawn = {(info.layer, info.datatype) for info in map(device.drawing.layout.get_info, device.drawing.layout.layer_indexes())
             if not device.drawing.cell.shapes(device.drawing.layout.layer(info)).is_empty()}
    assert set(layers) <= drawn
    # no implant: an NMOS is Activ without pSD
    assert KIT.LAYERS["psdm"] not in drawn


def test_mim_plate_via_and_metals():
    cap = mim(KIT, 10.0, 10.0)
    assert cap.circuit.devices[0].line() == "XC0 TOP BOT cap_cmim w=10u l=10u"
    vias = db.Region(cap.drawing.cell.begin_shapes_rec(cap.drawing.index("vmim")))
    plate = db.Region(cap.drawing.cell.begin_shapes_rec(cap.drawing.index("capm")))
    assert vias.count() > 0 and (vias - plate.sized(-360)).is_empty()  # Mim.d


def test_resistor_is_one_device_a_segment_in_series():
    res = resistor(KIT, 20.0, 4, w=0.5, pitch=1.2)
    lines = [device.line() for device in res.circuit.devices]
    assert lines == ["XR00 R0 R0_1 SUB rppd w=0.5u l=20u", "XR01 R0_1 R0_2 SUB rppd w=0.5u l=20u",
                     "XR02 R0_2 R0_3 SUB rppd w=0.5u l=20u", "XR03 R0_3 R1 SUB rppd w=0.5u l=20u"]


def test_band_unit_holds_its_devices(root):
    unit = band_unit(KIT, sizes(root))
    models = [device.model for device in unit.circuit.devices]
    table = sizes(root)
    assert models.count("cap_cmim") == 2 and models.count("sg13_lv_nmos") == 3
    assert models.count("rppd") == 2 * table["bias_segments"] and table["bias_segments"] >= 8
    assert unit.circuit.ports == ["P", "N", "B", "VOFF", "VSS"]


def test_band_unit_refuses_an_odd_segment_count(root):
    table = sizes(root) | {"bias_segments": 9}
    with pytest.raises(SizeError, match="bias_segments must be even"):
        band_unit(KIT, table)


def varactor_sizes(root):
    return sizing.load_design("sg13g2", root)["varactor"]


def test_varactor_cell_holds_its_devices(root):
    cell = varactor_cell(KIT, varactor_sizes(root))
    lines = [device.line() for device in cell.circuit.devices]
    assert lines == ["XCC VARG TANK cap_cmim w=42.6u l=42.6u m=4",
                     "XCV VTUNE VARG VTUNE VSS sg13_lv_nmos w=1000u l=0.5u ng=200",
                     "XRB0 VARG RB_1 VSS rppd w=0.5u l=20u", "XRB1 RB_1 RB_2 VSS rppd w=0.5u l=20u",
                     "XRB2 RB_2 VBIAS VSS rppd w=0.5u l=20u"]
    assert cell.circuit.ports == ["TANK", "VTUNE", "VBIAS", "VSS"]


def test_varactor_gates_as_drawn(root):
    table = varactor_sizes(root) | {"fingers": 6, "rows": 3}
    drawing = varactor_cell(KIT, table).drawing
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    assert gates.count() == 18
    widths = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())}
    assert widths == {(500, 5000)}
    # no n-well and no implant over the gates: an NMOS in the substrate
    assert (drawing.region("psdm") & gates).is_empty()


@pytest.mark.parametrize("change, message", [
    ({"bias_segments": 2}, "bias_segments must be odd"),
    ({"bias_w": 0.45}, "at least 0.5 um wide"),
    ({"finger_l": 0.12}, "needs w >= 0.15 and l >= 0.13"),
    ({"rows": 0}, "rows must be a whole number"),
])
def test_varactor_refuses_sizes_it_cant_draw(root, change, message):
    with pytest.raises(SizeError, match=message):
        varactor_cell(KIT, varactor_sizes(root) | change)
