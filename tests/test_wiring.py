import pytest

from arlo_bank.measure.wiring import WiringError, coupling, net_of

NETLIST = """* cell, extracted by Magic
.subckt cell P N VSS
X0 swa__label3xt12 P__label5xt0 sky130_fd_pr__cap_mim_m3_1 l=26 w=26
Rw0 P P__label5xt0 0.02
Rw1 P__label5xn1 P__label5xt0 0.5
Cw0 P__label5xt0 VSS 10f
Cw1 P__label5xn1 VSS 2e-15
Cw2 P N__label6xt0 3e-15
Cw3 P__label5xn1 swa__label3xt12
+ 4e-15
Cw4 P P__label5xn1 100e-15
Cw5 N__label6xt0 VSS 7e-15
.ends cell
.subckt other P
Cw0 P VSS 1
.ends other
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_pieces_summed_per_net(tmp_path):
    assert net_of("P__label5xn1") == net_of("P") == "P"
    assert net_of("xu7_swa__a_20177_12559t0") == "xu7_swa"
    found = coupling(write(tmp_path, NETLIST), "cell", "P")
    # the MIM and the C within P are not wiring
    assert found == pytest.approx({"VSS": 12e-15, "N": 3e-15, "swa": 4e-15})
    assert coupling(write(tmp_path, NETLIST), "cell", "N") == pytest.approx({"P": 3e-15, "VSS": 7e-15})


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("Cw2 P N__label6xt0 3e-15", "Cw2 P N__label6xt0 three"), "has no value"),
    (NETLIST.replace("Cw0 P__label5xt0 VSS 10f", "Cw0 P__label5xt0 10f"), "not an element"),
    (NETLIST.replace("Rw1 P__label5xn1 P__label5xt0", "Rw1 P__label5xn1 N__label6xt0"), "pieces of two nets"),
    (NETLIST.replace(".ends cell", ""), "has no .ends"),
    (NETLIST.replace(".subckt cell", ".subckt lost"), "0 definitions"),
    (NETLIST + NETLIST, "2 definitions"),
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Cw", "+"))), "no C elements"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(WiringError, match=message):
        coupling(write(tmp_path, text), "cell", "P")


def test_missing_file_or_net_fails(tmp_path):
    with pytest.raises(WiringError, match="no such file"):
        coupling(tmp_path / "nothing.spice", "cell", "P")
    with pytest.raises(WiringError, match="touches net B"):
        coupling(write(tmp_path, NETLIST), "cell", "B")
