import ast

import pytest

from arlo_bank import kits, registry
from arlo_bank.sizing import load_design
from conftest import ROOT

KIT = kits.get("sky130")


@pytest.fixture(scope="module")
def built():
    design = load_design("sky130", ROOT)
    return {cell.name: cell.make(KIT, design) for cell in registry.cells("sky130")}


def test_sky130_cells():
    assert registry.names("sky130") == ("band_unit", "varactor", "cross_pair", "band_array")
    assert registry.merged("sky130") == ("varactor",)
    assert registry.extracted("sky130") == registry.names("sky130")


def test_sg13g2_cells():
    assert registry.names("sg13g2") == ("band_unit", "varactor", "cross_pair", "band_array")
    assert registry.merged("sg13g2") == ()
    assert registry.extracted("sg13g2") == ("band_unit", "varactor", "cross_pair")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_built_cell_has_its_signoff_entry(kit_name):
    config = (ROOT / "signoff" / f"lc_core_{kit_name}.toml").read_text()
    for name in registry.names(kit_name):
        assert f'name = "{name}"' in config and f"build/{kit_name}/gds/{name}.gds" in config


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_pair_cells_are_those_with_two_cross_coupled_devices(kit_name):
    kit, design = kits.get(kit_name), load_design(kit_name, ROOT)
    coupled = set()
    for cell in registry.cells(kit_name):
        devices = {device.name: device.nets for device in cell.make(kit, design).circuit.devices
                   if device.model == kit.NFET}
        if {"MA", "MB"} <= set(devices) and devices["MA"][1] != devices["MB"][1]:
            coupled.add(cell.name)
    assert set(registry.holding(kit_name, registry.PAIR)) == coupled == {"cross_pair"}


def test_poly_resistor_cells_are_those_that_draw_urpm(built):
    drawn = {name for name, cell in built.items() if not cell.drawing.region("urpm").is_empty()}
    assert set(registry.holding("sky130", registry.POLY_RESISTOR)) == drawn


def test_varactor_array_cells_are_those_with_a_varactor_device(built):
    drawn = {name for name, cell in built.items() if any(device.model == KIT.VARACTOR for device in cell.circuit.devices)}
    assert set(registry.holding("sky130", registry.VARACTOR_ARRAY)) == drawn == {"varactor"}


def test_nokit_and_unknown_names_are_clear_errors():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        registry.cells("nokit")
    with pytest.raises(kits.KitError, match="builds no cell 'lc_core'"):
        registry.cell("sky130", "lc_core")
    with pytest.raises(ValueError, match="no such part"):
        registry.holding("sky130", "inductor")
    with pytest.raises(ValueError, match="no such part"):
        registry.Cell("odd", None, frozenset({"inductor"}))


@pytest.mark.parametrize("package", ["checks", "primitives"])
def test_checks_and_primitives_never_import_the_command_line(package):
    for path in sorted((ROOT / "arlo_bank" / package).glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                module = "." * node.level + (node.module or "")
                names = {alias.name for alias in node.names}
                assert module not in ("..cli", "arlo_bank.cli") and not (module in ("..", "arlo_bank") and "cli" in names), path
            elif isinstance(node, ast.Import):
                assert all(alias.name != "arlo_bank.cli" for alias in node.names), path
