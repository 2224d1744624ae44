from pathlib import Path

import numpy as np
import pytest

from lane.measure import (MeasureError, Record, align, balanced_energy_per_bit, compare, compare_slots, crossing_times,
                          read_wrdata, sample, slot_energies, union_eye)
from lane.prbs import prbs

CASES = Path(__file__).parent / "cases"
UI = 625e-12


# WRDATA READER

def test_read_wrdata_ngspice_file():
    t, vectors = read_wrdata(CASES / "measure_wrdata_single.txt", ["V(a)", "i(vdd)", "v(b)"])
    assert t.size == 29 and t[0] == 0.0 and t[-1] == 4e-9
    assert vectors["V(a)"][t == 2e-9] == pytest.approx(1.8)
    assert np.all(vectors["i(vdd)"] == -1.8e-3)
    assert vectors["v(b)"][-1] == pytest.approx(1.64930542)


def test_read_wrdata_rejects_multiple_scales():
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(CASES / "measure_wrdata_multi.txt", ["v(a)"])


HEADER = " time v(a) v(b)\n"


@pytest.mark.parametrize("text, names, message", [
    (None, ["v(a)"], "cannot read"),
    ("", ["v(a)"], "empty"),
    (HEADER, ["v(a)"], "fewer than two"),
    (HEADER + "0 1 2\n1e-9 1 2\n", ["v(c)"], "no column v\\(c\\)"),
    (HEADER + "0 1 2\n1e-9 nan 2\n", ["v(a)"], "NaN"),
    (HEADER + "0 1 2\n1e-9 1 2\n1e-9 1 2\n", ["v(a)"], "does not increase"),
    (HEADER + "0 1 2\n1e-9 1\n", ["v(a)"], "garbled"),
    (HEADER + "0 1 2\n1e-9 1 x\n", ["v(a)"], "garbled"),
    ("0 1 2\n1e-9 1 2\n", ["v(a)"], "wr_vecnames"),
    (" frequency v(a)\n1 2\n2 3\n", ["v(a)"], "not time"),
    (HEADER + "0 1 2\n1e-9 1 2\n", [], "no vector names"),
])
def test_read_wrdata_bad_input(tmp_path, text, names, message):
    path = tmp_path / "measure.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, names)


# SAMPLING AND CROSSINGS

def test_sample_interpolates():
    assert sample([0, 1, 3], [0, 2, -2], [0.5, 2, 3]) == pytest.approx([1, 0, -2])


@pytest.mark.parametrize("t, v, times", [
    ([0, 1, 3], [0, 2, -2], [3.1]),
    ([0, 1, 3], [0, 2, -2], [-0.1]),
    ([0, 1, 3], [0, np.nan, -2], [0.5]),
    ([0, 1, 1], [0, 2, -2], [0.5]),
    ([0, 1, 3], [0, 2], [0.5]),
    ([], [], [0.5]),
    ([0, 1, 3], [0, 2, -2], []),
])
def test_sample_bad_input(t, v, times):
    with pytest.raises(MeasureError):
        sample(t, v, times)


def test_crossing_times_by_edge():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert crossing_times(t, v, 0.25, edge="rise") == pytest.approx([0.25, 2.25])
    assert crossing_times(t, v, 0.25, edge="fall") == pytest.approx([1.75, 3.75])
    assert crossing_times(t, v, 0.25, edge="both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


@pytest.mark.parametrize("v, level, edge", [
    ([0, 1, 0, 1, 0], 1.5, "rise"),
    ([0, 0, 1, 1, 1], 0.5, "fall"),
    ([0, 1, 0, 1, 0], 0.5, "up"),
    ([0, 1, np.inf, 1, 0], 0.5, "rise"),
])
def test_crossing_times_bad_input(v, level, edge):
    with pytest.raises(MeasureError):
        crossing_times([0, 1, 2, 3, 4], v, level, edge=edge)


# BIT ALIGNMENT

def test_align_record_that_starts_early():
    sent = prbs(7, 300)
    received = np.concatenate([np.ones(13, dtype=np.uint8), sent])
    received[[20, 40, 41, 100, 250]] ^= 1
    assert align(sent, received, 20) == (-13, 5)
    assert compare(sent, received, -13) == (300, 5)


def test_align_record_that_starts_late():
    # The lane's record starts after its settling time, so its first bit is a late sent bit.
    sent = prbs(15, 320)
    received = sent[31:].copy()
    received[[3, 200]] ^= 1
    assert align(sent, received, 64) == (31, 2)
    assert compare(sent, received, 31) == (289, 2)
    assert align(sent, received, 30)[1] > 50


def test_compare_pairs_by_signed_offset():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0] * 10, dtype=np.uint8)
    assert compare(sent, sent[5:], 5) == (75, 0)
    assert compare(sent[5:], sent, -5) == (75, 0)
    assert compare(sent, sent[5:], -5)[1] > 0


