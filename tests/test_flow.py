import json
import shutil
from pathlib import Path

import pytest

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).parent / "cases"

# flow_corner_slack.rpt, flow_report.json, flow_finish.rpt, flow_route.log and flow_route_drc_clean.rpt
# are trimmed from the reports of one finished flow run, `python3 -m flow.run` at b967cc9
# (development run). The other flow cases are written by hand.
RUN = {
    ("slow", "setup"): 0.1656, ("slow", "hold"): 0.0898,
    ("fast", "setup"): 3.0751, ("fast", "hold"): 0.0480,
}
RUN_METRICS = {"setup": 0.165591, "hold": 0.0480487}

# Report names of the stock flow, for the whole reader
STOCK_NAMES = {
    "flow_corner_slack.rpt": "reports/6_corner_slack.rpt",
    "flow_finish.rpt": "reports/6_finish.rpt",
    "flow_route_drc_clean.rpt": "reports/5_route_drc.rpt",
    "flow_report.json": "logs/6_report.json",
    "flow_route.log": "logs/5_2_route.log",
}


def copy_case(tmp_path, name, target=None):
    path = tmp_path / (target or name)
    shutil.copy(CASES / name, path)
    return path


def stock_folders(tmp_path):
    for case, name in STOCK_NAMES.items():
        path = tmp_path / name
        path.parent.mkdir(exist_ok=True)
        shutil.copy(CASES / case, path)
    return tmp_path / "reports", tmp_path / "logs"


def drop_key(tmp_path, key):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    del metrics[key]
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    return path


def last_line_with(path, text):
    return max(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


# CORNER SLACK

def test_corner_slack_known_values():
    figures = reports.corner_slack(CASES / "flow_corner_slack.rpt")
    for key, value in RUN.items():
        assert figures[key].value == pytest.approx(value)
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


# STOCK METRICS

def test_metrics_known_values():
    figures = reports.metrics_slack(CASES / "flow_report.json")
    assert figures["setup"].value == pytest.approx(RUN_METRICS["setup"])
    assert figures["hold"].value == pytest.approx(RUN_METRICS["hold"])
    assert figures["hold"].source.endswith("flow_report.json:finish__timing__hold__ws")


def test_metrics_without_hold_fails(tmp_path):
    with pytest.raises(ReportError, match="no finish__timing__hold__ws"):
        reports.metrics_slack(drop_key(tmp_path, "finish__timing__hold__ws"))


def test_metrics_without_setup_fails(tmp_path):
    with pytest.raises(ReportError, match="no finish__timing__setup__ws"):
        reports.metrics_slack(drop_key(tmp_path, "finish__timing__setup__ws"))


@pytest.mark.parametrize("value", ['"N/A"', "null", "true"])
def test_metrics_garbled_value_fails(tmp_path, value):
    path = copy_case(tmp_path, "flow_report.json")
    metrics = json.loads(path.read_text())
    path.write_text(path.read_text().replace(json.dumps(metrics["finish__timing__hold__ws"]), value, 1))
    with pytest.raises(ReportError, match="unparsed finish__timing__hold__ws"):
        reports.metrics_slack(path)


def test_metrics_truncated_file_fails(tmp_path):
    path = copy_case(tmp_path, "flow_report.json")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ReportError, match="unparsed metrics"):
        reports.metrics_slack(path)


def test_metrics_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reports.metrics_slack(tmp_path / "6_report.json")


# STOCK FINAL REPORT

@pytest.mark.parametrize("case, setup", [
    ("flow_finish.rpt", 0.17),
    ("flow_finish_negative.rpt", -0.41),
])
def test_finish_slack(case, setup):
    figures = reports.finish_slack(CASES / case)
    assert list(figures) == ["setup"]
    assert figures["setup"].value == pytest.approx(setup)


def test_finish_without_setup_fails(tmp_path):
    path = copy_case(tmp_path, "flow_finish.rpt")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "worst slack max" not in line))
    with pytest.raises(ReportError, match="no worst slack max"):
        reports.finish_slack(path)


def test_finish_garbled_line_fails(tmp_path):
    path = copy_case(tmp_path, "flow_finish.rpt")
    path.write_text(path.read_text().replace("worst slack max", "worst slack max about"))
    with pytest.raises(ReportError, match="unparsed"):
        reports.finish_slack(path)


# AGREEMENT WITH THE STOCK FIGURES

def test_corners_agree_with_stock():
    corners = reports.corner_slack(CASES / "flow_corner_slack.rpt")
    reports.check_against_stock(corners, reports.metrics_slack(CASES / "flow_report.json"),
                                reports.METRICS_TOLERANCE_NS)
    reports.check_against_stock(corners, reports.finish_slack(CASES / "flow_finish.rpt"),
                                reports.FINISH_TOLERANCE_NS)


def test_negative_corners_agree_with_finish():
    reports.check_against_stock(reports.corner_slack(CASES / "flow_corner_slack_negative.rpt"),
                                reports.finish_slack(CASES / "flow_finish_negative.rpt"),
                                reports.FINISH_TOLERANCE_NS)


def test_corner_swap_still_agrees(tmp_path):
    # The worst setup and the worst hold move to the other corner.
    text = (CASES / "flow_corner_slack.rpt").read_text()
    swapped = text.replace("corner slow", "corner tmp").replace("corner fast", "corner slow").replace("corner tmp", "corner fast")
    path = tmp_path / "swapped.rpt"
    path.write_text(swapped)
    figures = reports.corner_slack(path)
    assert figures[("fast", "setup")].value == pytest.approx(RUN[("slow", "setup")])
    assert figures[("slow", "hold")].value == pytest.approx(RUN[("fast", "hold")])
    reports.check_against_stock(figures, reports.metrics_slack(CASES / "flow_report.json"),
                                reports.METRICS_TOLERANCE_NS)
    reports.check_against_stock(figures, reports.finish_slack(CASES / "flow_finish.rpt"),
                                reports.FINISH_TOLERANCE_NS)


def test_corners_against_other_finish_fail():
    with pytest.raises(ReportError, match="worst setup"):
        reports.check_against_stock(reports.corner_slack(CASES / "flow_corner_slack.rpt"),
                                    reports.finish_slack(CASES / "flow_finish_negative.rpt"),
                                    reports.FINISH_TOLERANCE_NS)


def test_corners_against_other_metrics_fail():
    with pytest.raises(ReportError, match="worst hold"):
        reports.check_against_stock(reports.corner_slack(CASES / "flow_corner_slack_negative.rpt"),
                                    {"hold": reports.metrics_slack(CASES / "flow_report.json")["hold"]},
                                    reports.METRICS_TOLERANCE_NS)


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


# WHOLE READER

def test_read_all_on_the_run(tmp_path):
    figures = reports.read_all(*stock_folders(tmp_path))
    assert figures["route_drc_violations"].value == 0
    assert figures["antenna_violations"].value == 0
    assert figures["antenna_pin_violations"].value == 0
    for (corner, check), value in RUN.items():
        assert figures[f"{check}_slack_{corner}_ns"].value == pytest.approx(value)


@pytest.mark.parametrize("name", sorted(STOCK_NAMES.values()))
def test_read_all_without_a_report_fails(tmp_path, name):
    folders = stock_folders(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ReportError, match="missing"):
        reports.read_all(*folders)


def test_read_all_without_hold_key_fails(tmp_path):
    folders = stock_folders(tmp_path)
    shutil.copy(drop_key(tmp_path, "finish__timing__hold__ws"), tmp_path / "logs" / "6_report.json")
    with pytest.raises(ReportError, match="no finish__timing__hold__ws"):
        reports.read_all(*folders)
