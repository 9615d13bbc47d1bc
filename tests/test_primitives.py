import subprocess

import pytest

from arlo_bank import sizing, kits
from arlo_bank.layout import LayoutError
from arlo_bank.primitives import SizeError
from arlo_bank.primitives.band_unit import band_unit
from arlo_bank.primitives.mim import mim
from arlo_bank.primitives.mos import mos
from arlo_bank.primitives.resistor import resistor
from conftest import need

KIT = kits.get("sky130")


def sizes(root):
    return sizing.load_design("sky130", root)["band_unit"]


@pytest.mark.parametrize("maker", [
    lambda: mos(KIT, 0.0, 0.15),
    lambda: mos(KIT, -1.0, 0.15),
    lambda: mos(KIT, 1.0, 0.152),  # off the 5 nm grid
    lambda: mos(KIT, 0.3, 0.15),  # under the kit's least width
    lambda: mos(KIT, 1.0, 0.15, 0),
    lambda: mim(KIT, 26.0, 0.0),
    lambda: mim(KIT, 31.0, 26.0),  # over the kit's largest plate
    lambda: mim(KIT, 26.0, 26.001),
    lambda: resistor(KIT, 17.0, 4, w=0.5),  # no such res_xhigh_po width
    lambda: resistor(KIT, -17.0, 4),
])
def test_bad_sizes_are_clear_errors(maker):
    with pytest.raises((SizeError, LayoutError), match=r"positive|grid|least|needs|plate is|widths|whole number"):
        maker()


def test_band_unit_refuses_odd_and_missing_sizes(root):
    good = sizes(root)
    with pytest.raises(SizeError, match="switch_nf must be even"):
        band_unit(KIT, good | {"switch_nf": 7})
    with pytest.raises(SizeError, match="lacks mim_side"):
        band_unit(KIT, {key: value for key, value in good.items() if key != "mim_side"})
    with pytest.raises(SizeError, match="positive"):
        band_unit(KIT, good | {"mim_side": -26.0})


def conducting(circuit, bit_high):
    """Nets joined by DC paths: resistors always, a MOS channel where its gate is B and B is high."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for device in circuit.devices:
        if "res_" in device.model:
            parent[find(device.nets[0])] = find(device.nets[1])
        elif "fet" in device.model and device.nets[1] == "B" and bit_high:
            parent[find(device.nets[0])] = find(device.nets[2])
    return find


def test_band_unit_switch_nodes_have_dc_paths(root):
    """Off: SWA and SWB reach VOFF and not VSS; on: they reach VSS (design review DR5)."""
    circuit = band_unit(KIT, sizes(root)).circuit
    off, on = conducting(circuit, False), conducting(circuit, True)
    for node in ("SWA", "SWB"):
        assert off(node) == off("VOFF") and off(node) != off("VSS")
        assert on(node) == on("VSS")
    assert {"P", "N", "B", "VOFF", "VSS"} == set(circuit.ports)
    models = sorted(device.model for device in circuit.devices)
    assert models.count(KIT.MIM) == 2 and models.count(KIT.NFET) == 3


def test_band_unit_switch_nodes_settle_in_ngspice(root, tmp_path):
    """The same, by an operating point of the committed schematic at tt: VOFF when off, VSS when on."""
    need("ngspice")
    params = tmp_path / "sizing.spice"
    params.write_text(sizing.sizing_spice(sizing.load_design("sky130", root), "test"))
    deck = tmp_path / "dc.sp"
    deck.write_text(f"""* switch nodes' DC levels
.lib {KIT.MODELS.replace('$PDK_ROOT', __import__('os').environ['PDK_ROOT'])} tt
.include {root}/cells/sky130/band_unit.spice
.param vdd=1.8
.include {params}
Vvss vss 0 0
Vvoff voff 0 {{voff_ratio*vdd}}
Vb b 0 0
Xdut p n b voff vss band_unit
Rp p 0 1e9
Rn n 0 1e9
.control
set num_threads=1
op
echo "off_swa $&v(xdut.swa) off_swb $&v(xdut.swb)"
alter vb dc=1.8
op
echo "on_swa $&v(xdut.swa) on_swb $&v(xdut.swb)"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    words = done.stdout.split()
    values = {words[i]: float(words[i + 1]) for i in range(len(words) - 1) if words[i].startswith(("off_", "on_"))}
    assert set(values) == {"off_swa", "off_swb", "on_swa", "on_swb"}, done.stdout[-2000:]
    voff = 0.6 * 1.8
    assert abs(values["off_swa"] - voff) < 0.01 and abs(values["off_swb"] - voff) < 0.01
    assert abs(values["on_swa"]) < 0.01 and abs(values["on_swb"]) < 0.01