def periodic_pair(flips):
    pattern = np.array([0, 0, 1, 1])
    sent = pattern[np.arange(200) % 4]
    received = pattern[(np.arange(200) + 2) % 4]
    received[flips] ^= 1
    return sent, received


# Offsets +2 and -2 both fit the period-4 pattern with 198 bits paired. Flips at the start of
# the record are seen only at +2, flips at its end only at -2.
@pytest.mark.parametrize("flips, expected", [
    ([0, 1, 199], (-2, 1)),
    ([0, 198, 199], (2, 1)),
    ([], (-2, 0)),
])
def test_align_picks_fewest_errors_in_both_orders(flips, expected):
    sent, received = periodic_pair(flips)
    assert align(sent, received, 6) == expected


@pytest.mark.parametrize("sent, received, max_offset", [
    (np.zeros(70), np.zeros(60), 10),
    (np.zeros(100), np.r_[np.zeros(99), 2], 3),
    (np.zeros(100), np.r_[np.zeros(99), np.nan], 3),
    ([], np.zeros(100), 3),
    (np.zeros(100), np.zeros(100), -1),
    (np.zeros(100), np.zeros(100), 2.0),
])
def test_align_bad_input(sent, received, max_offset):
    with pytest.raises(MeasureError):
        align(sent, received, max_offset)


def test_compare_bad_offset():
    with pytest.raises(MeasureError):
        compare(np.zeros(100), np.zeros(100), 40)
    with pytest.raises(MeasureError):
        compare(np.zeros(100), np.zeros(100), 1.0)


# EYE

def eye(t, v, ui, t_start, bits, **options):
    return union_eye([Record(t, v, t_start, bits, 0, len(bits))], ui, **options)


