import numpy
import pytest

from lane import deck, measure
from lane.codes import nearest
from lane.measure import circular_phase
from lane.run import SETTLE, received_stream

UI = deck.UI


def test_circular_phase_known_answer():
    times = numpy.array([3, 13, 23]) * UI + 100e-12
    assert circular_phase(times, UI) == pytest.approx(100e-12, abs=1e-15)


def test_circular_phase_wraps_across_the_period():
    times = numpy.array([10 * UI - 20e-12, 11 * UI + 20e-12])
    phase = circular_phase(times, UI)
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)


def test_circular_phase_is_not_the_plain_mean():
    times = numpy.array([UI - 50e-12, UI + 150e-12])
    assert circular_phase(times, UI) == pytest.approx(50e-12, abs=1e-15)


def word_clock_record(words, high=1.8):
    """Word clock and demultiplexer outputs: each word is held around one rising word-clock edge."""
    step = 10e-12
    t = numpy.arange(0, SETTLE + (len(words) + 2) * deck.WORD, step)
    waves = {"wclk": numpy.where((t % deck.WORD) < deck.WORD / 2, high, 0.0)}
    index = numpy.clip(((t - SETTLE) // deck.WORD).astype(int) + 1, 0, len(words) - 1)
    for position in range(4):
        waves[f"qe{position}"] = high * numpy.array([words[k][2 * position] for k in index], dtype=float)
        waves[f"qo{position}"] = high * numpy.array([words[k][2 * position + 1] for k in index], dtype=float)
    # Word k is valid from SETTLE + (k - 1) words, so the rising edge at SETTLE + k words + one half sees it.
    waves["wclk"] = numpy.roll(waves["wclk"], int(deck.WORD / 2 / step))
    return t, waves


def test_received_stream_interleaves_even_and_odd():
    words = [[1, 0, 0, 0, 1, 1, 0, 1], [0, 1, 1, 0, 0, 0, 1, 1], [1, 1, 1, 0, 0, 1, 0, 0],
             [0, 0, 1, 1, 1, 0, 1, 0], [1, 0, 1, 0, 1, 0, 1, 1]]
    t, waves = word_clock_record(words)
    stream, edges = received_stream(t, waves)
    assert len(edges) >= 3
    assert len(stream) == 8 * len(edges)
    chunks = [list(stream[8 * k:8 * k + 8]) for k in range(len(edges))]
    for chunk in chunks:
        assert chunk in words
    assert chunks[0] != chunks[1]


def test_received_stream_needs_the_word_clock():
    t, waves = word_clock_record([[0] * 8, [1] * 8, [0] * 8])
    del waves["wclk"]
    with pytest.raises(KeyError):
        received_stream(t, waves)


def test_received_stream_fails_without_edges():
    t, waves = word_clock_record([[0] * 8, [1] * 8, [0] * 8])
    waves["wclk"] = numpy.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        received_stream(t, waves)


def test_nearest_code_picks_the_closest_in_both_orders():
    assert nearest({3: 250.0, 4: 236.0}, 240.0) == 4
    assert nearest({4: 236.0, 3: 250.0}, 240.0) == 4
    assert nearest({5: 244.0, 6: 236.0}, 240.0) == 5
