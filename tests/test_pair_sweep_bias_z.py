"""pair_sweep against pair_y, and bias_z against the bias resistors, at tt on SKY130's schematic."""

import re
from pathlib import Path

import pytest

from arlo_bank.measure import bias_z, pair_sweep
from arlo_bank.sim import Job, Runner
from conftest import project_copy

# res_xhigh_po_0p35 at tt: 2 kohm/sq, the drawn 0.35 um narrowed by 0.056 um and by 0.0672 x (0.69 - 0.35) um of
# current crowding, 0.0592 um off the length, and a 112 ohm head at each end. The body's -0.25 %/K from 25 C is
# left out.
SHEET_OHM, WIDTH_UM, LENGTH_CUT_UM = 2000.0, 0.35 - 0.056 - 0.0672 * (0.69 - 0.35), 0.0592
HEAD_OHM = 188.2 / (WIDTH_UM + 1.41)
ITAIL_MA = 1.3


def resistor_kohm(text, name):
    length = float(re.search(rf"(?m)^{name} .*sky130_fd_pr__res_xhigh_po_0p35 l=([\d.]+)", text)[1])
    return (SHEET_OHM * (length - LENGTH_CUT_UM) / WIDTH_UM + 2 * HEAD_OHM) / 1e3


def param(root, name):
    return float(re.search(rf"(?m)^\.param {name}=(\S+)", (root / "build/sky130/sizing.spice").read_text())[1])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    copy = project_copy(tmp_path_factory)
    runner = Runner("sky130", copy)
    # pair_y and pair_gm at a tail current of the sweep's grid, whatever sizing makes pair_itail
    at = (("pair_itail", ITAIL_MA * 1e-3),)
    jobs = [Job("benches/pair_sweep.sp", "tt", ("cross_pair",)), Job("benches/pair_y.sp", "tt", ("cross_pair",), at=at),
            Job("benches/pair_gm.sp", "tt", ("cross_pair",), at=at),
            Job("benches/bias_z.sp", "tt", ("band_unit", "varactor", "cross_pair"))]
    return runner, {Path(job.bench).stem: runner.run(job) for job in jobs}


def test_the_sweep_meets_pair_y(runs):
    runner, results = runs
    rows = pair_sweep(results["pair_sweep"].folder, dict(runner.setup.corner("tt").params)["f_q"])
    assert [round(row["itail_ma"], 6) for row in rows] == [round(0.1 * step, 6) for step in range(1, 31)]
    row = next(row for row in rows if row["itail_ma"] == pytest.approx(ITAIL_MA, rel=1e-6))
    pair_y = results["pair_y"]
    assert row["g_side_ms"] == pytest.approx(2 * pair_y.value("g_diff_ms"), rel=1e-3)
    assert row["c_side_ff"] == pytest.approx(2 * pair_y.value("c_diff_ff"), rel=1e-3)
    assert row["v_tail_v"] == pytest.approx(results["pair_gm"].value("v_tail"), rel=1e-3)


def test_bias_ports_against_their_resistors(runs):
    runner, results = runs
    figures = bias_z(results["bias_z"].folder)
    cells = {name: (runner.root / f"cells/sky130/{name}.spice").read_text() for name in ("band_unit", "varactor", "cross_pair")}
    assert figures["vbias_r_kohm"] == pytest.approx(resistor_kohm(cells["varactor"], "XRB"), rel=0.15)
    # two of the unit's resistors in parallel, to its switch nodes held at VSS by the pull-downs
    assert figures["voff_on_r_kohm"] == pytest.approx(resistor_kohm(cells["band_unit"], "XRA") / 2, rel=0.15)
    # and the pair's two, to its gates
    assert figures["vg_r_kohm"] == pytest.approx(resistor_kohm(cells["cross_pair"], "XRA") / 2, rel=0.15)
    voff = param(runner.root, "voff_ratio") * runner.setup.corner("tt").vdd
    assert figures["i_voff_on_ua"] == pytest.approx(voff / figures["voff_on_r_kohm"] * 1e3, rel=0.05)
