import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def imported_modules(path):
    tree = ast.parse(path.read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
    return found


def test_train_never_imports_the_lane_runner():
    offenders = [path.name for path in sorted((ROOT / "train").glob("*.py")) if "lane.run" in imported_modules(path)]
    assert offenders == []


def test_the_lane_package_below_its_runner_never_imports_train():
    below = [path for path in sorted((ROOT / "lane").glob("*.py")) if path.stem not in ("run", "step_check", "plots")]
    offenders = [path.name for path in below
                 if any(name == "train" or name.startswith("train.") for name in imported_modules(path))]
    assert offenders == []


def test_the_import_check_sees_a_runner_import(tmp_path):
    sample = tmp_path / "sample.py"
    sample.write_text("from lane import run as lane_run\n")
    assert "lane.run" in imported_modules(sample)
