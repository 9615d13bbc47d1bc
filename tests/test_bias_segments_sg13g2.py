"""q_off of SG13G2's committed band unit with its bias resistors as drawn, as one device and as sixteen segments."""

import re

import pytest

from arlo_bank.measure.q import spice_number
from test_switch_q_second_calculation_sg13g2 import SCHEMATIC, bench

SIXTEEN = 16


def chains(text):
    """{first node: [(w, l), ...]} for each rppd string from a switch node to VOFF, in order."""
    resistors = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0].upper().startswith("X") and words[4] == "rppd":
            sizes = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            assert {"w", "l"} <= sizes.keys(), f"rppd without w and l: {line}"
            assert words[1] not in resistors, f"two rppd leave node {words[1]}"
            resistors[words[1]] = (words[2], words[3], spice_number(sizes["w"]), spice_number(sizes["l"]))
    found = {}
    for start in ("SWA", "SWB"):
        node, segments = start, []
        while node != "VOFF":
            assert node in resistors, f"the bias string from {start} stops at {node}, short of VOFF"
            node, bulk, w, l = resistors.pop(node)
            assert bulk == "VSS", f"an rppd of {start}'s string has its body on {bulk}"
            segments.append((w, l))
        found[start] = segments
    assert not resistors, f"rppd outside the two bias strings: {sorted(resistors)}"
    return found


def resegmented(text, count):
    """The schematic with each bias string redrawn as count equal segments of its total length."""
    body = [line for line in text.splitlines()
            if not (len(line.split()) >= 5 and line.split()[4] == "rppd")]
    end = next(i for i, line in enumerate(body) if line.startswith(".ends"))
    added = []
    for start, segments in chains(text).items():
        width, length = segments[0][0], sum(l for _, l in segments)
        nodes = [start] + [f"{start}_S{k}" for k in range(1, count)] + ["VOFF"]
        added += [f"XR{start}_{k} {nodes[k]} {nodes[k + 1]} VSS rppd w={width:.6g} l={length / count:.6g}"
                  for k in range(count)]
    return "\n".join(body[:end] + added + body[end:]) + "\n"


def check_drawn(text):
    for start, segments in chains(text).items():
        assert len(segments) >= 8 and len(segments) % 2 == 0, f"{start}: {len(segments)} segments"
        assert len(set(segments)) == 1, f"{start}: segments differ: {segments}"


def test_drawn_strings_are_eight_or_more_equal_segments(root):
    check_drawn((root / SCHEMATIC).read_text())


def test_q_off_drawn_against_sixteen_segments(root, tmp_path):
    text = (root / SCHEMATIC).read_text()
    q_off = {}
    for name, cell in (("drawn", text), ("one device", resegmented(text, 1)), ("sixteen", resegmented(text, SIXTEEN))):
        path = tmp_path / f"{name.replace(' ', '_')}.spice"
        path.write_text(cell)
        q_off[name] = bench(root, tmp_path / name.replace(" ", "_"), path)["q_off"]
    print("q_off at tt: " + ", ".join(f"{name} {q:.3f}" for name, q in q_off.items()))
    assert q_off["drawn"] == pytest.approx(q_off["sixteen"], rel=0.10), q_off

    # one device is what DR17 warns of: it must fall outside the same 10 %
    assert q_off["one device"] != pytest.approx(q_off["sixteen"], rel=0.10), q_off


def test_broken_string_fails():
    text = ("XRA0 SWA RA_1 VSS rppd w=0.5u l=30u\nXRA1 RA_2 VOFF VSS rppd w=0.5u l=30u\n"
            "XRB0 SWB VOFF VSS rppd w=0.5u l=30u\n")
    with pytest.raises(AssertionError, match="stops at RA_1"):
        chains(text)


def test_unequal_segments_fail(root):
    text = (root / SCHEMATIC).read_text()
    first = re.search(r"(?m)^XRA0 .* l=(\S+)$", text)
    assert first, "XRA0 with l= last is not in the committed schematic"
    longer = first[0].replace(f"l={first[1]}", f"l={spice_number(first[1]) * 1.01:.6g}")
    with pytest.raises(AssertionError, match="SWA: segments differ"):
        check_drawn(text.replace(first[0], longer))


def test_six_segments_fail():
    strings = "".join(f"XR{side}{k} {a} {b} VSS rppd w=0.5u l=40u\n" for side in "AB"
                      for k, (a, b) in enumerate(zip([f"SW{side}"] + [f"R{side}_{i}" for i in range(1, 6)],
                                                     [f"R{side}_{i}" for i in range(1, 6)] + ["VOFF"])))
    with pytest.raises(AssertionError, match="SWA: 6 segments"):
        check_drawn(strings)
