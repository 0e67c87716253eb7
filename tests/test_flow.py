"""Figures of the controller's OpenROAD flow, from its reports."""

import json
import shutil
from pathlib import Path

import pytest

from hybrid_adc import flow

CASES = Path(__file__).parent / "cases" / "flow"
LOGS = ("6_report.json", "5_2_route.json")
REPORTS = ("6_finish.rpt", "5_route_drc.rpt", "6_drc.lyrdb")


@pytest.fixture
def work(tmp_path):
    """A work folder laid out as the flow leaves it, with the case reports."""
    for kind, names in (("logs", LOGS), ("reports", REPORTS)):
        folder = flow.stage_folder(tmp_path, kind)
        folder.mkdir(parents=True)
        for name in names:
            shutil.copy(CASES / name, folder / name)
    return tmp_path


def edit(work, kind, name, old, new):
    path = flow.stage_folder(work, kind) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_reports_give_known_figures(work):
    found = flow.figures(work)
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.114087)
    assert found["route_violations"] == 2
    assert found["antenna_nets"] == 1
    assert found["drc_violations"] == 1
    assert found["density_items"] == 2
    assert found["violations"] == 4
    assert found["cells"] == 449


def test_density_rules_are_only_the_chip_level_ones(work):
    edit(work, "reports", "6_drc.lyrdb", "<category>'M1.b'</category>", "<category>'M1.j'</category>")
    found = flow.figures(work)
    assert (found["drc_violations"], found["density_items"]) == (1, 2)
    edit(work, "reports", "6_drc.lyrdb", "<category>'AFil.g/g1'</category>", "<category>'AFil.b'</category>")
    found = flow.figures(work)
    assert (found["drc_violations"], found["density_items"]) == (2, 1)


def test_clean_reports_give_no_violations(work):
    (flow.stage_folder(work, "reports") / "5_route_drc.rpt").write_text("")
    path = flow.stage_folder(work, "logs") / "5_2_route.json"
    metrics = json.loads(path.read_text()) | {"detailedroute__route__drc_errors": 0,
                                              "detailedroute__antenna__violating__nets": 0}
    path.write_text(json.dumps(metrics))
    edit(work, "reports", "6_drc.lyrdb", "<category>'M1.b'</category>", "<category>'M2.j/k'</category>")
    assert flow.figures(work)["violations"] == 0


@pytest.mark.parametrize("kind, name", [("logs", "6_report.json"), ("logs", "5_2_route.json"),
                                        ("reports", "6_finish.rpt"), ("reports", "5_route_drc.rpt"),
                                        ("reports", "6_drc.lyrdb")])
def test_missing_report_fails(work, kind, name):
    (flow.stage_folder(work, kind) / name).unlink()
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(work)


def test_missing_metric_fails(work):
    edit(work, "logs", "6_report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__wns"')
    with pytest.raises(flow.FlowError, match="finish__timing__hold__ws"):
        flow.figures(work)


@pytest.mark.parametrize("value", ['"-0.25"', "null", "true"])
def test_metric_that_is_not_a_number_fails(work, value):
    edit(work, "logs", "6_report.json", '"finish__timing__setup__ws": -0.25', f'"finish__timing__setup__ws": {value}')
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work)


def test_garbled_metrics_fail(work):
    edit(work, "logs", "5_2_route.json", "}", "")
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.figures(work)


def test_garbled_drc_report_fails(work):
    edit(work, "reports", "6_drc.lyrdb", "</report-database>", "")
    with pytest.raises(flow.FlowError, match="6_drc.lyrdb"):
        flow.figures(work)


def test_drc_report_without_items_fails(work):
    path = flow.stage_folder(work, "reports") / "6_drc.lyrdb"
    path.write_text('<?xml version="1.0"?>\n<report-database>\n <categories/>\n</report-database>\n')
    with pytest.raises(flow.FlowError, match="no categories or items"):
        flow.figures(work)


def test_router_report_and_metric_must_agree(work):
    edit(work, "logs", "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError, match="2 violations"):
        flow.figures(work)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_final_report_without_a_corner_fails(work, corner):
    path = flow.stage_folder(work, "reports") / "6_finish.rpt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line != f"Corner: {corner}"))
    with pytest.raises(flow.FlowError, match=f"corner {corner}"):
        flow.figures(work)


def test_no_work_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "no work folder" in capsys.readouterr().err


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main([str(tmp_path / "work")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_failed_stage_fails(tmp_path, monkeypatch, capsys):
    home = tmp_path / "fakeflow"
    home.mkdir()
    (home / "Makefile").write_text("synth:\n\t@echo synthesized\nfloorplan:\n\t@echo no room; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert flow.main([str(tmp_path / "work")]) == 1
    out, err = capsys.readouterr()
    assert "flow: synth done" in out
    assert "stage floorplan failed (exit 2)" in err
    assert "no room" in err
