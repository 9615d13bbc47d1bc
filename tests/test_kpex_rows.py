import math
import shutil
import subprocess

import pytest

from arlo_bank import flow, pex
from arlo_bank.checks import kpex_rows
from arlo_bank.checks.kpex_rows import Row, RowsError, rows, on_magic

CONFIG = {
    "bench": [{"name": "switch_q", "deck": "benches/switch_q.sp", "post": ".venv/bin/python -m arlo_bank.measure switch_q"},
              {"name": "unit_stress", "deck": "benches/unit_stress.sp"}],
    "spec": [{"name": "switch_q", "figure": "switch_q.q_on", "min": 20, "cell": "band_unit"},
             {"name": "high", "figure": "unit_stress.off_swa_max_v", "max": 1.65, "cell": "band_unit"},
             {"name": "pnoise", "figure": "pnoise.l10k", "max": -96, "cell": "band_unit", "stretch": True},
             {"name": "f_low", "figure": "bands.f_low_mhz", "max": 165, "cell": "lc_core"}],
}


def test_a_floor_and_a_ceiling_just_past_fail():
    floor, ceiling = Row("q", "b", "q_on", "c", 20, None), Row("v", "b", "v", "c", None, 1.65)
    assert floor.judge(20.0) and not floor.judge(19.999)
    assert ceiling.judge(1.65) and not ceiling.judge(1.6501)
    assert not floor.judge(math.nan) and not ceiling.judge(math.inf)


def test_binding_rows_of_built_cells_only():
    found = rows(CONFIG, ("band_unit",))
    assert [(row.name, row.bench, row.figure) for row in found] == [("switch_q", "switch_q", "q_on"),
                                                                   ("high", "unit_stress", "off_swa_max_v")]


def test_cells_signed_off_on_klayout_pex_are_left_to_signoff():
    config = {"cell": [{"name": "band_unit"}, {"name": "varactor", "extracted": "build/sg13g2/extracted/varactor.spice"},
                       {"name": "cross_pair", "extracted": ""}]}
    assert on_magic(config, ("band_unit", "varactor", "cross_pair")) == ("band_unit", "cross_pair")
    assert on_magic(config, ("varactor",)) == ()


@pytest.mark.parametrize("change, message", [
    ({"figure": "q_on"}, "is not BENCH.NAME"),
    ({"figure": "nobench.q_on"}, "no \\[\\[bench\\]\\] nobench"),
    ({"min": None}, "has no bound"),
])
def test_a_row_that_cant_be_measured_is_an_error(change, message):
    row = {"name": "switch_q", "figure": "switch_q.q_on", "min": 20, "cell": "band_unit"} | change
    row = {key: value for key, value in row.items() if value is not None}
    with pytest.raises(RowsError, match=message):
        rows({"bench": CONFIG["bench"], "spec": [row]}, ("band_unit",))


def test_a_post_step_it_cant_run_is_an_error(tmp_path):
    with pytest.raises(RowsError, match="not one that this check can run"):
        kpex_rows.post_figures({"name": "x", "post": "python3 benches/fft.py"}, tmp_path, {})
    with pytest.raises(RowsError, match="switch_q"):
        kpex_rows.post_figures(CONFIG["bench"][0], tmp_path, {"f_q": 200e6})  # no data in the folder


def test_nokit_and_a_kit_without_klayout_pex_cant_run(capsys):
    assert kpex_rows.main(["--kit", "nokit"]) == 2
    assert kpex_rows.main(["--kit", "sky130"]) == 2
    assert "not extracted with klayout-pex" in capsys.readouterr().err


def project_copy(root, tmp_path):
    copy = tmp_path / "project"
    for folder in ("signoff", "benches", "designs", "cells", "lef"):
        shutil.copytree(root / folder, copy / folder)
    return copy


def test_a_missing_netlist_cant_run(root, tmp_path, capsys):
    copy = project_copy(root, tmp_path)
    assert kpex_rows.main(["--kit", "sg13g2", "--root", str(copy)]) == 2
    assert "extracted/band_unit.spice is missing" in capsys.readouterr().err


def built(copy):
    flow.build_views("sg13g2", copy, ["band_unit"])
    flow.kpex_extracted("sg13g2", copy, ["band_unit"])


def test_the_shrunk_switch_fails_on_its_fresh_netlist(root, tmp_path, capsys):
    # design review DR2: the fault's build meets a netlist of its own
    assert pex.VENV.joinpath("bin", "kpex").is_file(), "klayout-pex is not installed: make .kpex-venv/bin/kpex"
    copy = project_copy(root, tmp_path)
    built(copy)
    clean = (copy / "build/sg13g2/extracted/band_unit.spice").read_text()
    assert kpex_rows.main(["--kit", "sg13g2", "--root", str(copy), "--workers", "2"]) == 0
    patch = root / "tests/faults/sg13g2/switch_shrunk.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    built(copy)
    assert (copy / "build/sg13g2/extracted/band_unit.spice").read_text() != clean
    capsys.readouterr()
    assert kpex_rows.main(["--kit", "sg13g2", "--root", str(copy), "--workers", "2"]) == 1
    out = capsys.readouterr().out
    assert "switch_q at ss_hot" in out and "FAIL" in out
