import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("make_results", ROOT / "doc" / "make_results.py")
make_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_results)


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASE, tmp_path / "tree")
    (tmp_path / "tree" / "doc").mkdir()
    return tmp_path / "tree"


def rows(tree):
    return {cells[0]: cells for cells in make_results.table_rows(tree / "reports", tree)}


def test_values_limits_and_status(tree):
    found = rows(tree)
    assert found["bit_errors"][2:] == ["at most 0", "0", "0", "2", "schematic, extracted delay line", "failed"]
    assert found["margin"][2:] == ["at least 0.15 UI", "0.35", "0.31", "0.33", "model (schematic, extracted delay line)", "met"]
    assert found["fine_step"][2:] == ["at most 15 ps", "10.02", "12.35", "11.34", "extracted layout", "met"]


def test_statistic_bounds_and_open_row(tree):
    found = rows(tree)
    assert found["offset"][3] == "-13.1 to 15.2 (3sigma of 20 samples)"
    assert found["flow_drc"][3:] == ["", "", "", "not run", "open"]


def test_stretch_row_judged_from_its_values(tree):
    assert rows(tree)["time"][-1] == "not met (stretch)"


def test_readme_section_replaced_once(tree):
    make_results.write(tree / "reports", "the run of abc1234", tree)
    readme = (tree / "README.md").read_text()
    assert "old" not in readme and readme.endswith("More text.\n")
    assert "| fine_step |" in readme and "the run of abc1234" in readme
    assert "   * - offset" in (tree / "doc" / "results.rst").read_text()


def test_garbled_value_fails(tree):
    path = tree / "reports" / "signoff" / "slice" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.31,UI", "n/a,UI"))
    with pytest.raises(make_results.ResultsError, match="margin"):
        rows(tree)


def test_missing_report_fails(tree):
    (tree / "reports" / "signoff" / "dqs_delay_line" / "report.json").unlink()
    with pytest.raises(make_results.ResultsError, match="report.json"):
        rows(tree)


def test_row_missing_from_report_fails(tree):
    path = tree / "reports" / "signoff" / "slice" / "report.json"
    path.write_text(path.read_text().replace('"margin"', '"other"'))
    with pytest.raises(make_results.ResultsError, match="margin"):
        rows(tree)


def test_readme_without_markers_fails(tree):
    (tree / "README.md").write_text("# project\n")
    with pytest.raises(make_results.ResultsError, match="markers"):
        make_results.write(tree / "reports", "a run", tree)
