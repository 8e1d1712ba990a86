from pathlib import Path

import pytest

from tools import flow_figures

CASES = Path(__file__).parent / "cases"


def slack_text(name):
    return (CASES / name).read_text()


def swap_corners(text):
    """The same report with the fast corner's sections ahead of the slow one's."""
    start = text.index("corner fast")
    return text[start:] + text[:start]


def test_met_slack():
    slacks = flow_figures.path_slacks(slack_text("flow_slack_met.rpt"))
    assert flow_figures.worst_slack(slacks, ["slow", "fast"], "max") == 377.3522
    assert flow_figures.worst_slack(slacks, ["slow", "fast"], "min") == 0.1224


def test_violated_slack():
    slacks = flow_figures.path_slacks(slack_text("flow_slack_violated.rpt"))
    assert flow_figures.worst_slack(slacks, ["slow", "fast"], "max") == -0.4123
    assert flow_figures.worst_slack(slacks, ["slow", "fast"], "min") == -0.0310


# the worst setup lies at slow in one case and at fast in the other, and hold the other way round
@pytest.mark.parametrize("name, setup, hold", [
    ("flow_slack_met.rpt", 377.3522, 0.1224),
    ("flow_slack_violated.rpt", -0.4123, -0.0310),
])
def test_worst_in_both_orders(name, setup, hold):
    for text in (slack_text(name), swap_corners(slack_text(name))):
        for corners in (["slow", "fast"], ["fast", "slow"]):
            slacks = flow_figures.path_slacks(text)
            assert flow_figures.worst_slack(slacks, corners, "max") == setup
            assert flow_figures.worst_slack(slacks, corners, "min") == hold


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.path_slacks(slack_text("flow_slack_garbled.rpt"))


def test_slack_sign_against_verdict_fails():
    text = slack_text("flow_slack_met.rpt").replace("0.1224   slack (MET)", "0.1224   slack (VIOLATED)")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.path_slacks(text)


def test_missing_corner_fails():
    text = slack_text("flow_slack_met.rpt")
    slacks = flow_figures.path_slacks(text[:text.index("corner fast")])
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack(slacks, ["slow", "fast"], "max")


def test_no_paths_fails():
    text = "corner slow path_delay max\nNo paths found.\n"
    with pytest.raises(flow_figures.ReportError):
        flow_figures.path_slacks(text)


def test_route_drc_count():
    assert flow_figures.route_drc_count((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert flow_figures.route_drc_count("") == 0


def test_route_drc_without_bbox_fails():
    text = (CASES / "flow_route_drc.rpt").read_text()
    broken = "\n".join(line for line in text.splitlines() if "Metal3" not in line)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_drc_count(broken)


def test_route_drc_text_without_violation_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_drc_count("detailed route aborted\n")


def test_antenna_count():
    assert flow_figures.antenna_count((CASES / "flow_checks.log").read_text()) == 2


def test_antenna_summary_missing_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_count("[INFO ANT-0001] Found 0 pin violations.\n")


def test_main_prints_figures(capsys):
    code = flow_figures.main([
        "--slack", str(CASES / "flow_slack_met.rpt"),
        "--route-drc", str(CASES / "flow_route_drc.rpt"),
        "--antennas", str(CASES / "flow_checks.log"),
    ])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 377.3522",
        "hold_slack_ns = 0.1224",
        "route_violations = 5",
    ]


def test_main_missing_report_fails(capsys, tmp_path):
    code = flow_figures.main([
        "--slack", str(tmp_path / "final_slack.rpt"),
        "--route-drc", str(CASES / "flow_route_drc.rpt"),
        "--antennas", str(CASES / "flow_checks.log"),
    ])
    assert code != 0
    assert capsys.readouterr().out == ""
