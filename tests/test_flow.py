import shutil
from pathlib import Path

import pytest

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).parent / "cases"


def copy_case(tmp_path, name, target=None):
    path = tmp_path / (target or name)
    shutil.copy(CASES / name, path)
    return path


# CORNER SLACK

def test_corner_slack_known_values():
    figures = reports.corner_slack(CASES / "flow_corner_slack.rpt")
    assert figures[("slow", "setup")].value == pytest.approx(1.2345)
    assert figures[("slow", "hold")].value == pytest.approx(0.0871)
    assert figures[("fast", "setup")].value == pytest.approx(4.5021)
    assert figures[("fast", "hold")].value == pytest.approx(0.0512)
    assert figures[("fast", "hold")].source.endswith("flow_corner_slack.rpt:7")


def test_corner_slack_negative_keeps_sign():
    figures = reports.corner_slack(CASES / "flow_corner_slack_negative.rpt")
    assert figures[("slow", "setup")].value == pytest.approx(-0.4130)
    assert figures[("slow", "hold")].value == pytest.approx(-0.0215)
    assert figures[("fast", "hold")].value == pytest.approx(0.1102)


def test_corner_slack_garbled_line_fails():
    with pytest.raises(ReportError, match=r"flow_corner_slack_garbled.rpt:3: unparsed"):
        reports.corner_slack(CASES / "flow_corner_slack_garbled.rpt")


def test_corner_slack_missing_corner_fails():
    with pytest.raises(ReportError, match="fast hold"):
        reports.corner_slack(CASES / "flow_corner_slack_missing_corner.rpt")


def test_corner_slack_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reports.corner_slack(tmp_path / "6_corner_slack.rpt")


def test_corner_slack_repeated_line_fails(tmp_path):
    path = copy_case(tmp_path, "flow_corner_slack.rpt")
    path.write_text(path.read_text() + "corner slow setup worst slack 9.0000\n")
    with pytest.raises(ReportError, match="second setup"):
        reports.corner_slack(path)


# STOCK FINAL REPORT

@pytest.mark.parametrize("case, setup, hold", [
    ("flow_finish.rpt", 1.23, 0.05),
    ("flow_finish_negative.rpt", -0.41, -0.02),
])
def test_finish_slack(case, setup, hold):
    figures = reports.finish_slack(CASES / case)
    assert figures["max"].value == pytest.approx(setup)
    assert figures["min"].value == pytest.approx(hold)


@pytest.mark.parametrize("corners, finish", [
    ("flow_corner_slack.rpt", "flow_finish.rpt"),
    ("flow_corner_slack_negative.rpt", "flow_finish_negative.rpt"),
])
def test_corners_agree_with_finish(corners, finish):
    reports.check_against_finish(reports.corner_slack(CASES / corners), reports.finish_slack(CASES / finish))


def test_corner_swap_still_agrees(tmp_path):
    # The worst setup moves to the fast corner and the worst hold to the slow one.
    text = (CASES / "flow_corner_slack.rpt").read_text()
    swapped = text.replace("corner slow", "corner tmp").replace("corner fast", "corner slow").replace("corner tmp", "corner fast")
    path = tmp_path / "swapped.rpt"
    path.write_text(swapped)
    figures = reports.corner_slack(path)
    assert figures[("fast", "setup")].value == pytest.approx(1.2345)
    assert figures[("slow", "hold")].value == pytest.approx(0.0512)
    reports.check_against_finish(figures, reports.finish_slack(CASES / "flow_finish.rpt"))


def test_corners_against_other_finish_fail():
    with pytest.raises(ReportError, match="worst setup"):
        reports.check_against_finish(reports.corner_slack(CASES / "flow_corner_slack.rpt"),
                                     reports.finish_slack(CASES / "flow_finish_negative.rpt"))


def test_finish_without_hold_fails(tmp_path):
    path = copy_case(tmp_path, "flow_finish.rpt")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "worst slack min" not in line))
    with pytest.raises(ReportError, match="no worst slack min"):
        reports.finish_slack(path)


# ROUTING AND ANTENNAS

def test_route_drc_clean():
    figure = reports.route_drc(CASES / "flow_route.log", CASES / "flow_route_drc_clean.rpt")
    assert figure.value == 0
    assert figure.source.endswith(f"flow_route.log:{last_line_with(CASES / 'flow_route.log', 'Number of violations')}")


def test_route_drc_counts_last_pass():
    figure = reports.route_drc(CASES / "flow_route_violations.log", CASES / "flow_route_drc_two.rpt")
    assert figure.value == 2


def test_route_drc_report_disagrees_fails():
    with pytest.raises(ReportError, match="0 violation entries against 2"):
        reports.route_drc(CASES / "flow_route_violations.log", CASES / "flow_route_drc_clean.rpt")


def test_route_drc_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reports.route_drc(CASES / "flow_route.log", tmp_path / "5_route_drc.rpt")


def test_route_drc_garbled_line_fails(tmp_path):
    path = copy_case(tmp_path, "flow_route.log")
    path.write_text(path.read_text().replace("Number of violations = 0.", "Number of violations = none."))
    with pytest.raises(ReportError, match="unparsed"):
        reports.route_drc(path, CASES / "flow_route_drc_clean.rpt")


def test_route_drc_log_without_count_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(ReportError, match="no line"):
        reports.route_drc(path, CASES / "flow_route_drc_clean.rpt")


def test_antenna_counts():
    nets, pins = reports.antenna(CASES / "flow_route.log")
    assert (nets.value, pins.value) == (0, 0)
    nets, pins = reports.antenna(CASES / "flow_route_violations.log")
    assert (nets.value, pins.value) == (1, 3)


def test_antenna_garbled_line_fails(tmp_path):
    path = copy_case(tmp_path, "flow_route.log")
    path.write_text(path.read_text().replace("Found 0 net violations", "Found some net violations"))
    with pytest.raises(ReportError, match="unparsed"):
        reports.antenna(path)


def last_line_with(path, text):
    return max(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)
