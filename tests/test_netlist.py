import pytest

from arlo_bank.netlist import Circuit, Device, NetlistError


def divider():
    top = Circuit("divider", ["IN", "OUT", "VSS"])
    top.add(Device("R1", "sky130_fd_pr__res_xhigh_po_0p35", ["IN", "OUT", "VSS"], {"l": 17.0}, needs=("l",)))
    top.add(Device("R2", "sky130_fd_pr__res_xhigh_po_0p35", ["OUT", "VSS", "VSS"], {"l": 34.5}, needs=("l",)))
    return top


def test_known_circuit_to_known_text():
    assert divider().spice(header="a divider") == (
        "* a divider\n"
        ".subckt divider IN OUT VSS\n"
        "XR1 IN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=17\n"
        "XR2 OUT VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=34.5\n"
        ".ends divider\n")


def test_hierarchy_writes_each_subcircuit_once_lowest_first():
    pair = Circuit("pair", ["A", "B", "VSS"])
    pair.place("D1", divider(), ["A", "M", "VSS"])
    pair.place("D2", divider(), ["M", "B", "VSS"])
    text = pair.spice()
    assert text.count(".subckt divider") == 1
    assert text.index(".subckt divider") < text.index(".subckt pair")
    assert "XD1 A M VSS divider" in text


def test_missing_parameter_fails_clearly():
    top = Circuit("c", ["A", "B"])
    top.add(Device("C1", "sky130_fd_pr__cap_mim_m3_1", ["A", "B"], {"w": 26.0}, needs=("w", "l")))
    with pytest.raises(NetlistError, match="C1 .* lacks the parameter.*l"):
        top.spice()


@pytest.mark.parametrize("value", ["26", float("nan"), True, None])
def test_parameter_that_is_no_number_fails(value):
    top = Circuit("c", ["A", "B"])
    top.add(Device("C1", "sky130_fd_pr__cap_mim_m3_1", ["A", "B"], {"w": value, "l": 26.0}))
    with pytest.raises(NetlistError, match="not a number"):
        top.spice()


def test_wrong_instance_width_and_bad_names_fail():
    top = Circuit("top", ["A"])
    top.place("X1", divider(), ["A", "B"])
    with pytest.raises(NetlistError, match="joins 2 nets to the 3 ports"):
        top.spice()
    bad = Circuit("bad", ["A", "A"])
    bad.add(Device("R1", "m", ["A", "A"], {}))
    with pytest.raises(NetlistError, match="port twice"):
        bad.spice()
    with pytest.raises(NetlistError, match="not a SPICE name"):
        Circuit("sp ace", ["A"], [Device("R1", "m", ["A"], {})]).spice()
    with pytest.raises(NetlistError, match="holds nothing"):
        Circuit("empty", ["A"]).spice()
