import pytest

from arlo_bank.extraction import ExtractionError
from arlo_bank.measure import MeasureError
from arlo_bank.measure.array import worst_difference
from arlo_bank.reduction import net_of, reduce, write_reduced

NFET = "sky130_fd_pr__nfet_01v8"


def netlist(*body, ports="P N B VSS"):
    return "\n".join(["* cell, extracted by Magic", f".subckt cell {ports}", *body, ".ends cell"]) + "\n"


def elements(text, kind):
    return [line.split() for line in text.splitlines() if line[:1] == kind]


def test_two_series_resistors_merge_to_their_sum():
    text, summary = reduce(netlist("R1 P P__a_1t0 2.5", "R2 P__a_1t0 P__a_1t1 4.0", "C1 P__a_1t1 VSS 1f"), signals=("P", "N"))
    assert [(line[1], line[2], float(line[3])) for line in elements(text, "R")] == [("P", "P__a_1t1", 6.5)]
    assert summary.resistors == (2, 1)


def test_two_fingers_with_joined_terminals_merge_to_their_total_width():
    body = [f"X{k} P__a_1t{k} B P__a_2t{k} VSS {NFET} ad=0.648 pd=3.96 as=0.648 ps=3.96 w=3.6 l=0.15" for k in (0, 1)]
    body += ["R1 P__a_1t0 P__a_1t1 0.001", "R2 P__a_2t0 P__a_2t1 0.002", "R3 P__a_1t0 P 5", "R4 P__a_2t0 N 5"]
    text, _ = reduce(netlist(*body), signals=("P", "N"), fingered=(NFET,))
    devices = elements(text, "X")
    assert len(devices) == 1
    sizes = dict(word.split("=") for word in devices[0][6:])
    assert float(sizes["w"]) == pytest.approx(7.2) and float(sizes["nf"]) == 2 and float(sizes["ad"]) == pytest.approx(1.296)
    assert float(sizes["l"]) == 0.15


def test_fingers_of_another_length_or_model_stay_apart():
    body = [f"X0 P B N VSS {NFET} w=3.6 l=0.15", f"X1 P B N VSS {NFET} w=3.6 l=0.3",
            "X2 P N sky130_fd_pr__cap_mim_m3_1 w=26 l=26", "X3 P N sky130_fd_pr__cap_mim_m3_1 w=26 l=26"]
    text, _ = reduce(netlist(*body), signals=("P", "N"), fingered=(NFET,))
    assert len(elements(text, "X")) == 4


def test_a_resistor_above_the_threshold_is_kept_and_one_below_shorted():
    text, _ = reduce(netlist("R1 P P__a_1t0 0.0099", "R2 P__a_1t0 P__a_1t1 0.0101", "C1 P__a_1t1 N 1f", "C2 P__a_1t0 N 1f"),
                     signals=("P", "N"), short=0.01)
    assert [(line[1], line[2]) for line in elements(text, "R")] == [("P", "P__a_1t1")]


def test_a_small_resistor_between_two_nets_is_kept():
    text, _ = reduce(netlist("R1 P N 0.001"), signals=("P", "N"))
    assert len(elements(text, "R")) == 1


def test_ground_ports_join_and_their_own_capacitors_drop():
    body = ["R1 VSS VSS__a_1t0 1e6", "R2 B B__a_2t0 120", "C1 VSS__a_1t0 VSS 3f", "C2 B__a_2t0 P 2f", "C3 B VSS__a_1t0 1f",
            "X0 VSS__a_1t0 VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26"]
    text, summary = reduce(netlist(*body), signals=("P", "N"))
    assert elements(text, "R") == [] and elements(text, "X") == []
    assert sorted((line[1], line[2]) for line in elements(text, "C")) == [("B", "P"), ("B", "VSS")]
    assert summary.grounds == ("B", "VSS")


@pytest.mark.parametrize("body, message", [
    (["R1 P N"], "two nodes and a value"),
    (["R1 P N ohm"], "two nodes and a value"),
    (["Q1 P N VSS npn"], "not a line"),
    (["R1 P N 0"], "no resistance"),
])
def test_a_garbled_line_fails(body, message):
    with pytest.raises(ExtractionError, match=message):
        reduce(netlist(*body), signals=("P", "N"))


def test_an_unknown_signal_and_no_subcircuit_fail():
    with pytest.raises(ExtractionError, match="no port Q"):
        reduce(netlist("R1 P N 5"), signals=("P", "Q"))
    with pytest.raises(ExtractionError, match="0 subcircuits"):
        reduce("R1 P N 5\n", signals=())


def test_a_missing_or_empty_netlist_fails_with_its_path(tmp_path):
    with pytest.raises(ExtractionError, match=str(tmp_path / "gone.spice")):
        write_reduced(tmp_path / "gone.spice", tmp_path / "out.spice", "test")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(ExtractionError, match="empty"):
        write_reduced(tmp_path / "empty.spice", tmp_path / "out.spice", "test")
    (tmp_path / "bad.spice").write_text(netlist("R1 P N"))
    with pytest.raises(ExtractionError, match=str(tmp_path / "bad.spice")):
        write_reduced(tmp_path / "bad.spice", tmp_path / "out.spice", "test")
    assert not (tmp_path / "out.spice").exists()


def test_net_of_a_piece():
    assert net_of("P__label3xt0") == net_of("P") == "P" and net_of("xu3_swa__a_1_2t0") == "xu3_swa"


@pytest.mark.parametrize("order", [("c_k0_ff", "q_k10"), ("q_k10", "c_k0_ff")])
def test_the_worst_of_two_unequal_differences_in_either_order(order):
    full = {"c_k0_ff": 600.0, "q_k10": 30.0}
    reduced = {"c_k0_ff": 603.0, "q_k10": 29.7}  # +0.5 % and -1 %
    name, difference = worst_difference(full, reduced, order)
    assert name == "q_k10" and difference == pytest.approx(-0.01)


def test_a_missing_figure_fails():
    with pytest.raises(MeasureError, match="not in both"):
        worst_difference({"q": 1.0}, {}, ["q"])
    with pytest.raises(MeasureError, match="no figures"):
        worst_difference({}, {}, [])