def trapezoid(levels, delay, rise, skew):
    # Edges through zero alternate between skew early and skew late, so the eye at zero
    # is 1 - 2 * skew wide. Steps between levels of one sign stay centred on the boundary.
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        shift = (skew if index % 2 else -skew) if levels[index - 1] * levels[index] < 0 else 0.0
        centre = (index + delay) * UI + shift
        times += [centre - rise / 2, centre + rise / 2]
        values += [levels[index - 1], levels[index]]
    times.append((len(levels) + delay + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def run_centres(bits, value):
    return [index for index in range(1, bits.size - 1) if np.all(bits[index - 1:index + 2] == value)]


AMPLITUDE = 0.25
BITS = prbs(7, 127)


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_trapezoid(reverse):
    levels = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    ones = run_centres(BITS, 1)
    zeros = run_centres(BITS, 0)
    weak_ones = [0.6 * AMPLITUDE, 0.8 * AMPLITUDE]
    weak_zeros = [-0.7 * AMPLITUDE, -0.9 * AMPLITUDE]
    if reverse:
        weak_ones.reverse()
        weak_zeros.reverse()
    levels[[ones[0], ones[-1]]] = weak_ones
    levels[[zeros[0], zeros[-1]]] = weak_zeros
    t, v = trapezoid(levels, delay=2.3, rise=0.3 * UI, skew=0.1 * UI)

    result = eye(t, v, UI, 0.0, BITS)
    assert result.latency == 2
    assert abs(result.width_ui - 0.8) <= 1 / 64
    assert abs(result.phase_ui - 0.8) <= 1 / 64
    assert result.height == pytest.approx(1.3 * AMPLITUDE, rel=1e-9)

    swapped = eye(t, -v, UI, 0.0, BITS)
    assert swapped.width_ui == 0.0 and swapped.height < 0


# A glitch at a fixed place in every bit splits the eye into two runs. Of two equal
# runs the earlier is taken.
@pytest.mark.parametrize("glitch, width, phase", [(0.35, 0.53, 0.935), (0.65, 0.53, 0.665), (0.5, 0.38, 0.59)])
def test_eye_picks_wider_run(glitch, width, phase):
    levels = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    corners, values = trapezoid(levels, delay=2.3, rise=0.3 * UI, skew=0.1 * UI)
    t = np.arange(0, corners[-1], UI / 512)
    place = (t / UI - 2.3) % 1
    v = np.interp(t, corners, values) * np.clip((abs(place - glitch) - 0.02) / 0.02, -1, 1)

    result = eye(t, v, UI, 0.0, BITS)
    assert result.latency == 2
    assert abs(result.width_ui - width) <= 2 / 64
    assert abs(result.phase_ui - phase) <= 1.5 / 64
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=1e-6)


def test_eye_threshold():
    levels = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    t, v = trapezoid(levels, delay=2.3, rise=0.3 * UI, skew=0.1 * UI)
    centred = eye(t, v + 0.1, UI, 0.0, BITS, threshold=0.1)
    assert abs(centred.width_ui - 0.8) <= 1 / 64 and centred.latency == 2
    assert eye(t, v + 0.1, UI, 0.0, BITS, threshold=0.4).width_ui == 0.0
    assert eye(t, v, UI, 0.0, BITS, threshold=-0.3).width_ui == 0.0


def test_eye_bad_input():
    levels = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    t, v = trapezoid(levels, delay=2.3, rise=0.3 * UI, skew=0.1 * UI)
    with pytest.raises(MeasureError):
        eye(t, v, UI, 0.0, BITS[:40])
    with pytest.raises(MeasureError):
        eye(t, v, UI, 90 * UI, BITS)
    with pytest.raises(MeasureError):
        eye(t, np.where(t > 30 * UI, np.nan, v), UI, 0.0, BITS)
    with pytest.raises(MeasureError):
        eye(t, v, -UI, 0.0, BITS)


# EYE OVER COMPARED SLOTS AND OVER SEVERAL RECORDS

def shifted_record(skew, first=8, stop=120, garbage=False):
    """The trapezoid eye of BITS with every edge through zero SKEW UI late, compared over FIRST to STOP - 1."""
    levels = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    t, v = trapezoid(levels, delay=2.3 + skew, rise=0.3 * UI, skew=0.0)
    if garbage:
        # Slots outside the compared ones are flattened to zero, which closes any eye that holds them.
        grid = np.arange(0, t[-1], UI / 64)
        values = np.interp(grid, t, v)
        slot = np.floor(grid / UI - 2.3 - skew).astype(int)
        values[(slot < first) | (slot >= stop)] = 0.0
        t, v = grid, values
    return Record(t, v, 0.0, BITS, first, stop)


def test_union_eye_known_eye_over_compared_slots():
    record = shifted_record(0.0, first=20, stop=100, garbage=True)
    found = union_eye([record], UI)
    assert found.latency == 2
    assert abs(found.width_ui - 1.0) <= 1 / 64
    assert found.height == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert eye(record.t, record.v, UI, 0.0, BITS).width_ui == 0.0


@pytest.mark.parametrize("skews", [(0.1, -0.15), (-0.15, 0.1)])
def test_union_of_two_records_in_both_orders(skews):
    early, late = (shifted_record(skew) for skew in skews)
    alone = [union_eye([record], UI) for record in (early, late)]
    both = union_eye([early, late], UI)
    assert both == union_eye([late, early], UI)
    assert both.width_ui <= min(found.width_ui for found in alone)
    assert abs(both.width_ui - (1 - 0.25)) <= 1 / 64
    assert all(abs(found.width_ui - 1.0) <= 1 / 64 for found in alone)
    assert both.height == pytest.approx(2 * AMPLITUDE, rel=1e-6)


def test_union_eye_needs_every_compared_slot_in_the_record():
    record = shifted_record(0.0, first=8, stop=120)
    short = record._replace(t=record.t[record.t < 110 * UI], v=record.v[record.t < 110 * UI])
    with pytest.raises(MeasureError, match="no latency"):
        union_eye([short], UI)
    assert union_eye([short._replace(stop=100)], UI).width_ui > 0.9


@pytest.mark.parametrize("change", [{"first": 100, "stop": 130}, {"stop": 140}, {"first": -1}, {"bits": BITS * 2}])
def test_union_eye_bad_record(change):
    with pytest.raises(MeasureError):
        union_eye([shifted_record(0.0)._replace(**change)], UI)


def test_union_eye_needs_records():
    with pytest.raises(MeasureError):
        union_eye([], UI)


# BIT COMPARISON OVER COMPARED SLOTS

@pytest.mark.parametrize("offset", [12, -12])
def test_compare_slots_leading_and_lagging(offset):
    sent = prbs(7, 127)
    received = np.concatenate([np.zeros(max(-offset, 0), np.uint8), sent[max(offset, 0):]])
    received[40 - offset] ^= 1  # compared
    received[10 - offset] ^= 1 if offset < 10 else 0  # ahead of the compared slots
    assert compare_slots(sent, received, offset, 30, 100) == (70, 1)


@pytest.mark.parametrize("offset, first, stop", [(12, 5, 100), (-12, 30, 120), (0, 30, 200), (0, 30, 30)])
def test_compare_slots_outside_the_record(offset, first, stop):
    sent = prbs(7, 127)
    received = sent[max(offset, 0):max(offset, 0) + 100]
    with pytest.raises(MeasureError):
        compare_slots(sent, received, offset, first, stop)


# SUPPLY ENERGY

def test_slot_energies_known_load():
    t = np.linspace(0, 12e-9, 121)
    core = -(1e-3 + 1e-3 * t / 10e-9)  # delivering, ramps 1 to 2.2 mA
    returned = np.full(t.size, 0.5e-3)  # absorbing
    energies = slot_energies(t, {"vdd": (1.8, core), "vddq": (1.8, returned)}, 0.33e-9, 0.625e-9, 16)
    charge = 1e-3 * 10e-9 + 1e-3 * (10.33e-9**2 - 0.33e-9**2) / 2 / 10e-9
    assert energies.sum() == pytest.approx(1.8 * (charge - 0.5e-3 * 10e-9), rel=1e-9)
    assert energies[1] - energies[0] == pytest.approx(1.8 * 1e-3 * 0.625e-9**2 / 10e-9, rel=1e-6)


def test_slot_energies_ngspice_file():
    t, vectors = read_wrdata(CASES / "measure_wrdata_single.txt", ["i(vdd)"])
    energies = slot_energies(t, {"vdd": (1.8, vectors["i(vdd)"])}, 1e-9, 1e-9, 2)
    assert energies == pytest.approx([1.8 * 1.8e-3 * 1e-9] * 2, rel=1e-6)


T = np.linspace(0, 10e-9, 11)
LOAD = np.full(11, -1e-3)


@pytest.mark.parametrize("supplies, t_first, ui, count", [
    ({"vdd": (1.8, LOAD)}, 1e-9, 1e-9, 10),
    ({"vdd": (1.8, LOAD)}, -1e-9, 1e-9, 2),
    ({"vdd": (1.8, LOAD)}, 1e-9, 0.0, 8),
    ({"vdd": (1.8, LOAD)}, 1e-9, 1e-9, 0),
    ({"vdd": (1.8, LOAD[:5])}, 1e-9, 1e-9, 8),
    ({"vdd": (1.8, np.r_[LOAD[:10], np.nan])}, 1e-9, 1e-9, 8),
    ({"vdd": (-1.8, LOAD)}, 1e-9, 1e-9, 8),
    ({"vdd": 1.8}, 1e-9, 1e-9, 8),
    ({}, 1e-9, 1e-9, 8),
])
def test_slot_energies_bad_input(supplies, t_first, ui, count):
    with pytest.raises(MeasureError):
        slot_energies(T, supplies, t_first, ui, count)


@pytest.mark.parametrize("order", [1, -1])
def test_balanced_energy_weights_ones_and_zeros_equally(order):
    bits = np.array([0, 0, 0, 1, 0, 1, 0, 0, 1, 0])[::order]
    energies = np.where(bits == 0, 3e-12, 1e-12)
    assert balanced_energy_per_bit(energies, bits) == pytest.approx(2e-12)
    assert energies.mean() == pytest.approx(2.4e-12)


@pytest.mark.parametrize("energies, bits", [
    (np.ones(4), np.ones(4)),
    (np.ones(4), np.zeros(4)),
    (np.ones(3), np.array([0, 1, 0, 1])),
    (-np.ones(4), np.array([0, 1, 0, 1])),
    (np.array([1.0, np.nan, 1.0, 1.0]), np.array([0, 1, 0, 1])),
])
def test_balanced_energy_bad_input(energies, bits):
    with pytest.raises(MeasureError):
        balanced_energy_per_bit(energies, bits)
