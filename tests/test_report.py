import json

import pytest

from arlo_bank import report


def test_seconds_are_read_in_order(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass", "seconds": 5.0}, "spec": {"status": "fail", "seconds": 120.5}}}))
    assert report.seconds(path) == [("drc", "pass", 5.0), ("spec", "fail", 120.5)]


@pytest.mark.parametrize("text", [None, "", "{not json", json.dumps({"checks": {}}), json.dumps({"checks": {"drc": {"status": "pass"}}})])
def test_missing_or_garbled_report_fails(tmp_path, text, capsys):
    folder = tmp_path / "lc_core_sky130"
    folder.mkdir()
    if text is not None:
        (folder / "report.json").write_text(text)
    with pytest.raises(report.ReportError):
        report.seconds(folder / "report.json")
    assert report.main([str(tmp_path), "lc_core_sky130"]) == 1
    assert "budgets:" in capsys.readouterr().err


LOG = """Transient iterations = 4894
Transient timepoints = 2008
Total analysis time (seconds) = 0.13
Transient analysis time = 0.125936
"""


def test_step_cost_from_a_log():
    cost, steps = report.step_cost(LOG)
    assert steps == 2008 and cost == pytest.approx(1000 * 0.125936 / 2008)


@pytest.mark.parametrize("text", ["", LOG.replace("Transient timepoints = 2008\n", ""), LOG + LOG,
                                  LOG.replace("= 2008", "= 0"), LOG.replace("= 0.125936", "= fast")])
def test_step_cost_needs_one_time_and_one_count(text):
    with pytest.raises(report.ReportError):
        report.step_cost(text)


@pytest.mark.parametrize("deck, count", [(".control\nrun\n.endc\n", 1), (".control\nrun\nrusage all\n.endc\n", 1)])
def test_rusage_is_added_once(deck, count):
    assert report.with_rusage(deck, "bench.sp").count("rusage all") == count


@pytest.mark.parametrize("deck", ["run\n", ".control\n.endc\n.control\n.endc\n"])
def test_deck_without_one_control_block_fails(deck):
    with pytest.raises(report.ReportError, match="no single .endc"):
        report.with_rusage(deck, "bench.sp")
