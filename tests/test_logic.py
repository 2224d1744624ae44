import tomllib

import numpy as np
import pytest

from train import logic
from train.logic import CaseError, PassMap

CORNERS = ["tt", "ss", "ff"]

CASE = """
[[case]]
name = "offset"
corners = ["tt", "ss"]
mode = "zq"
expect = "converge"
zq_extra_offset_mv = 20
same_codes_as = "corner"
"""


def write(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


# CASES

def test_project_cases_count():
    runs = logic.read_cases(logic.CASES, CORNERS)
    assert len(runs) == 34
    rows = tomllib.loads((logic.spice.ROOT / "signoff" / "slice.toml").read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "logic.cases")
    assert row["min"] == row["max"] == len(runs)
    assert len({run["name"] for run in runs}) == len(runs)
    offsets = [run for run in runs if run["name"].startswith("zq_offset_")]
    assert len(offsets) == 6
    assert all(run["same_codes_as"] == f"corner_{run['corner']}" for run in offsets)


def test_case_runs_and_reference(tmp_path):
    runs = logic.read_cases(write(tmp_path, CASE), CORNERS)
    assert [run["name"] for run in runs] == ["corner_tt", "corner_ss", "corner_ff", "offset_tt", "offset_ss"]
    assert runs[4]["zq_extra_offset_mv"] == 20 and runs[4]["same_codes_as"] == "corner_ss"
    assert "same_codes_as" not in runs[0]


def test_sweep_gives_one_run_per_value(tmp_path):
    text = CASE.replace("zq_extra_offset_mv = 20", "zq_extra_offset_mv = [20, -20, 10]")
    runs = logic.read_cases(write(tmp_path, text), CORNERS)
    assert [run["zq_extra_offset_mv"] for run in runs[3:]] == [20, -20, 10, 20, -20, 10]
    assert runs[-1]["name"] == "offset_ss_2"


@pytest.mark.parametrize("text, message", [
    (CASE.replace("[[case]]", "[[cases]]"), "only"),
    (CASE + '\n[[check]]\nname = "x"\n', "only"),
    ('title = "cases"\n' + CASE, "only"),
    ("", "no"),
    (CASE.replace('corners = ["tt", "ss"]', "corners = []"), "no corner"),
    (CASE.replace('corners = ["tt", "ss"]', 'corners = "tt"'), "no corner"),
    (CASE.replace('corners = ["tt", "ss"]', 'corners = ["tt", "nokit"]'), "nokit"),
    (CASE.replace("zq_extra_offset_mv = 20", "zq_extra_offset_mv = []"), "no value"),
    (CASE.replace("zq_extra_offset_mv = 20", "zq_offset = 20"), "unknown"),
    (CASE.replace('mode = "zq"\n', ""), "lacks"),
    (CASE + CASE, "twice"),
    (CASE.replace('"corner"', '"offset"'), "not corner"),
    (CASE.replace('mode = "zq"', 'mode = "half"'), "bad mode"),
    (CASE + "[[case\n", "unreadable"),
])
def test_bad_case_files_stop(tmp_path, text, message):
    with pytest.raises(CaseError, match=message):
        logic.read_cases(write(tmp_path, text), CORNERS)


def test_missing_case_file_stops(tmp_path):
    with pytest.raises(CaseError, match="unreadable"):
        logic.read_cases(tmp_path / "none.toml", CORNERS)


# CODES AGAINST THE REFERENCE CASE

@pytest.mark.parametrize("pu, pd, misses", [(30, 41, 0), (31, 40, 0), (29, 42, 0), (32, 41, 1), (30, 39, 1),
                                             (30, 43, 1), (31, 43, 0), (29, 39, 0), (31, 44, 1), (28, 43, 1), (28, 44, 2),
                                             (33, 38, 2)])
def test_codes_within_one(pu, pd, misses):
    results = {"corner_tt": {"pu_code": 30.0, "pd_code": 41.0}}
    run = {"same_codes_as": "corner_tt"}
    assert len(logic.code_misses(run, {"pu_code": pu, "pd_code": pd}, results)) == misses


def test_codes_without_reference_fail():
    run = {"same_codes_as": "corner_tt"}
    assert logic.code_misses(run, {"pu_code": 30, "pd_code": 41}, {}) == ["the reference case corner_tt has no codes"]
    assert logic.code_misses({}, {"pu_code": 30, "pd_code": 41}, {}) == []


# EYE

def test_eye_matrix_rows_are_bits():
    t = 5.0 * np.arange(3 * 125)
    levels = logic.eye_matrix(t, t / 10, 3, 625.0)
    assert levels.shape == (3, 125)
    assert levels[1, 0] == 62.5 and levels[2, 4] == 127.0


@pytest.mark.parametrize("t_shift, points, message", [(0.0, 374, "points"), (2.5, 375, "grid")])
def test_eye_matrix_off_grid_fails(t_shift, points, message):
    t = 5.0 * np.arange(points) + t_shift
    with pytest.raises(CaseError, match=message):
        logic.eye_matrix(t, np.zeros(points), 3, 625.0)


def test_garbled_eye_file_fails(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("0.0 1.0\n5.0 x\n")
    with pytest.raises(CaseError, match="unreadable"):
        logic.read_eye(path)
    path.write_text("0.0 1.0 2.0\n5.0 1.0 2.0\n")
    with pytest.raises(CaseError, match="two columns"):
        logic.read_eye(path)
    with pytest.raises(CaseError, match="unreadable"):
        logic.read_eye(tmp_path / "none.txt")


def square_eye(bits, open_from, open_to, latency, points=125, level=100.0):
    """Bit n drives +-LEVEL at grid points OPEN_FROM to OPEN_TO of the row LATENCY bits later, and
    levels of random sign shut the eye everywhere else."""
    count = bits.size
    levels = level * np.where(np.random.default_rng(11).integers(0, 2, (count, points)) == 1, 1.0, -1.0)
    for row in range(latency, count):
        levels[row, open_from:open_to] = level if bits[row - latency] else -level
    return levels


def bits_of(count, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


@pytest.mark.parametrize("latency", [0, 3])
def test_openings_find_the_open_points(latency):
    bits = bits_of(200)
    result = logic.openings(square_eye(bits, 40, 90, latency), bits, 0.0, latency_ui=8)
    assert np.flatnonzero(result).tolist() == list(range(40, 90))


def test_openings_threshold_and_polarity():
    bits = bits_of(200)
    levels = square_eye(bits, 40, 90, 1)
    assert not logic.openings(levels, bits, 150.0, latency_ui=8).any()
    assert not logic.openings(-levels, bits, 0.0, latency_ui=8).any()
    assert logic.openings(levels, bits, 99.0, latency_ui=8).sum() == 50


def test_openings_latency_beyond_search_is_shut():
    bits = bits_of(200)
    assert not logic.openings(square_eye(bits, 40, 90, 9), bits, 0.0, latency_ui=8).any()


def test_openings_bad_bits_fail():
    bits = bits_of(200)
    with pytest.raises(CaseError, match="bits"):
        logic.openings(square_eye(bits, 40, 90, 1), bits[:-1], 0.0, latency_ui=8)
    with pytest.raises(CaseError, match="too few"):
        logic.openings(square_eye(bits[:10], 40, 90, 1), bits[:10], 0.0, latency_ui=8)


# PASS MAP

def test_vref_weights_between_tabulated_codes():
    vref = 0.9 + 0.01 * np.arange(64) + 0.0001 * np.arange(64) ** 2
    weights = logic.vref_weights(vref)
    assert weights[0][:2] == (0, 1) and weights[0][2] == pytest.approx(0.0)
    assert weights[8][2] in (0.0, 1.0)
    low, high, weight = weights[12]
    assert (low, high) == (1, 2)
    assert weight == pytest.approx((vref[12] - vref[8]) / (vref[16] - vref[8]))
    assert 0.45 < weight < 0.55
    assert weights[60][:2] == (7, 8)
    assert weights[63][2] == pytest.approx(1.0)
    with pytest.raises(CaseError, match="rise"):
        logic.vref_weights(vref[::-1])


def test_interpolation_is_linear_between_codes():
    tabulated = [np.full((2, 3), 10.0 * index) for index in range(9)]
    weights = [(1, 2, 0.25), (7, 8, 1.0)]
    levels = logic.interpolated(tabulated, weights)
    assert levels[0][0, 0] == pytest.approx(12.5)
    assert levels[1][1, 2] == pytest.approx(80.0)


@pytest.mark.parametrize("passing, eyes", [
    ("0011100000111111000", [(2, 4), (10, 15)]),
    ("1110001110", [(6, 8)]),
    ("0000011111", []),
    ("1111111111", []),
])
def test_whole_eyes_need_failing_codes_on_both_sides(passing, eyes):
    assert logic.whole_eyes([char == "1" for char in passing]) == eyes


def linear_map(rows, rise_ps=100.0, riseb_ps=725.0, step_ps=5.0, fall_step_ps=5.0):
    return PassMap(open=np.array(rows), delay_ps=200.0 + step_ps * np.arange(256),
                   delay_fall_ps=210.0 + fall_step_ps * np.arange(256), rise_ps=rise_ps, riseb_ps=riseb_ps,
                   ui_ps=625.0)


def open_row(first, last, points=125):
    row = np.zeros(points, dtype=bool)
    row[first:last + 1] = True
    return row


def test_pass_map_places_codes_by_the_delay_table():
    # Grid points 40 to 90 are 200 to 450 ps; code d samples at 100 + 5 d ps, repeating every 125 codes.
    passes = linear_map([open_row(40, 90)]).passes(0, 0.0)
    assert np.flatnonzero(passes[:125]).tolist() == list(range(20, 71))
    assert passes[145] and not passes[144] and not passes[196]
    shifted = linear_map([open_row(40, 90)]).passes(0, 50.0)
    assert np.flatnonzero(shifted[:125]).tolist() == list(range(10, 61))


def test_pass_map_needs_both_slicers():
    passes = linear_map([open_row(40, 90)], riseb_ps=775.0).passes(0, 0.0)
    assert np.flatnonzero(passes[:125]).tolist() == list(range(20, 61))


def test_pass_map_moves_the_odd_slicer_by_the_fall_column():
    # The odd slicer gains 0.2 ps a code on the even one, so it leaves grid points 40 to 90 after code 67.
    passes = linear_map([open_row(40, 90)], riseb_ps=725.0, fall_step_ps=5.2).passes(0, 0.0)
    assert np.flatnonzero(passes[:125]).tolist() == list(range(20, 68))


def test_pass_map_widest_whole_eye():
    pass_map = linear_map([open_row(40, 90), open_row(30, 110)])
    assert pass_map.widest(0, 0.0) == 51
    assert pass_map.widest(1, 0.0) == 81


def full_map(widths):
    return linear_map([open_row(60 - width // 2, 60 + width // 2) for width in widths])


@pytest.mark.parametrize("widths, vref, misses", [
    ([40, 80] + [10] * 62, 1, 0),
    ([40, 80] + [10] * 62, 0, 1),
    ([80, 40] + [10] * 62, 0, 0),
    ([80, 40] + [10] * 62, 1, 1),
    ([78, 80] + [10] * 62, 0, 0),
])
def test_trained_vref_against_widest_window(widths, vref, misses):
    pass_map = full_map(widths)
    centre = round(np.mean(logic.whole_eyes(pass_map.passes(vref, 0.0))[0]))
    run = {"strobe_shift_ps": 0.0, "start_delay_code": 0}
    found = logic.model_misses(run, {"vref_code": vref, "delay_code": centre}, pass_map)
    assert len(found) == misses
    assert all("window" in message for message in found)


@pytest.mark.parametrize("eye", [0, 1])
@pytest.mark.parametrize("offset, misses", [(0, 0), (3, 0), (-3, 0), (4, 1), (-5, 1)])
def test_trained_delay_against_whole_eye(eye, offset, misses):
    pass_map = full_map([40] * 64)
    eyes = logic.whole_eyes(pass_map.passes(0, 0.0))
    assert len(eyes) == 2
    first, last = eyes[eye]
    run = {"strobe_shift_ps": 0.0, "start_delay_code": 0}
    delay = (first + last) // 2 + offset
    assert len(logic.model_misses(run, {"vref_code": 0, "delay_code": delay}, pass_map)) == misses


def test_cut_eye_is_no_whole_eye():
    # The eye at the start of the line is cut by code 0, so its centre is no answer.
    pass_map = linear_map([open_row(0, 50) | open_row(110, 124)] * 64)
    cut = logic.runs_of(pass_map.passes(0, 0.0))[0]
    assert cut[0] == 0
    run = {"strobe_shift_ps": 0.0, "start_delay_code": 0}
    found = logic.model_misses(run, {"vref_code": 0, "delay_code": cut[1] // 2}, pass_map)
    assert any("centre" in message for message in found)


@pytest.mark.parametrize("shift_ps, failing", [(0.0, [255, 0]), (80.0, [0]), (290.0, [255]), (150.0, [])])
def test_step_codes_must_pass_in_the_model(shift_ps, failing):
    # Code 0 samples at 100 ps and code 255 at 125 ps after a bit reference, and the eye is open from
    # 200 to 400 ps.
    pass_map = full_map([40] * 64)
    first, last = logic.whole_eyes(pass_map.passes(0, shift_ps))[0]
    run = {"strobe_shift_ps": shift_ps, "start_delay_code": 255}
    found = logic.model_misses(run, {"vref_code": 0, "delay_code": (first + last) // 2}, pass_map)
    assert [int(message.split()[6]) for message in found] == failing
