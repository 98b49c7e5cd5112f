# ============================================================================
# test_flow_report.py  -  figures read from flow reports
# ============================================================================
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
BASE = ("sky130hd", "sequencer", "base")


def work_tree(root, route="5_2_route.json", finish="6_report.json", drc="6_drc.lyrdb"):
    """A WORK_HOME with the three files the parser reads."""
    logs = root.joinpath("logs", *BASE)
    reports = root.joinpath("reports", *BASE)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, folder, target in ((route, logs, "5_2_route.json"),
                                 (finish, logs, "6_report.json"),
                                 (drc, reports, "6_drc.lyrdb")):
        if name is not None:
            shutil.copy(CASES / name, folder / target)
    return root


def run(root, capsys):
    status = flow_report.main([str(root)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return status, values


def finish_metrics(slow, fast):
    metrics = {}
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        metrics[f"finish__timing__setup__ws__corner:{corner}"] = setup
        metrics[f"finish__timing__hold__ws__corner:{corner}"] = hold
    metrics["finish__timing__setup__ws"] = min(slow[0], fast[0])
    metrics["finish__timing__hold__ws"] = min(slow[1], fast[1])
    return metrics


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path, capsys):
    status, values = run(work_tree(tmp_path), capsys)
    assert status == 0
    # 3 router markers, 2 antenna pins from the last check, 4 KLayout markers
    assert values == {"violations": 9,
                      "slack_slow_ns": pytest.approx(0.40),
                      "slack_fast_ns": pytest.approx(-0.05)}


def test_clean_drc_report_adds_nothing(tmp_path, capsys):
    _, values = run(work_tree(tmp_path, drc="6_drc_clean.lyrdb"), capsys)
    assert values["violations"] == 5


def test_repeated_key_keeps_the_last_check(tmp_path):
    route = flow_report.read_metrics(CASES / "5_2_route.json")
    assert route["detailedroute__antenna__violating__pins"] == 2


# ----------------------------------------------------------------------------
# Worst of setup and hold, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, expected", [
    ((0.30, 0.90), (2.00, 1.10), (0.30, 1.10)),
    ((0.90, 0.30), (1.10, 2.00), (0.30, 1.10)),
    ((-0.20, 0.10), (0.50, -0.40), (-0.20, -0.40)),
    ((0.10, -0.20), (-0.40, 0.50), (-0.20, -0.40)),
])
def test_worst_of_setup_and_hold(slow, fast, expected):
    slacks = flow_report.corner_slacks(finish_metrics(slow, fast))
    assert min(slacks["slow"]) == pytest.approx(expected[0])
    assert min(slacks["fast"]) == pytest.approx(expected[1])


def test_corners_are_not_swapped(tmp_path, capsys):
    root = work_tree(tmp_path, finish=None)
    metrics = finish_metrics((5.0, 0.25), (7.0, 0.75))
    root.joinpath("logs", *BASE, "6_report.json").write_text(json.dumps(metrics))
    _, values = run(root, capsys)
    assert values["slack_slow_ns"] == pytest.approx(0.25)
    assert values["slack_fast_ns"] == pytest.approx(0.75)


def test_disagreement_with_the_flow_worst_fails():
    metrics = finish_metrics((1.0, 0.5), (2.0, 0.3))
    metrics["finish__timing__hold__ws"] = 0.15
    with pytest.raises(flow_report.ReportError, match="differs"):
        flow_report.corner_slacks(metrics)


# ----------------------------------------------------------------------------
# Missing or garbled reports fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["route", "finish", "drc"])
def test_missing_report_fails(tmp_path, capsys, missing):
    root = work_tree(tmp_path, **{missing: None})
    status, values = run(root, capsys)
    assert status == 1
    assert values == {}


@pytest.mark.parametrize("files", [
    {"finish": "6_report_cut.json"},
    {"drc": "6_drc_cut.lyrdb"},
    {"route": "6_report.json"},
    {"finish": "5_2_route.json"},
])
def test_garbled_report_fails(tmp_path, capsys, files):
    status, values = run(work_tree(tmp_path, **files), capsys)
    assert status == 1
    assert values == {}


@pytest.mark.parametrize("value", [1e30, "N/A", None, float("nan")])
def test_untimed_or_unparsed_slack_fails(value):
    metrics = finish_metrics((1.0, 0.5), (2.0, 0.3))
    metrics["finish__timing__setup__ws__corner:fast"] = value
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(metrics)


def test_drc_report_of_another_cell_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text((CASES / "6_drc.lyrdb").read_text().replace(
        "<top-cell>sequencer</top-cell>", "<top-cell>gcd</top-cell>"))
    with pytest.raises(flow_report.ReportError, match="top cell"):
        flow_report.drc_markers(path, "sequencer")


def test_negative_count_fails():
    with pytest.raises(flow_report.ReportError, match="not a count"):
        flow_report.violations({"detailedroute__route__drc_errors": -1,
                                "detailedroute__antenna__violating__pins": 0}, 0)
