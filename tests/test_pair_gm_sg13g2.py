"""SG13G2's pair: negative conductance at f_q against gm/2 and against the hand figure, at tt on the committed schematic."""

import math

import pytest

from arlo_bank import sizing
from arlo_bank.sim import Job, Runner
from conftest import project_copy
from test_switch_q_second_calculation_sg13g2 import models, run, value

SCHEMATIC = "cells/sg13g2/cross_pair.spice"
F_Q = 200e6
# cap_cmim's card at typ: 1.5 fF/um2 of plate and 40 aF/um of edge
MIM_FF_PER_UM2, MIM_FF_PER_UM = 1.5, 0.04


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    copy = project_copy(tmp_path_factory)
    (copy / "build/sg13g2").mkdir(parents=True)
    (copy / "build/sg13g2/sizing.spice").write_text(sizing.sizing_spice(sizing.load_design("sg13g2", copy), "test"))
    runner = Runner("sg13g2", copy)
    return runner.run(Job("benches/pair_gm_sg13g2.sp", "tt", ("cross_pair",)))


def bias_string(text, start="GA", end="VG"):
    """The rppd lines from start to end, in order."""
    resistors = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0].upper().startswith("X") and words[4] == "rppd":
            resistors[words[1]] = line
    node, lines = start, []
    while node != end:
        assert node in resistors, f"the bias string from {start} stops at {node}, short of {end}"
        lines.append(resistors.pop(node))
        node = lines[-1].split()[2]
    return lines


def parts(folder, text):
    """(coupling MIM in fF, bias string in kohm) of the schematic's own lines, at tt."""
    plate = device_line_text(text, "CA").split()
    deck = "\n".join([
        "* coupling MIM and bias string of the pair", models(),
        "Vc c 0 dc 0 ac 1", f"XC c 0 {' '.join(plate[3:])}",
        "Vr GA 0 dc 1", "Vvg VG 0 dc 0", "Vvss VSS 0 dc 0", *bias_string(text),
        ".control", "op", "let rbias_kohm = 1 / (-i(vr)) / 1e3", "print rbias_kohm",
        f"ac lin 1 {F_Q} {F_Q}", f"let cmim_ff = -imag(i(vc)) / {2 * math.pi * F_Q} * 1e15", "print cmim_ff",
        ".endc", ".end"])
    log = run(folder, deck)
    return value(log, "cmim_ff"), value(log, "rbias_kohm")


def device_line_text(text, name):
    for line in text.splitlines():
        if line.startswith(f"X{name} "):
            return line
    raise AssertionError(f"X{name} is not in the schematic")


def hand_conductance(gm, gds, cgg, coupling, rbias):
    """-G between P and N in mS: (gm k - gds) / 2, less the bias strings' load k^2 / (2 Rbias); k is the gate's share
    of the opposite drain's swing, from the MIM against a gate of twice cgg."""
    k = coupling / (coupling + 2 * cgg)
    return (gm * k - gds) / 2 - k ** 2 / (2 * rbias), k


def test_both_devices_sit_at_one_operating_point(result):
    assert result.value("gm_a_ms") == pytest.approx(result.value("gm_b_ms"), rel=1e-6)
    assert 0.2 < result.value("v_tail") < 0.6


def test_conductance_is_negative_and_near_gm_over_two(result):
    gm, g = result.value("gm_a_ms"), result.value("g_diff_ms")
    assert g < 0
    assert 0.8 < -2 * g / gm < 1.0


def test_conductance_against_the_hand_figure(root, result, tmp_path):
    text = (root / SCHEMATIC).read_text()
    coupling, rbias = parts(tmp_path / "parts", text)

    # the measured MIM against the kit's card, so that the hand figure's k rests on the kit's density
    side = sizing.load_design("sg13g2", root)["cross_pair"]["coupling_side"]
    assert coupling == pytest.approx(MIM_FF_PER_UM2 * side ** 2 + MIM_FF_PER_UM * 4 * side, rel=0.01)

    hand, k = hand_conductance(result.value("gm_a_ms"), result.value("gds_a_ms"), result.value("cgg_a_ff"), coupling, rbias)
    print(f"-G: {-result.value('g_diff_ms'):.4f} mS, hand {hand:.4f} mS, gm/2 {result.value('gm_a_ms') / 2:.4f} mS "
          f"(k {k:.4f}, MIM {coupling:.1f} fF, Rbias {rbias:.2f} kohm)")
    assert -result.value("g_diff_ms") == pytest.approx(hand, rel=0.05)

    # a factor of 2 in gm falls outside the same band, either way
    for factor in (0.5, 2.0):
        wrong, _ = hand_conductance(factor * result.value("gm_a_ms"), result.value("gds_a_ms"), result.value("cgg_a_ff"),
                                    coupling, rbias)
        assert -result.value("g_diff_ms") != pytest.approx(wrong, rel=0.05)


def test_bias_string_that_stops_short_fails():
    text = ("XRA0 GA RA_1 VSS rppd w=0.5u l=11u\nXRA1 RA_2 VG VSS rppd w=0.5u l=11u\n"
            "XRB0 GB VG VSS rppd w=0.5u l=11u\n")
    with pytest.raises(AssertionError, match="stops at RA_1"):
        bias_string(text)


def test_schematic_without_coupling_mim_fails(tmp_path):
    text = ".subckt cross_pair P N TAIL VG VSS\nXRA0 GA VG VSS rppd w=0.5u l=11u\n.ends cross_pair\n"
    with pytest.raises(AssertionError, match="XCA is not in"):
        parts(tmp_path / "parts", text)


def test_parts_on_a_wrong_model_name_fail(root, tmp_path):
    text = (root / SCHEMATIC).read_text().replace("cap_cmim", "cap_cmim_nokit")
    with pytest.raises(AssertionError):
        parts(tmp_path / "parts", text)
