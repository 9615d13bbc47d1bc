"""The band array's reduced netlist held to Magic's full rc netlist on array_q at tt."""

import subprocess

import pytest

from arlo_bank import registry
from arlo_bank.measure.array import array_q, worst_difference
from arlo_bank.reduction import write_reduced
from arlo_bank.sim import Job, Runner
from conftest import built_copy

C_BOUND, Q_BOUND = 0.005, 0.02


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    copy = built_copy(tmp_path_factory)
    done = subprocess.run(["signoff", "extract", "signoff/lc_core_sky130.toml", "band_array", "band_unit", "-D", "band_array_extracted="],
                          cwd=copy, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    full = copy / "build/extracted/band_array.spice"
    reduced = write_reduced(full, copy / "build/sky130/extracted/band_array.spice", "test",
                            registry.cell("sky130", "band_array").signals, fingered=("sky130_fd_pr__nfet_01v8",))

    runner = Runner("sky130", copy)
    figures = {}
    for label, netlist in (("full", full), ("reduced", reduced)):
        runner.setup.extracted_paths["band_array"] = str(netlist)
        result = runner.run(Job("benches/array_q.sp", "tt", ("band_array", "band_unit"), extracted=True, folder=f"build/sim/{label}"))
        figures[label] = array_q(result.folder, dict(runner.setup.corner("tt").params)["f_q"])
    return figures


def test_reduced_capacitance_within_half_a_percent(both):
    name, difference = worst_difference(both["full"], both["reduced"], ["c_k0_ff", "c_k1_ff", "c_k10_ff"])
    print(f"worst C: {name} {difference:+.4%}")
    assert abs(difference) <= C_BOUND, name


def test_reduced_q_within_two_percent(both):
    name, difference = worst_difference(both["full"], both["reduced"], ["q_k1", "q_k10"])
    print(f"worst Q: {name} {difference:+.4%}")
    assert abs(difference) <= Q_BOUND, name
