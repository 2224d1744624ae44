import numpy as np
import pytest

from model import budget, plots
from test_budget import CENTRE, UI, make_values, random_bits, trapezoid_eye, vref_table, write_values


@pytest.fixture
def run_folder(tmp_path):
    bits = random_bits()
    t, y = trapezoid_eye(bits, 150.0, 100.0, 100.0)
    write_values(tmp_path / "values.txt", make_values())
    (tmp_path / "vref.txt").write_text("# burlap-strobe vref ss\n" + "".join(f"{int(code)} {volts}\n" for code, volts in vref_table()))
    np.savetxt(tmp_path / "eye.txt", np.column_stack([t, y]), fmt="%.6g")
    np.savetxt(tmp_path / "bits.txt", np.column_stack([bits, bits[::-1], 1 - bits]), fmt="%d")
    (tmp_path / "eye_tb.log").write_text(f"sample_even_ps = {CENTRE}\nsample_odd_ps = {CENTRE + UI}\n")
    (tmp_path / "byte_tb.log").write_text("converged = 1\nvref_code = 40\ndelay_code = 120\n")
    vref, delay = np.meshgrid(np.arange(20, 60, 2), np.arange(0, 256, 8), indexing="ij")
    passed = (np.abs(vref - 40) < 12) & (np.abs(delay - 120) < 60)
    np.savetxt(tmp_path / "passmap.txt", np.column_stack([vref.ravel(), delay.ravel(), passed.ravel()]), fmt="%d")
    images = tmp_path / "images"
    images.mkdir()
    return tmp_path, images


def test_folder_budget(run_folder):
    folder, _ = run_folder
    result, supply_cost, trained = budget.folder_budget(folder)
    assert trained == {"vref_code": 40.0, "delay_code": 120.0}
    assert supply_cost == pytest.approx((2.0 + 3.0 * 120 / 255) * 17.1 / UI)
    assert [slicer.phase_ps for slicer in result.slicers] == [CENTRE, CENTRE + UI]
    assert 0.2 < result.margin_left_ui < result.margin_right_ui < 0.5


def test_plots_are_written(run_folder):
    folder, images = run_folder
    for path in (plots.bathtub(folder, "ss", images), plots.training_trace(folder, "ss", images)):
        assert path.exists() and path.stat().st_size > 1000
        assert path.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("row", ["40 300 1", "40 120 2", "64 120 1", "40 120.5 1", "40 120"])
def test_bad_passmap(run_folder, row):
    folder, images = run_folder
    with open(folder / "passmap.txt", "a") as handle:
        handle.write(row + "\n")
    with pytest.raises(budget.BudgetError):
        plots.training_trace(folder, "ss", images)


def test_missing_chosen_point(run_folder):
    folder, images = run_folder
    (folder / "byte_tb.log").write_text("vref_code = 40\n")
    with pytest.raises(budget.BudgetError, match="delay_code"):
        plots.training_trace(folder, "ss", images)
