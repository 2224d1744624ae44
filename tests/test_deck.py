import re

import numpy
import pytest

from lane import deck, spice


def source_wave(lines):
    """Times and volts of the B source in the first line that a deck helper returned."""
    text = lines[0]
    assert re.match(r"^b\w+ \w+_src 0 v=pwl\(time, ", text)
    numbers = [float(word) for word in re.sub(r"v=pwl\(time,|\)|,|\n\+", " ", text.split(" 0 ", 1)[1]).split()]
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def crossings(times, volts, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1]))
    return numpy.array(found)


def test_pwl_holds_both_ends():
    times, volts = source_wave([f"bx x_src 0 {spice.pwl([(0.0, 0.2), (1e-9, 0.2), (1.1e-9, 1.5)])}"])
    assert volts[0] == pytest.approx(0.2) and times[0] < -0.5
    assert volts[-1] == pytest.approx(1.5) and times[-1] > 0.5
    assert volts[-2] == pytest.approx(1.5)


def test_pwl_wraps_long_bodies():
    points = [(index * 1e-10, index % 2 * 1.8) for index in range(200)]
    text = spice.pwl(points)
    assert "\n+ " in text
    assert all(len(line) < 260 for line in text.split("\n"))
    times, volts = source_wave([f"bx x_src 0 {text}"])
    assert len(times) == 202
    assert times[150] == pytest.approx(149e-10)


def test_square_crossings_known_answer():
    lines = deck.square("ck", "ck", 1.25e-9, 2e-9, 0.0, 1.8, 6e-9)
    times, volts = source_wave(lines)
    assert crossings(times, volts, 0.9, True)[:3] == pytest.approx([2e-9, 3.25e-9, 4.5e-9], abs=1e-15)
    assert crossings(times, volts, 0.9, False)[:3] == pytest.approx([2.625e-9, 3.875e-9, 5.125e-9], abs=1e-15)
    assert volts[1] == 0.0 and lines[1] == "rck ck_src ck 50"


def test_square_inverted_falls_at_the_delay():
    times, volts = source_wave(deck.square("ckb", "ckb", 2.5e-9, 1.8e-9, 0.0, 1.8, 8e-9, invert=True))
    assert crossings(times, volts, 0.9, False)[:2] == pytest.approx([1.8e-9, 4.3e-9], abs=1e-15)
    assert crossings(times, volts, 0.9, True)[:2] == pytest.approx([3.05e-9, 5.55e-9], abs=1e-15)


def test_square_edges_and_length():
    times, volts = source_wave(deck.square("dqs", "dqs", 1.25e-9, 2e-9, 0.0, 1.8, 10e-9, edge=100e-12))
    rises = crossings(times, volts, 0.18, True)
    tops = crossings(times, volts, 1.62, True)
    assert tops - rises == pytest.approx(numpy.full(rises.size, 80e-12), abs=1e-15)
    assert rises.size == 7 and rises[-1] > 9e-9


def test_nrz_crossings_known_answer():
    times, volts = source_wave(deck.nrz("d", "d", [0, 1, 1, 0, 1], 625e-12, 1e-9, 0.0, 1.8, 40, 60e-12))
    assert crossings(times, volts, 0.9, True) == pytest.approx([1.625e-9, 3.5e-9], abs=1e-15)
    assert crossings(times, volts, 0.9, False) == pytest.approx([2.875e-9], abs=1e-15)
