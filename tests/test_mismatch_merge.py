"""Mismatch spread of one band unit, its switch fingers merged and not, over 120 samples at tt."""

import math
import subprocess

import pytest

from arlo_bank import sizing
from arlo_bank.extraction import merge_parallel
from arlo_bank.kits import sky130
from arlo_bank.measure.mismatch import spread, spread_ratio, within_factor
from arlo_bank.measure.q import switch_q
from arlo_bank.reduction import net_of, reduce
from arlo_bank.sim import Job, Runner
from conftest import ROOT, built_copy

SAMPLES, FACTOR = 120, 1.3  # at 30, one draw read a sound merge 1.44 of the unmerged spread
FINGERS = sizing.load_design("sky130", ROOT)["band_unit"]["switch_nf"]


def lone_switch(joined: str) -> str:
    """The joined netlist with its switch fingers written as one instance with m and no mult: one sample of
    one finger's mismatch for all of them, the wrong merge that the comparison must refuse."""
    lines, fingers = [], []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and sky130.NFET in words and {net_of(words[1]), net_of(words[3])} == {"swa", "swb"}:
            fingers.append(words)
        else:
            lines.append(line)
    assert len(fingers) == FINGERS, f"{len(fingers)} switch fingers"
    lines.insert(-1, " ".join([*fingers[0], f"m={FINGERS}"]))
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def spreads(tmp_path_factory):
    copy = built_copy(tmp_path_factory, ["band_unit"])
    done = subprocess.run(["signoff", "extract", "signoff/lc_core_sky130.toml", "band_unit"], cwd=copy,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    extracted = (copy / "build/extracted/band_unit.spice").read_text()

    # every resistor within a net shorted, so that the fingers share their nodes
    joined, _ = reduce(extracted, ("P", "N"), short=math.inf)
    netlists = {
        "unmerged": joined,
        "fingers": reduce(extracted, ("P", "N"), short=math.inf, fingered=(sky130.NFET,))[0],
        "m_mult": merge_parallel(joined, sky130.COUNTED_MISMATCH),
        "m_only": lone_switch(joined),
    }
    figures = {}
    for label, text in netlists.items():
        path = copy / "build" / f"band_unit_{label}.spice"
        path.write_text(text)
        runner = Runner("sky130", copy)
        runner.setup.extracted_paths["band_unit"] = str(path)
        jobs = [Job("benches/switch_q.sp", "tt", ("band_unit",), extracted=True, sample=sample,
                    folder=f"build/sim/mismatch/{label}/{sample}") for sample in range(1, SAMPLES + 1)]
        f_q = dict(runner.setup.corner("tt").params)["f_q"]
        results = [switch_q(result.folder, f_q) for result in runner.run_all(jobs, workers=2)]
        figures[label] = {name: [result[name] for result in results] for name in ("c_on_ff", "q_on")}
    for label, values in figures.items():
        print(f"{label}: sd C_on {spread(values['c_on_ff']):.4f} fF, sd Q_on {spread(values['q_on']):.4f}")
    return figures, netlists


def test_the_merges_are_what_they_claim(spreads):
    _, netlists = spreads
    assert f"nf={FINGERS}" in netlists["fingers"] or netlists["fingers"].count(f"nf={FINGERS // 2}") == 2
    assert "mult=" in netlists["m_mult"] and "mult=" not in netlists["m_only"]


@pytest.mark.parametrize("label", ["fingers", "m_mult"])
@pytest.mark.parametrize("figure", ["c_on_ff", "q_on"])
def test_merged_spread_within_the_factor(spreads, label, figure):
    figures, _ = spreads
    ratio = spread_ratio(figures["unmerged"][figure], figures[label][figure])
    print(f"{label} {figure}: {ratio:.3f} of the unmerged spread")
    assert within_factor(ratio, FACTOR), f"{label} {figure}: {ratio:.3f} of the unmerged spread"


def test_one_sample_for_all_fingers_is_refused(spreads):
    figures, _ = spreads
    ratio = spread_ratio(figures["unmerged"]["q_on"], figures["m_only"]["q_on"])
    print(f"m_only q_on: {ratio:.3f} of the unmerged spread")
    assert not within_factor(ratio, FACTOR)
    assert 2.0 < ratio < 4.5
