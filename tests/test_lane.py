import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from lane import deck, measure, run
from lane.codes import nearest
from lane.measure import circular_phase
from lane.run import SETTLE, received_stream
from lane.stimulus import stimulus
from model.budget import APERTURE_PS, DQ_SKEW_PS, RANDOM_JITTER_PS, RECEIVER_DUTY_PS, q_factor
from train import icarus

UI = deck.UI
SYNTHETIC = Path(__file__).parent / "cases" / "model_synthetic"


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
    # Word k is valid from SETTLE + (k - 1) words, and the word clock rises half a word into it.
    waves = {"wclk": numpy.where(((t - SETTLE) % deck.WORD) >= deck.WORD / 2, high, 0.0)}
    index = numpy.clip(((t - SETTLE) // deck.WORD).astype(int) + 1, 0, len(words) - 1)
    for position in range(4):
        waves[f"qe{position}"] = high * numpy.array([words[k][2 * position] for k in index], dtype=float)
        waves[f"qo{position}"] = high * numpy.array([words[k][2 * position + 1] for k in index], dtype=float)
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


# RUN PLAN

def test_runs_overlap_by_the_settling_span():
    starts = run.run_starts()
    assert run.SETTLE_BITS >= math.ceil(SETTLE / UI)
    assert all(start % 8 == 0 for start in starts)
    compared = numpy.concatenate([numpy.arange(start + run.SETTLE_BITS, start + run.BITS_PER_RUN - run.TAIL_BITS)
                                  for start in starts])
    assert numpy.array_equal(compared, numpy.arange(run.FIRST_SLOT, compared[-1] + 1))
    assert compared.size >= 500
    assert run.sent_bits().size == starts[-1] + run.BITS_PER_RUN
    assert len(starts) == 3 and len(starts) * run.BITS_PER_RUN <= 1.05 * 648
    for start in starts:
        assert numpy.array_equal(stimulus(CORNER, start, run.BITS_PER_RUN).bits,
                                 run.sent_bits()[start:start + run.BITS_PER_RUN])


def test_lane_runs_stop_earlier_than_the_timing_decks():
    lane_stop = stimulus(CORNER, 0, run.BITS_PER_RUN, run.RUN_TAIL).stop
    timing_stop = stimulus(CORNER, 0, run.BITS_PER_RUN).stop
    last_bit = deck.CLOCK_START + deck.WORD_OFFSET + run.BITS_PER_RUN * UI
    assert lane_stop == pytest.approx(last_bit + 10e-9, abs=1e-15)
    assert timing_stop == pytest.approx(last_bit + 14e-9, abs=1e-15)


# SYNTHETIC LANE
# ctle_diff swings +-100 mV with 200 ps rises and 100 ps falls centred on boundaries READ_DELAY UI after
# the bit reference times, the far pad +-300 mV around VREF, and the word clock carries the sent bits.

VREF = 1.2
READ_DELAY = 6.3
WRITE_DELAY = 4.0
STROBE_PS = 60.0  # slicers late of the eye centre
SHIFTS_PS = (0.0, 40.0, -40.0)  # boundaries of each run
CORNER = SimpleNamespace(name="tt", vdd=1.8, vddq=1.8)
THRESHOLD_SHIFT_MV = 20.0 + 4.68  # 3-sigma offset and half the widest Vref step of the synthetic model
NOMINAL_MV = 5.0


def trapezoid(t, bits, delay, rise, fall, low, high, shift=0.0):
    y = numpy.full(t.size, high if bits[0] else low)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        width = rise if bits[index] else fall
        boundary = deck.CLOCK_START + (index + delay) * UI + shift
        ramp = numpy.clip((t - boundary + width / 2) / width, 0.0, 1.0)
        y += (high - low) * (ramp if bits[index] else -ramp)
    return y


def clock(t, first_rise, period, high, edge=20e-12):
    """A clock whose rising edges cross the middle at FIRST_RISE plus whole periods."""
    phase = (t - first_rise + edge / 2) % period
    rising = numpy.clip(phase / edge, 0.0, 1.0)
    falling = numpy.clip((phase - period / 2) / edge, 0.0, 1.0)
    return high * (rising - falling)


def lane_record(folder, sent, shift_ps=0.0, word_skew=-20, step=10e-12, strobe_ps=0.0):
    stop = stimulus(CORNER, 0, len(sent)).stop
    t = numpy.arange(0.0, stop, step)
    shift = 1e-12 * shift_ps
    waves = {
        "ctle_diff": trapezoid(t, sent, READ_DELAY, 200e-12, 100e-12, -0.1, 0.1, shift),
        "far_pad": trapezoid(t, sent, WRITE_DELAY, 100e-12, 100e-12, VREF - 0.3, VREF + 0.3),
        "near_pad": trapezoid(t, sent, 1.0, 100e-12, 100e-12, 0.6, 1.8),
    }

    # Slicers
    even = deck.CLOCK_START + ((READ_DELAY + 0.5) * UI) % (2 * UI) + 1e-12 * (STROBE_PS + strobe_ps)
    waves["strobe_out"] = clock(t, even, 2 * UI, CORNER.vdd)
    waves["strobe_outb"] = clock(t, even + UI, 2 * UI, CORNER.vdd)

    # Word clock and demultiplexer outputs, with received bit 8m + j holding sent bit 8m + j + WORD_SKEW
    waves["wclk"] = clock(t, deck.CLOCK_START + 0.5 * deck.WORD, deck.WORD, CORNER.vdd)
    word = numpy.floor((t - deck.CLOCK_START) / deck.WORD).astype(int)
    for position in range(8):
        index = 8 * word + position + word_skew
        inside = (index >= 0) & (index < len(sent))
        bit = numpy.where(inside, numpy.asarray(sent)[numpy.clip(index, 0, len(sent) - 1)], 0)
        waves[f"q{'eo'[position % 2]}{position // 2}"] = CORNER.vdd * bit

    # Supplies: 1 mA on each rail, and 2 mA more on vddq_far for every zero at the far pad
    for name in deck.SUPPLIES:
        waves[name] = numpy.full(t.size, -1e-3)
    waves["vddq_far"] = -2e-3 * trapezoid(t, sent, WRITE_DELAY, 1e-15, 1e-15, 1.0, 0.0)

    names = [*deck.RECORDED, *deck.SUPPLIES]
    folder.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(folder / "lane.txt", numpy.column_stack([t] + [waves[name] for name in names]),
                  header=" ".join(["time", *names]), comments="", fmt="%.7e")


@pytest.fixture(scope="module")
def lane_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    sent = run.sent_bits()
    for part, (start, shift) in enumerate(zip(run.run_starts(), SHIFTS_PS)):
        lane_record(folder / f"lane{part}", sent[start:start + run.BITS_PER_RUN], shift)
    return folder


def lane_figures(folder, monkeypatch, model_phases=(0.0, 0.0)):
    """The lane's figures on FOLDER, with the model's eye replaced by a fixed answer."""
    fixed = measure.Eye(0.9, 0.25, 0.5, 3)
    margins = SimpleNamespace(margin_left_ui=0.3, margin_right_ui=0.3)
    monkeypatch.setattr(run, "model_eye", lambda *arguments, **options: (fixed, margins, list(model_phases)))
    corner = SimpleNamespace(**vars(CORNER), folder=folder)
    return run.lane_figures(corner, deck.Codes(30, 30, 28, 100), {"vref_v": VREF}, SYNTHETIC, None)


@pytest.fixture(scope="module")
def figures(lane_folder):
    with pytest.MonkeyPatch.context() as monkeypatch:
        return lane_figures(lane_folder, monkeypatch)


def test_lane_counts_each_bit_once(figures):
    assert figures["bits_compared"] == 3 * run.STRIDE
    assert figures["bit_errors"] == 0
    # The received stream starts at the first word-clock edge after the settling span.
    assert [figures[f"received_offset_bits_{part}"] for part in range(3)] == [run.SETTLE_BITS - 24] * 3


def test_lane_union_eye(figures):
    width = 1 - 80e-12 / UI
    assert abs(figures["read_eye_width_ui"] - width) <= 1 / 64
    assert figures["read_eye_height_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["write_eye_height_mv"] == pytest.approx(600.0, abs=0.01)
    assert figures["read_eye_width_model_minus_transistors_pct"] == pytest.approx(
        100 * (0.9 - figures["read_eye_width_ui"]) / figures["read_eye_width_ui"])
    signed = figures["read_eye_width_model_minus_transistors_pct"]
    assert figures["read_eye_width_error_pct"] == pytest.approx(abs(signed))


def test_lane_energy_weights_ones_and_zeros_equally(figures):
    volts, ui = CORNER.vdd, UI
    data = 5 * volts * 1e-3 * ui + 0.5 * volts * 2e-3 * ui  # four rails and the termination on half the bits
    strobe = 2 * volts * 1e-3 * ui
    assert figures["zeros_pct"] > 55
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * (data - 2 * volts * 1e-3 * ui + strobe), rel=2e-3)
    assert figures["energy_byte_pj_per_bit"] == pytest.approx(1e12 * (data - 2 * volts * 1e-3 * ui + strobe / 8),
                                                              rel=2e-3)


def test_lane_transistor_margins(figures):

    # The late run takes the left edge and the early one the right, each 40 ps.
    high, low = NOMINAL_MV + THRESHOLD_SHIFT_MV, NOMINAL_MV - THRESHOLD_SHIFT_MV
    left_loss = max(200 * high, -100 * high, 200 * low, -100 * low) / 200
    right_loss = max(100 * high, -200 * high, 100 * low, -200 * low) / 200
    penalty = DQ_SKEW_PS + APERTURE_PS + RECEIVER_DUTY_PS + q_factor() * RANDOM_JITTER_PS
    left = (1e12 * UI / 2 + STROBE_PS - 40 - left_loss - penalty) / (1e12 * UI)
    right = (1e12 * UI / 2 - STROBE_PS - 40 - right_loss - penalty) / (1e12 * UI)
    assert figures["transistor_margin_left_ui"] == pytest.approx(left, abs=0.003)
    assert figures["transistor_margin_right_ui"] == pytest.approx(right, abs=0.003)
    assert (figures["aperture_ui"], figures["receiver_duty_ui"]) == pytest.approx((0.024, 0.008))
    even = ((READ_DELAY + 0.5) * 1e12 * UI) % (2e12 * UI) + STROBE_PS
    assert figures["transistor_sample_even_ps"] == pytest.approx(even, abs=0.5)
    assert figures["transistor_sample_odd_ps"] == pytest.approx(even + 1e12 * UI, abs=0.5)


@pytest.mark.parametrize("model_shift, expected", [((30.0, -20.0), (30.0, -20.0)), ((1240.0, -1240.0), (-10.0, 10.0))])
def test_model_sample_offset_is_model_minus_transistors(lane_folder, monkeypatch, model_shift, expected):
    even = ((READ_DELAY + 0.5) * 1e12 * UI) % (2e12 * UI) + STROBE_PS
    phases = (even + model_shift[0], even + 1e12 * UI + model_shift[1])
    figures = lane_figures(lane_folder, monkeypatch, phases)
    assert figures["model_sample_offset_even_ps"] == pytest.approx(expected[0], abs=0.5)
    assert figures["model_sample_offset_odd_ps"] == pytest.approx(expected[1], abs=0.5)


@pytest.mark.parametrize("word_skew, before_settled", [(-4, 8), (-28, 32)])
def test_lane_leading_and_lagging_received_stream(tmp_path, word_skew, before_settled):
    sent = run.sent_bits()[:run.BITS_PER_RUN]
    lane_record(tmp_path / "lane0", sent, word_skew=word_skew)
    result = run.measure_run(CORNER, tmp_path / "lane0", sent, VREF)
    assert (result["offset"], result["compared"], result["errors"]) == (run.SETTLE_BITS - before_settled, run.STRIDE, 0)


def test_lane_fails_when_the_received_stream_misses_compared_bits(tmp_path):
    sent = run.sent_bits()[:run.BITS_PER_RUN]
    lane_record(tmp_path / "lane0", sent, word_skew=-56)
    with pytest.raises(measure.MeasureError, match="received bits"):
        run.measure_run(CORNER, tmp_path / "lane0", sent, VREF)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "column"])
