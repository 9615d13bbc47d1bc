import subprocess

from pathlib import Path

import pytest

from arlo_bank import flow, kits
from arlo_bank.sim import Job, Runner, SimError, table_text
from arlo_bank.sim.__main__ import main
from arlo_bank.sim.deck import flat_nodes
from arlo_bank.sim.runner import values
from conftest import need, project_copy

RUNS = ["tt", "ss_hot", "ff_cold", "tt_sample_1", "tt_sample_2"]

# ideal elements only: a divider with a temperature coefficient, and an RC step
DIVIDER = """* divider
VIN in 0 dc {vdd}
R1 in out 1k tc1=2e-3
R2 out 0 1k
.control
op
let vout = v(out)
print vout
.endc
.end
"""
RC = """* rc step
VIN in 0 pulse(0 {vdd} 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.tran 1n 3u
.meas tran v_tau find v(out) at=1u
.end
"""


def signoff_sim(project, out, *arguments):
    """signoff's own runs of unit_stress: {run: the folder where it left the run's deck}."""
    done = subprocess.run(["signoff", "sim", "signoff/lc_core_sky130.toml", "unit_stress", "--out", out, *arguments],
                          cwd=project, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return {path.parent.name: path.parent for path in (project / out).glob("spec/unit_stress/*/run.sp")}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    need("signoff")
    copy = project_copy(tmp_path_factory)
    (copy / "benches/divider.sp").write_text(DIVIDER)
    (copy / "benches/rc.sp").write_text(RC)
    return copy


@pytest.fixture(scope="module")
def signoff_runs(project):
    return signoff_sim(project, "build/signoff/schematic", "--schematic", "--samples", "2")


def test_unknown_kit_and_corner(root):
    with pytest.raises(kits.KitError, match="nokit"):
        Runner("nokit", root)
    with pytest.raises(SimError, match="unknown corner 'slow'.*tt, ss_hot, ff_cold"):
        Runner("sky130", root).files(Job("benches/unit_stress.sp", "slow", ("band_unit",)))


def test_deck_as_signoff_composes_it(project, signoff_runs):
    runner, theirs = Runner("sky130", project), signoff_runs
    assert set(RUNS) <= set(theirs), sorted(theirs)
    for name in RUNS:
        corner, _, sample = name.partition("_sample_")
        files = runner.files(Job("benches/unit_stress.sp", corner, ("band_unit",), sample=int(sample) if sample else None))
        assert files["run.sp"] == (theirs[name] / "run.sp").read_text(), name
    spiceinit = (project / "build/signoff/schematic/spice/.spiceinit").read_text()
    assert files[".spiceinit"] == spiceinit

    # the same figures as signoff's run
    result = runner.run(Job("benches/unit_stress.sp", "ss_hot", ("band_unit",)))
    figures = values((theirs["ss_hot"] / "run.log").read_text())
    assert len(figures) == 4 and result.values == figures
    assert result.folder == project / "build/sim/sky130/unit_stress/schematic/ss_hot"


def test_extracted_deck_as_signoff_composes_it(project):
    need("magic")
    flow.build_views("sky130", project, ["band_unit"])
    runner, job = Runner("sky130", project), Job("benches/unit_stress.sp", "ff_cold", ("band_unit",), extracted=True)
    with pytest.raises(SimError, match="build/extracted/band_unit.spice is missing.*signoff extract"):
        runner.files(job)
    subprocess.run(["signoff", "extract", "signoff/lc_core_sky130.toml", "band_unit"], cwd=project, check=True,
                   capture_output=True, timeout=300)
    theirs = signoff_sim(project, "build/signoff/extracted", "--corner", "ff_cold")["ff_cold"]
    files = runner.files(job)
    assert files["run.sp"] == (theirs / "run.sp").read_text()
    assert files["cells.spice"] == (theirs / "cells.spice").read_text()


def test_inner_nodes_of_an_extracted_cell():
    deck = "Xdut P N band_unit\nXother A B other\n.save v(xdut.x1.x2.n) v(xdut.sw) v(xother.x1.n)"
    assert flat_nodes(deck, ["band_unit"]).split("\n")[2] == ".save v(xdut.x1_x2_n) v(xdut.sw) v(xother.x1.n)"


@pytest.mark.parametrize("deck, timeout, message", [
    ("* failed measure\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.meas tran x when v(a)=5\n.end\n", 60, "Error: measure"),
    ("* no vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n", 60, "nothere is not available"),
    ("* no subcircuit\nV1 a 0 1\nX1 a 0 nothere\n.op\n.end\n", 60, "exited with 1"),
    ("* too long\nV1 a 0 sin(0 1 1g)\nR1 a 0 1k\n.tran 1p 1m\n.control\nrun\n.endc\n.end\n", 0.5, "out of time"),
], ids=["error line", "missing vector", "exit code", "time-out"])
def test_failed_run_names_its_log(project, deck, timeout, message):
    (project / "benches/bad.sp").write_text(deck)
    runner = Runner("sky130", project, timeout=timeout)
    with pytest.raises(SimError, match=message) as error:
        runner.run(Job("benches/bad.sp", "tt"))
    assert str(project / "build/sim/sky130/bad/schematic/tt/run.log") in str(error.value)


def test_missing_deck(project):
    with pytest.raises(SimError, match="no deck .*benches/nothere.sp"):
        Runner("sky130", project).run(Job("benches/nothere.sp", "tt"))


def test_runs_side_by_side(project):
    runner = Runner("sky130", project)
    jobs = [Job("benches/divider.sp", "ff_cold"), Job("benches/divider.sp", "tt"), Job("benches/rc.sp", "tt")]
    cold, warm, step = runner.run_all(jobs, workers=3)
    assert len({cold.folder, warm.folder, step.folder}) == 3
    # R1 = 1k (1 + 2e-3 (T - 27)) against 1k, from 1.8 V; the RC step at one time constant
    assert cold.value("vout") == pytest.approx(1.8 / (2 - 0.134), rel=1e-6)
    assert warm.value("vout") == pytest.approx(0.9, rel=1e-6)
    assert step.value("v_tau") == pytest.approx(1.8 * (1 - 0.36787944), rel=2e-3)
    assert "Doing analysis at TEMP = -40" in cold.log.read_text()

    with pytest.raises(SimError, match="share a folder"):
        runner.run_all([jobs[0], jobs[0]], workers=2)


def test_command_line(project, capsys):
    assert main(["run", "--kit", "sky130", "--corner", "tt", "--bench", "benches/divider.sp", "--root", str(project)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0] == str(project / "build/sim/sky130/divider/schematic/tt")
    assert lines[1:] == ["  vout = 0.9"]
    assert main(["run", "--kit", "sky130", "--corner", "tt", "--bench", "benches/divider.sp", "--root", str(project),
                 "--at", "vdd=2.0"]) == 0
    assert capsys.readouterr().out.strip().split("\n")[1:] == ["  vout = 1"]
    assert main(["run", "--kit", "sky130", "--corner", "tt", "--bench", "benches/divider.sp", "--root", str(project),
                 "--at", "vdd=high"]) == 1
    assert "NAME=VALUE" in capsys.readouterr().err
    assert main(["run", "--kit", "nokit", "--corner", "tt", "--bench", "benches/divider.sp", "--root", str(project)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_runs_that_differ_only_in_at_or_netlist_keep_their_own_folders(project, capsys, tmp_path):
    base = ["run", "--kit", "sky130", "--corner", "tt", "--bench", "benches/divider.sp", "--root", str(project)]
    assert main(base + ["--at", "vdd=2.0"]) == 0
    assert main(base + ["--at", "vdd=1.0"]) == 0
    printed = capsys.readouterr().out.strip().split("\n")
    two, one = Path(printed[0]), Path(printed[2])
    assert two.name == "tt+at_vdd=2" and one.name == "tt+at_vdd=1"
    assert values((two / "run.log").read_text())["vout"] == pytest.approx(1.0)
    assert values((one / "run.log").read_text())["vout"] == pytest.approx(0.5)

    # a netlist other than the configured one: a folder of its own, named after it
    runner = Runner("sky130", project)
    job = Job("benches/divider.sp", "tt", ("band_unit",), extracted=True)
    configured = runner.folder(job)
    runner.setup.extracted_paths["band_unit"] = str(tmp_path / "reduced.spice")
    other = runner.folder(job)
    assert configured != other and other.name.startswith("tt+netlist_band_unit=reduced.")
    runner.setup.extracted_paths["band_unit"] = str(tmp_path / "elsewhere" / "reduced.spice")
    assert runner.folder(job) not in (configured, other)


def test_table():
    text = table_text(["corner", "q_on"], [["tt", 31.5], ["ss_hot", 28.25]], "make tables KIT=sky130", "1a2b3c4")
    first = "# Generated by `make tables KIT=sky130` at commit 1a2b3c4 (arlo_bank.sim.tables); do not edit."
    assert text.split("\n")[:3] == [first, "corner,q_on", "tt,31.5"]
    with pytest.raises(SimError, match="row 1 has 1 values"):
        table_text(["corner", "q_on"], [["tt"]], "make tables KIT=sky130", "1a2b3c4")
    with pytest.raises(SimError, match="row 2 holds no number"):
        table_text(["corner", "q_on"], [["tt", 31.5], ["ss_hot", None]], "make tables KIT=sky130", "1a2b3c4")


def test_run_parameters_come_last(project):
    runner = Runner("sky130", project)
    text = runner.files(Job("benches/divider.sp", "tt", at=(("vdd", 1.5), ("tran_vtune", 0.9))))["run.sp"]
    lines = text.split("\n")
    assert lines.index(".param vdd=1.5") > lines.index(".param vdd=1.8")
    assert ".param tran_vtune=0.9" in lines
    assert runner.run(Job("benches/divider.sp", "tt", at=(("vdd", 1.5),))).value("vout") == pytest.approx(0.75, rel=1e-6)
    for bad in ((("vdd", "1.5"),), (("two words", 1.0),), (("flag", True),)):
        with pytest.raises(SimError, match="a name and a number"):
            runner.files(Job("benches/divider.sp", "tt", at=bad))


def test_extracted_netlist_named_through_vars(project):
    setup = Runner("sky130", project).setup
    assert setup.extracted("varactor") == project / "build/sky130/extracted/varactor.spice"
    assert setup.extracted("band_unit") == project / "build/extracted/band_unit.spice"
    setup.vars["varactor_extracted"] = ""
    assert setup.extracted("varactor") == project / "build/extracted/varactor.spice"