def test_lane_fails_on_a_bad_record(lane_folder, tmp_path, monkeypatch, damage):
    for part in range(3):
        shutil.copytree(lane_folder / f"lane{part}", tmp_path / f"lane{part}")
    record = tmp_path / "lane1" / "lane.txt"
    lines = record.read_text().splitlines()
    if damage == "missing":
        record.unlink()
    elif damage == "truncated":
        record.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    elif damage == "garbled":
        lines[5000] = lines[5000].replace("e", "x", 1)
        record.write_text("\n".join(lines) + "\n")
    else:
        record.write_text("\n".join([lines[0].replace("strobe_outb", "strobe_late")] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        lane_figures(tmp_path, monkeypatch)


def test_lane_runs_settled(figures):
    assert figures["settle_strobe_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_sampled_mv"] == pytest.approx(0.0, abs=0.01)


def test_lane_fails_when_a_run_has_not_settled(lane_folder, tmp_path, monkeypatch):
    for part in (0, 2):
        shutil.copytree(lane_folder / f"lane{part}", tmp_path / f"lane{part}")
    start = run.run_starts()[1]
    lane_record(tmp_path / "lane1", run.sent_bits()[start:start + run.BITS_PER_RUN], SHIFTS_PS[1], strobe_ps=2.0)
    with pytest.raises(measure.MeasureError, match="had not settled"):
        lane_figures(tmp_path, monkeypatch)


# SETTLING CHECK
# Strobe pulses rise at slot 0.3 and every second slot after it; the later run moves the rises inside its
# check window by SHIFTS and holds the equaliser output at LEVELS over those rises.

SETTLING_STRIDE = 8


def pulses(t, rises, high=1.8, edge=20e-12):
    y = numpy.zeros_like(t)
    for rise in rises:
        y += numpy.clip((t - rise + edge / 2) / edge, 0.0, 1.0) - numpy.clip((t - rise - UI + edge / 2) / edge, 0.0, 1.0)
    return high * y


def settling_record(shifts=(0.0,) * 4, levels=(0.0,) * 4, stride=0):
    t = numpy.arange(0.0, deck.CLOCK_START + (run.SETTLE_BITS + stride + 8) * UI, 1e-12)
    rises = deck.CLOCK_START + (0.3 + 2 * numpy.arange(run.SETTLE_BITS // 2 + stride // 2 + 3)) * UI
    window = (rises >= deck.CLOCK_START + (run.SETTLE_BITS - run.SETTLED_SLOTS) * UI) & (
        rises < deck.CLOCK_START + run.SETTLE_BITS * UI)
    assert numpy.count_nonzero(window) == len(shifts) == len(levels)
    moved = rises.copy()
    moved[window] += 1e-12 * numpy.array(shifts)
    ctle = numpy.full(t.size, 0.1)
    for rise, level in zip(moved[window], levels):
        ctle[numpy.abs(t - rise) < 0.2 * UI] += 1e-3 * level
    return {"t": t, "waves": {"strobe_out": pulses(t, moved), "ctle_diff": ctle}}


@pytest.mark.parametrize("shifts, levels", [((0.2, 0.7, -0.3, 0.1), (0.0, 1.0, -2.5, 0.5)),
                                            ((0.1, -0.3, 0.7, 0.2), (0.5, -2.5, 1.0, 0.0))])
def test_settling_known_answer_in_both_orders(shifts, levels):
    earlier = settling_record(stride=SETTLING_STRIDE)
    later = settling_record(shifts, levels)
    shift, change = run.settling(CORNER, earlier, later, SETTLING_STRIDE)
    assert 1e12 * shift == pytest.approx(0.7, abs=0.01)
    assert 1e3 * change == pytest.approx(2.5, abs=0.01)


def test_settling_sign_of_the_shift_does_not_matter():
    earlier = settling_record(stride=SETTLING_STRIDE)
    late, early = (run.settling(CORNER, earlier, settling_record((sign * 0.9,) * 4), SETTLING_STRIDE)[0]
                   for sign in (1, -1))
    assert 1e12 * late == pytest.approx(0.9, abs=0.01) and 1e12 * early == pytest.approx(0.9, abs=0.01)


def test_settling_fails_without_strobe_edges():
    earlier = settling_record(stride=SETTLING_STRIDE)
    later = settling_record()
    later["waves"]["strobe_out"] = numpy.zeros_like(later["t"])
    with pytest.raises(measure.MeasureError):
        run.settling(CORNER, earlier, later, SETTLING_STRIDE)


def test_settling_fails_when_the_earlier_run_misses_the_edges():
    earlier = settling_record(stride=SETTLING_STRIDE)
    earlier["waves"]["strobe_out"][earlier["t"] > 20e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        run.settling(CORNER, earlier, settling_record(), SETTLING_STRIDE)


# MODEL EYE

def test_model_eye_over_the_lane_slots(tmp_path):
    eye_tb = icarus.build("eye_tb", tmp_path / "icarus")
    corner = SimpleNamespace(name="synthetic", folder=tmp_path)
    found, margins, phases = run.model_eye(corner, SYNTHETIC, eye_tb, deck.Codes(30, 30, 28, 0))
    rows = numpy.loadtxt(tmp_path / "model_eye" / "bits.txt", dtype=int)
    sent = run.sent_bits()
    assert numpy.array_equal(rows[:sent.size, 0], sent)
    assert numpy.array_equal(rows[sent.size:, 0], numpy.tile(sent[-8:], run.MODEL_TAIL_BITS // 8))
    assert 0 < found.width_ui <= 1
    assert sum(slicer.decided for slicer in margins.slicers) == sent.size - run.TAIL_BITS - run.FIRST_SLOT
    assert len(phases) == 2


# NEIGHBOURS AND AGREEMENT

def test_lane_neighbours_launch_with_the_dq(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(run.spice, "start", lambda text, folder, name: started.append(text))
    corner = SimpleNamespace(**vars(CORNER), folder=tmp_path, header=tmp_path / "header.spice",
                             netlist=tmp_path / "cells.spice")
    run.start_runs(corner, deck.Codes(31, 30, 29, 100), -212e-12)
    assert len(started) == run.RUNS
    for part, (text, first) in enumerate(zip(started, run.run_starts())):
        line = next(line for line in text.splitlines() if line.startswith("bnbr_a "))
        numbers = [float(word) for word in
                   re.sub(r"v=pwl\(time,|\)|,|\n\+", " ", line.split(" 0 ", 1)[1]).split()]
        times, volts = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
        pattern = stimulus(corner, first, run.BITS_PER_RUN).neighbour_a
        edge = next(index for index in range(1, len(pattern)) if pattern[index] != pattern[index - 1])
        middle = 0.5 * corner.vddq
        index = numpy.flatnonzero((volts[:-1] - middle) * (volts[1:] - middle) < 0)[0]
        crossing = times[index] + (middle - volts[index]) * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])
        assert crossing == pytest.approx(deck.CLOCK_START - 212e-12 + edge * UI, abs=1e-15)


@pytest.mark.parametrize("model, transistors, signed", [((0.30, 0.28), (0.26, 0.30), (0.04, -0.02)),
                                                        ((0.25, 0.25), (0.25, 0.25), (0.0, 0.0))])
def test_margin_agreement_is_model_minus_transistors(model, transistors, signed):
    figures = {"model_margin_left_ui": model[0], "model_margin_right_ui": model[1],
               "transistor_margin_left_ui": transistors[0], "transistor_margin_right_ui": transistors[1]}
    found = run.margin_agreement(figures)
    for side, expected in zip(("left", "right"), signed):
        assert found[f"margin_model_minus_transistors_{side}_ui"] == pytest.approx(expected)
        assert found[f"margin_agreement_{side}_ui"] == pytest.approx(abs(expected))
