import numpy
import pytest

from lane import deck, measure
from train import params

UI_PS = 625


def write_record(path, t, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    for index, time in enumerate(t):
        lines.append(" ".join(f"{value:.9e}" for value in [time, *(columns[name][index] for name in names)]))
    path.write_text("\n".join(lines) + "\n")


def values_example():
    return {key: float(index) for index, key in enumerate(params.VALUE_KEYS)}


# FILES

def test_table_round_trip(tmp_path):
    table = {code: 300.0 - code for code in range(64)}
    params.write_file(tmp_path, "leg_pu", "tt", params.code_rows(table, 4))
    assert (tmp_path / "leg_pu.txt").read_text().splitlines()[0] == "# burlap-strobe leg_pu tt"
    read = params.read_table(tmp_path, "leg_pu", "tt")
    assert read.shape == (64, 2)
    assert read[10, 1] == pytest.approx(290.0)


def test_title_with_another_block_or_corner_fails(tmp_path):
    params.write_file(tmp_path, "leg_pu", "tt", params.code_rows({code: 1.0 for code in range(64)}, 4))
    (tmp_path / "leg_pu.txt").rename(tmp_path / "leg_pd.txt")
    with pytest.raises(params.ParameterError, match="leg_pd.txt"):
        params.read_table(tmp_path, "leg_pd", "tt")
    params.write_file(tmp_path, "vref", "ss", params.code_rows({code: 1.0 for code in range(64)}, 6))
    with pytest.raises(params.ParameterError, match="first line"):
        params.read_table(tmp_path, "vref", "tt")


def test_short_long_and_garbled_tables_fail(tmp_path):
    rows = params.code_rows({code: 1.0 for code in range(64)}, 6)
    params.write_file(tmp_path, "vref", "tt", rows[:-1])
    with pytest.raises(params.ParameterError, match="63 rows"):
        params.read_table(tmp_path, "vref", "tt")
    params.write_file(tmp_path, "vref", "tt", rows + [(64, "1.0")])
    with pytest.raises(params.ParameterError, match="65 rows"):
        params.read_table(tmp_path, "vref", "tt")
    params.write_file(tmp_path, "vref", "tt", rows[:-1] + [(63, "1.0x")])
    with pytest.raises(params.ParameterError, match="not a number"):
        params.read_table(tmp_path, "vref", "tt")
    params.write_file(tmp_path, "vref", "tt", rows[:-1] + [(63,)])
    with pytest.raises(params.ParameterError, match="2 finite"):
        params.read_table(tmp_path, "vref", "tt")


def test_delay_table_needs_both_columns(tmp_path):
    rows = params.delay_rows(numpy.linspace(2000.0, 4000.0, 256), numpy.linspace(2010.0, 4020.0, 256))
    params.write_file(tmp_path, "delay", "tt", rows)
    assert params.read_table(tmp_path, "delay", "tt")[255].tolist() == [255.0, 4000.0, 4020.0]
    params.write_file(tmp_path, "delay", "tt", [row[:2] for row in rows])
    with pytest.raises(params.ParameterError, match="3 finite"):
        params.read_table(tmp_path, "delay", "tt")
    params.write_file(tmp_path, "delay", "tt", rows[:-1])
    with pytest.raises(params.ParameterError, match="255 rows"):
        params.read_table(tmp_path, "delay", "tt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="delay.txt"):
        params.read_table(tmp_path, "delay", "tt")


def test_values_round_trip_and_every_key(tmp_path):
    params.write_values(tmp_path, "ff", values_example())
    found = params.read_values(tmp_path, "ff")
    assert found == values_example()
    assert len((tmp_path / "values.txt").read_text().splitlines()) == 1 + len(params.VALUE_KEYS)


def test_values_with_a_key_missing_repeated_or_unknown_fail(tmp_path):
    values = values_example()
    del values["zq_offset_mv"]
    with pytest.raises(params.ParameterError, match="zq_offset_mv"):
        params.write_values(tmp_path, "tt", values)
    rows = [(key, 1.0) for key in params.VALUE_KEYS]
    params.write_file(tmp_path, "values", "tt", rows + [("vdd", 1.0)])
    with pytest.raises(params.ParameterError, match="unexpected row 'vdd 1.0'"):
        params.read_values(tmp_path, "tt")
    params.write_file(tmp_path, "values", "tt", rows[1:] + [("vdd_volts", 1.0)])
    with pytest.raises(params.ParameterError, match="vdd_volts"):
        params.read_values(tmp_path, "tt")
    params.write_file(tmp_path, "values", "tt", rows[1:])
    with pytest.raises(params.ParameterError, match="no vdd"):
        params.read_values(tmp_path, "tt")


# STEP DECKS

def test_step_stimulus_steps_only_the_named_stream():
    stimulus = params.step_stimulus((("nbr_a", params.STEP_BIT, 1),))
    assert stimulus.bits == [0] * len(stimulus.bits) and stimulus.neighbour_b == [0] * len(stimulus.bits)
    assert stimulus.neighbour_a[params.STEP_BIT - 1:params.STEP_BIT + 1] == [0, 1]
    assert sum(stimulus.neighbour_a) == len(stimulus.neighbour_a) - params.STEP_BIT
    assert len(stimulus.bits) % 8 == 0
    assert len(stimulus.bits) * deck.UI >= stimulus.stop - deck.CLOCK_START
    reference = deck.CLOCK_START + params.STEP_BIT * deck.UI
    assert stimulus.stop > reference + params.STEP_LAST_PS * 1e-12


def test_falling_step_stimulus_falls_on_the_dq_alone():
    stimulus = params.step_stimulus(params.FALLING_STEPS)
    assert stimulus.bits[:params.STEP_BIT] == [1] * params.STEP_BIT
    assert stimulus.bits[params.STEP_BIT:] == [0] * (len(stimulus.bits) - params.STEP_BIT)
    assert not any(stimulus.neighbour_a) and not any(stimulus.neighbour_b)


def test_rising_deck_steps_each_stream_at_its_own_bit_and_way():
    stimulus = params.step_stimulus((("nbr_a", 2, -1), ("nbr_b", 13, -1), ("dq", 24, 1)))
    for stream, bit in ((stimulus.neighbour_a, 2), (stimulus.neighbour_b, 13)):
        assert stream == [1] * bit + [0] * (len(stream) - bit)
    assert stimulus.bits == [0] * 24 + [1] * (len(stimulus.bits) - 24)
    assert len(stimulus.bits) % 8 == 0
    assert stimulus.stop == pytest.approx(deck.CLOCK_START + 24 * deck.UI + (params.STEP_STOP_PS + 20) * 1e-12)


@pytest.mark.parametrize("steps", [(), (("dq", 0, 1),), (("clock", 8, 1),), (("dq", 8, 0),),
                                   (("dq", 8, 1), ("dq", 20, -1))])
def test_step_stimulus_without_a_real_step_fails(steps):
    with pytest.raises(ValueError):
        params.step_stimulus(steps)


def test_step_references_follow_the_bits_and_keep_their_order():
    references = params.step_references((("nbr_a", 2, -1), ("dq", 24, 1)))
    assert [name for name, _ in references] == ["nbr_a", "dq"]
    assert references[1][1] - references[0][1] == pytest.approx(22 * deck.UI)
    with pytest.raises(ValueError, match="time order"):
        params.step_references((("dq", 24, 1), ("nbr_a", 2, -1)))


# DQ EDGES AGAINST VREF

class FakeCorner:
    def __init__(self, folder):
        self.name, self.vdd, self.vddq, self.folder = "tt", 1.8, 1.8, folder
        self.header, self.netlist = folder / "header.spice", folder / "cells.spice"


LADDER = {code: 0.9 + 0.01 * code for code in range(64)}


def test_replay_deck_has_an_equaliser_for_every_edge_and_code(tmp_path):
    t = numpy.arange(0, 30e-9, 1e-9)
    records = {"rise": (t, 0.8 + 0 * t), "fall": (t, 1.8 + 0 * t)}
    pads = {"rise_nbr_a": (t, 0.81 + 0 * t), "fall_nbr_b": (t, 1.79 + 0 * t)}
    text, replicas, names = params.replay_deck(FakeCorner(tmp_path), records, LADDER, 29, pads)
    assert replicas == ([(edge, code, edge) for edge in ("rise", "fall") for code in params.EDGE_CODES]
                        + [("rise", 29, "rise"), ("fall", 29, "fall"), ("rise", 29, "rise_nbr_a"),
                           ("fall", 29, "fall_nbr_b")])
    assert len(names) == len(set(names)) == 2 * len(params.EDGE_CODES) + 4
    equalisers = [line.split() for line in text.splitlines() if line.startswith("xequaliser_")]
    assert [fields[1] for fields in equalisers] == [f"pad_{source}" for _, _, source in replicas]
    assert {line.split()[0] for line in text.splitlines() if line.startswith("b")} == {
        "brise", "bfall", "brise_nbr_a", "bfall_nbr_b"}
    sources = {fields[0]: float(fields[3]) for fields in (line.split() for line in text.splitlines() if line)
               if fields[0].startswith("vref_")}
    assert [sources[f"vref_{name}"] for name in names] == [pytest.approx(LADDER[code]) for _, code, _ in replicas]
    assert "wrdata replay.txt " + " ".join(names) in text


def test_crossing_pads_place_the_crosstalk_at_the_launch_and_hold_its_end():
    t = numpy.arange(0, params.REPLAY_LEAD + 13e-9, 10e-12)
    records = {"rise": (t, 0.8 + 0 * t)}
    tau = numpy.arange(-1e-9, 6e-9, 10e-12)
    wave = 0.01 * numpy.clip((tau - 1e-9) / 100e-12, 0, 1)
    pads = params.crossing_pads(records, {"nbr_a": (tau, wave)}, -200e-12)
    grid, pad = pads["rise_nbr_a"]
    origin = params.REPLAY_LEAD - 200e-12
    assert numpy.interp(origin + 0.95e-9, grid, pad) == pytest.approx(0.8)
    assert numpy.interp(origin + 1.05e-9, grid, pad) == pytest.approx(0.805)
    assert numpy.interp(origin + 1.2e-9, grid, pad) == pytest.approx(0.81)
    assert pad[-1] == pytest.approx(0.81)
    assert pad[0] == pytest.approx(0.8) and grid[0] == 0.0


def test_far_crosstalk_known_answer():
    references = params.step_references(params.RISING_STEPS)
    t = numpy.arange(0, references[-1][1] + 1e-9, 5e-12)
    far = 0.76 + 0 * t
    for (name, reference), height in zip(references, (0.014, -0.007, None)):
        if height is not None:
            far += height * numpy.clip((t - reference - 1.5e-9) / 100e-12, 0, 1)
    found = params.far_crosstalk((t, {"far_pad": far}, None), references)
    assert sorted(found) == ["nbr_a", "nbr_b"]
    tau, wave = found["nbr_a"]
    assert tau[0] > -2 * deck.UI and tau[-1] == pytest.approx(references[1][1] - references[0][1])
    assert numpy.interp(1.4e-9, tau, wave) == pytest.approx(0.0, abs=1e-9)
    assert numpy.interp(2e-9, tau, wave) == pytest.approx(0.014)
    tau, wave = found["nbr_b"]
    assert numpy.interp(2e-9, tau, wave) == pytest.approx(-0.007)


def test_far_crosstalk_without_a_quiet_window_fails():
    t = numpy.arange(2e-9, 30e-9, 5e-12)
    with pytest.raises(measure.MeasureError, match="before the step"):
        params.far_crosstalk((t, {"far_pad": 0 * t}, None), [("nbr_a", 2.5e-9), ("dq", 10e-9)])


REFERENCES = {"rise": deck.CLOCK_START + 24 * deck.UI, "fall": deck.CLOCK_START + params.STEP_BIT * deck.UI}


def fake_edges(tmp_path, check_shift_mv):
    """Step decks and a replay whose equalisers give a 100 ps ramp of 300 mV, rising from -100 - code mV
    and falling from 200 - code mV; the check replica is CHECK_SHIFT_MV off the rising deck's own column.
    The replicas with a neighbour's crosstalk add 2 mV (nbr_a) or 3 mV (nbr_b) on a rising DQ and twice
    that on a falling one, from 1.5 ns after the step. The two decks step at different times, and the
    replay starts REPLAY_LEAD before its steps."""
    corner = FakeCorner(tmp_path)
    for edge, reference in REFERENCES.items():
        t = numpy.arange(0, reference + 13.5e-9, 5e-12)
        (tmp_path / f"step_{edge}").mkdir()
        write_record(tmp_path / f"step_{edge}" / "lane.txt", t,
                     {"far_pad": 0.8 + numpy.clip((t - reference - 1e-9) / 100e-12, 0, 1)})
    t = numpy.arange(0, params.REPLAY_LEAD + 13.5e-9, 5e-12)
    ramp = numpy.clip((t - params.REPLAY_LEAD - 1e-9) / 100e-12, 0, 1)
    late = numpy.clip((t - params.REPLAY_LEAD - 1.5e-9) / 100e-12, 0, 1)

    class Runner:
        def deck(self, name, text, folder):
            folder.mkdir(parents=True, exist_ok=True)
            columns = {}
            for index, (edge, code, source) in enumerate(replicas_of(29)):
                if edge == "rise":
                    shift = check_shift_mv if index == 2 * len(params.EDGE_CODES) else 0.0
                    columns[f"{edge}{index}"] = 1e-3 * (-100 - code + 300 * ramp + shift * ramp)
                else:
                    columns[f"{edge}{index}"] = 1e-3 * (200 - code - 300 * ramp)
                if source != edge:
                    height = {"nbr_a": 2.0, "nbr_b": 3.0}[source.split("_", 1)[1]] * (1 if edge == "rise" else 2)
                    columns[f"{edge}{index}"] = columns[f"{edge}{index}"] + 1e-3 * height * late
            write_record(folder / "replay.txt", t, columns)

    direct = 300.0 * numpy.clip((numpy.arange(params.STEP_FIRST_PS, params.STEP_LAST_PS + 5, 5) - 1000) / 100, 0, 1)
    return corner, Runner(), direct


CROSSTALK = {name: (numpy.array([-1e-9, 0.0, 6e-9]), numpy.array([0.0, 0.0, 0.001])) for name in ("nbr_a", "nbr_b")}


def replicas_of(check_code):
    return ([(edge, code, edge) for edge in ("rise", "fall") for code in params.EDGE_CODES]
            + [(edge, check_code, edge) for edge in ("rise", "fall")]
            + [(edge, check_code, f"{edge}_{name}") for edge in ("rise", "fall") for name in CROSSTALK])


def sources():
    return {edge: (f"step_{edge}", reference) for edge, reference in REFERENCES.items()}


def test_dq_edges_known_answer(tmp_path):
    corner, runner, direct = fake_edges(tmp_path, 0.0)
    error, neighbours = params.dq_edges(runner, corner, tmp_path / "model", LADDER, 29, direct, sources(), CROSSTALK,
                                        -200e-12)
    assert error == pytest.approx(0.0, abs=1e-3)
    edges = params.read_table(tmp_path / "model", "edges", "tt")
    levels = params.read_table(tmp_path / "model", "levels", "tt")
    grid = edges[:, 0]
    assert list(levels[:, 0]) == list(params.EDGE_CODES)
    for index, code in enumerate(params.EDGE_CODES):
        assert levels[index, 1] == pytest.approx(LADDER[code])
        assert levels[index, 2] == pytest.approx(-100 - code, abs=1e-3)
        assert levels[index, 3] == pytest.approx(200 - code, abs=1e-3)
        assert edges[grid == 1050, 1 + 2 * index][0] == pytest.approx(150.0, abs=0.01)
        assert edges[grid == 1050, 2 + 2 * index][0] == pytest.approx(-150.0, abs=0.01)

    # Neighbours: the mean of the two edges' differences
    step = params.read_table(tmp_path / "model", "step", "tt")
    assert step[step[:, 0] == 1400, 1][0] == pytest.approx(0.0, abs=1e-3)
    assert step[-1, 1] == pytest.approx(3.0, abs=1e-3)
    assert step[-1, 2] == pytest.approx(4.5, abs=1e-3)
    assert neighbours["nbr_b"][-1] == pytest.approx(4.5, abs=1e-3)


def test_dq_edges_stop_where_the_replay_misses_the_whole_deck(tmp_path):
    corner, runner, direct = fake_edges(tmp_path, 2 * params.REPLAY_TOLERANCE_MV)
    with pytest.raises(params.spice.SimulationError, match="replayed rising step at vref code 29"):
        params.dq_edges(runner, corner, tmp_path / "model", LADDER, 29, direct, sources(), CROSSTALK, -200e-12)


def test_replay_record_starts_its_lead_before_the_step(tmp_path):
    reference = REFERENCES["rise"]
    t = numpy.arange(0, reference + 13.5e-9, 5e-12)
    write_record(tmp_path / "lane.txt", t, {"far_pad": 0.8 + numpy.clip((t - reference) / 100e-12, 0, 1)})
    times, pad = params.replay_record(tmp_path / "lane.txt", reference)
    assert times[0] == 0.0 and numpy.all(numpy.diff(times) > 0)
    assert times[-1] == pytest.approx(t[-1] - reference + params.REPLAY_LEAD)
    assert numpy.interp(params.REPLAY_LEAD - 10e-12, times, pad) == pytest.approx(0.8)
    assert numpy.interp(params.REPLAY_LEAD + 50e-12, times, pad) == pytest.approx(1.3)


def test_replay_record_that_starts_late_fails(tmp_path):
    reference = REFERENCES["fall"]
    t = numpy.arange(reference - 1e-9, reference + 13.5e-9, 5e-12)
    write_record(tmp_path / "lane.txt", t, {"far_pad": 0.8 + 0 * t})
    with pytest.raises(measure.MeasureError, match="starts after"):
        params.replay_record(tmp_path / "lane.txt", reference)


def step_record(tmp_path, delay, height, zero, launch):
    reference = deck.CLOCK_START + params.STEP_BIT * deck.UI
    t = numpy.arange(0, reference + 13.5e-9, 5e-12)
    ctle = zero + height * numpy.clip((t - reference - delay) / 100e-12, 0, 1)
    near = 0.6 + 1.0 * numpy.clip((t - reference - launch) / 100e-12 + 0.5, 0, 1)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": ctle, "near_pad": near, "far_pad": 0 * t})
    return reference


def step_column(folder, reference):
    columns, zeros, (t, waves, quiets) = params.step_columns(folder, [("dq", reference)])
    return columns["dq"], zeros["dq"], (t, waves, quiets["dq"])


def test_step_column_known_answer(tmp_path):
    reference = step_record(tmp_path, delay=1.5e-9, height=0.3, zero=-0.04, launch=400e-12)
    column, zero_mv, record = step_column(tmp_path, reference)
    grid = numpy.arange(params.STEP_FIRST_PS, params.STEP_LAST_PS + params.STEP_GRID_PS, params.STEP_GRID_PS)
    assert column.size == grid.size == 2601
    assert zero_mv == pytest.approx(-40.0, abs=1e-6)
    assert column[0] == pytest.approx(0.0, abs=1e-6)
    assert column[grid == 1550][0] == pytest.approx(150.0, abs=0.01)
    assert column[-1] == pytest.approx(300.0, abs=1e-6)
    assert 1e12 * params.launch_time(record, reference) == pytest.approx(400.0, abs=0.5)


def test_step_column_of_a_short_record_fails(tmp_path):
    reference = deck.CLOCK_START + params.STEP_BIT * deck.UI
    t = numpy.arange(0, reference + 5e-9, 5e-12)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": 0 * t, "near_pad": 0 * t, "far_pad": 0 * t})
    with pytest.raises(measure.MeasureError, match="ends before"):
        step_column(tmp_path, reference)


def test_step_column_without_its_column_fails(tmp_path):
    t = numpy.arange(0, 30e-9, 5e-12)
    write_record(tmp_path / "lane.txt", t, {"near_pad": 0 * t})
    with pytest.raises(measure.MeasureError, match="ctle_diff"):
        step_column(tmp_path, deck.CLOCK_START + params.STEP_BIT * deck.UI)


def merged_record(tmp_path, settle_s=300e-12):
    """Neighbour steps of 2 and -1 mV at bits 2 and 13, each a pulse that decays with SETTLE_S, then a
    300 mV DQ ramp at bit 24, on a -40 mV zero level."""
    references = params.step_references(params.RISING_STEPS)
    last = references[-1][1]
    t = numpy.arange(0, last + 13.5e-9, 5e-12)
    ctle = -0.04 + 0 * t
    for (name, reference), height in zip(references, (2e-3, -1e-3, None)):
        after = numpy.clip(t - reference - 1e-9, 0, None)
        if height is None:
            ctle += 0.3 * numpy.clip(after / 100e-12, 0, 1)
        else:
            ctle += height * (after / settle_s) * numpy.exp(1 - after / settle_s)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": ctle, "near_pad": 0 * t, "far_pad": 0 * t})
    return references


def test_merged_deck_gives_each_step_its_own_column(tmp_path):
    references = merged_record(tmp_path)
    columns, zeros, _ = params.step_columns(tmp_path, references)
    grid = numpy.arange(params.STEP_FIRST_PS, params.STEP_LAST_PS + params.STEP_GRID_PS, params.STEP_GRID_PS)
    peak = grid == 1300
    assert columns["nbr_a"][peak][0] == pytest.approx(2.0, abs=1e-3)
    assert columns["nbr_b"][peak][0] == pytest.approx(-1.0, abs=1e-3)
    assert abs(columns["nbr_a"][-1]) < 0.01 and abs(columns["nbr_b"][-1]) < 0.01
    assert columns["dq"][grid == 1050][0] == pytest.approx(150.0, abs=0.01)
    assert columns["dq"][-1] == pytest.approx(300.0, abs=0.01)
    assert zeros["nbr_a"] == pytest.approx(-40.0, abs=1e-3)
    assert zeros["dq"] == pytest.approx(-40.0, abs=0.01)


def test_merged_deck_whose_neighbour_has_not_settled_fails(tmp_path):
    references = merged_record(tmp_path, settle_s=3e-9)
    with pytest.raises(measure.MeasureError, match="not settled|level before the step moves"):
        params.step_columns(tmp_path, references)


def test_steps_too_close_together_fail(tmp_path):
    t = numpy.arange(0, 30e-9, 5e-12)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": 0 * t, "near_pad": 0 * t, "far_pad": 0 * t})
    with pytest.raises(measure.MeasureError, match="less than"):
        params.step_columns(tmp_path, [("nbr_a", 4e-9), ("dq", 5e-9)])


def test_step_without_a_quiet_window_fails(tmp_path):
    t = numpy.arange(0, 30e-9, 5e-12)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": 0 * t, "near_pad": 0 * t, "far_pad": 0 * t})
    with pytest.raises(measure.MeasureError, match="before the step"):
        params.step_columns(tmp_path, [("nbr_a", 3 * deck.UI)])


# STROBE PHASES

def strobe_record(tmp_path, rise_ps, riseb_ps):
    t = numpy.arange(0, 30e-9, 2e-12)
    period = deck.STROBE_PERIOD

    def square(phase_ps):
        position = ((t - deck.CLOCK_START - phase_ps * 1e-12) % period) / period
        return numpy.where(position < 0.5, 1.8, 0.0)

    write_record(tmp_path / "lane.txt", t, {"strobe_out": square(rise_ps), "strobe_outb": square(riseb_ps)})


@pytest.mark.parametrize("rise_ps, riseb_ps", [(300.0, 925.0), (925.0, 300.0), (1200.0, 575.0)])
def test_strobe_phases_known_answer_in_both_orders(tmp_path, rise_ps, riseb_ps):
    strobe_record(tmp_path, rise_ps, riseb_ps)
    rise, riseb = params.strobe_phases(tmp_path)
    assert 1e12 * rise == pytest.approx(rise_ps, abs=2.0)
    assert 1e12 * riseb == pytest.approx(riseb_ps, abs=2.0)


# ZQ COMPARATOR

@pytest.mark.parametrize("offset, error", [(0.005, 0.0), (-0.005, 0.0), (0.003, -0.001), (-0.001, 0.003)])
def test_comparator_offset_separates_offset_from_path_error(offset, error):
    # cmp = inp - inn + offset > 0: the pin trips at vhalf + error - offset with swap low and at
    # vhalf + error + offset with swap high.
    found = params.comparator_offset(error - offset, error + offset)
    assert found[0] == pytest.approx(offset)
    assert found[1] == pytest.approx(error)


class ZqRunner:
    """Stands for ngspice: writes the given result rows where the offset deck would."""

    def __init__(self, rows):
        self.rows, self.text = rows, None

    def deck(self, name, text, folder):
        self.text = text
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "zq_offset.txt").write_text("".join(row + "\n" for row in self.rows))


def zq_rows(middle=0.004, recovery=1e-6, sides=(0, 1)):
    trips = {0: 0.002, 1: -0.001}
    return [f"zq {side} {trips[side]} 0.9 0 {middle}" for side in sides] + [f"recovery {recovery}"]


def test_zq_offset_known_answer(tmp_path):
    runner = ZqRunner(zq_rows())
    found = params.zq_offset(runner, FakeCorner(tmp_path), 31)
    assert found["offset_mv"] == pytest.approx(-1.5)
    assert found["path_error_mv"] == pytest.approx(0.5)
    assert found["reference_v"] == pytest.approx(0.9005)
    runs = [line.split() for line in runner.text.splitlines() if line.strip().startswith("tran ")]
    assert [run[2] for run in runs] == ["3.5n", "163.5n"]
    assert runs[1][4] == params.ZQ_IDLE_STEP == "1n"


@pytest.mark.parametrize("rows, message", [
    (zq_rows(middle=0.0749), "against its bracket"),
    (zq_rows(middle=-0.0749), "against its bracket"),
    (zq_rows(recovery=1e-4), "operating point"),
    (zq_rows(recovery=-1e-4), "operating point"),
    (zq_rows(sides=(0,)), "1 result rows"),
    (zq_rows(sides=(0, 0)), "2 result rows"),
    ([row.replace(" 0.9 ", " 0.9x ") for row in zq_rows()], "0 result rows"),
    (zq_rows()[:-1], "0 recovery rows"),
    (zq_rows() + ["recovery 1e-6"], "2 recovery rows"),
])
def test_zq_offset_of_a_bad_search_fails(tmp_path, rows, message):
    with pytest.raises(params.spice.SimulationError, match=message):
        params.zq_offset(ZqRunner(rows), FakeCorner(tmp_path), 31)


def test_expected_codes_stay_at_or_above_the_target():
    from train.params import codes_expected

    # 245 ohm at code 50 and 239 at 51: the nearest is 51, but the search stops at 50
    pullup = {code: 245.0 - 6.0 * (code - 50) for code in range(64)}
    pulldown = {code: 250.0 - 2.0 * (code - 50) for code in range(64)}
    assert codes_expected(pullup, pulldown) == (50, 52)


def test_expected_pulldown_follows_the_replica_pullup():
    from train.params import codes_expected

    pullup = {code: 300.0 - 2.0 * code for code in range(64)}      # 240 ohm at code 30
    pulldown = {code: 280.0 - 2.0 * code for code in range(64)}    # 240 ohm at code 20
    assert codes_expected(pullup, pulldown) == (30, 20)
    assert codes_expected(pulldown, pullup) == (20, 30)


# STEP DECKS THAT STOP EARLY

def early_record(tmp_path, creep_mv_per_ns, stop_ps):
    """A 300 mV step 1 ns after the reference that settles with a 200 ps time constant, plus a creep of
    CREEP_MV_PER_NS and a 10 mV ripple at the strobe rate from the reference on; the record ends STOP_PS
    after the reference."""
    reference = deck.CLOCK_START + params.STEP_BIT * deck.UI
    t = numpy.arange(0, reference + stop_ps * 1e-12 + 6e-12, 5e-12)
    after = numpy.clip(t - reference - 1e-9, 0, None)
    ctle = -0.04 + 0.3 * (1 - numpy.exp(-after / 200e-12)) + 1e-3 * creep_mv_per_ns * after * 1e9
    ctle += 0.01 * numpy.sin(2 * numpy.pi * t / deck.STROBE_PERIOD) * (t > reference)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": ctle, "near_pad": 0 * t, "far_pad": 0 * t})
    return reference


def test_settled_step_holds_its_level_past_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "STEP_STOP_PS", 6000)
    reference = early_record(tmp_path, 0.0, 6000)
    column, zero_mv, _ = step_column(tmp_path, reference)
    grid = numpy.arange(params.STEP_FIRST_PS, params.STEP_LAST_PS + params.STEP_GRID_PS, params.STEP_GRID_PS)
    assert column.size == grid.size
    assert column[grid == 3000][0] == pytest.approx(300.0, abs=12.0)
    assert numpy.all(column[grid > 6010] == column[-1])
    assert column[-1] == pytest.approx(300.0, abs=1.0)


def test_unsettled_step_that_stops_early_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "STEP_STOP_PS", 6000)
    reference = early_record(tmp_path, 0.5, 6000)
    with pytest.raises(measure.MeasureError, match="not settled"):
        step_column(tmp_path, reference)


def test_falling_unsettled_step_fails_too(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "STEP_STOP_PS", 6000)
    reference = early_record(tmp_path, -0.5, 6000)
    with pytest.raises(measure.MeasureError, match="not settled"):
        step_column(tmp_path, reference)


def test_step_record_short_of_the_stop_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "STEP_STOP_PS", 6000)
    reference = early_record(tmp_path, 0.0, 5000)
    with pytest.raises(measure.MeasureError, match="ends before 6000 ps"):
        step_column(tmp_path, reference)


def test_step_whose_level_moves_before_the_step_fails(tmp_path):
    reference = deck.CLOCK_START + params.STEP_BIT * deck.UI
    t = numpy.arange(0, reference + 13.5e-9, 5e-12)
    ctle = -0.04 + 2e-3 * numpy.sin(2 * numpy.pi * t / 1e-9)
    write_record(tmp_path / "lane.txt", t, {"ctle_diff": ctle, "near_pad": 0 * t, "far_pad": 0 * t})
    with pytest.raises(measure.MeasureError, match="level before the step moves"):
        step_column(tmp_path, reference)


# EQUALISER GAIN AGAINST VREF

class GainRunner:
    def __init__(self, text):
        self.text, self.deck_text = text, None

    def deck(self, name, deck_text, folder):
        self.deck_text = deck_text
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "gain.txt").write_text(self.text)


def test_vref_gain_known_answer(tmp_path):
    # vref 1.15 and 1.23 V, ctle_diff 100 and 52 mV: -0.6 V/V
    runner = GainRunner("1.15 1.30 1.20 1.23 1.276 1.224\n")
    assert params.vref_gain(runner, FakeCorner(tmp_path), 31, 30, LADDER, 29, 1.3) == pytest.approx(-0.6)
    receivers = [line.split() for line in runner.deck_text.splitlines() if line.startswith("xladder")]
    assert [" ".join(fields[1:7]) for fields in receivers] == [deck.bus(25, 6, "vdd"), deck.bus(33, 6, "vdd")]


def test_vref_gain_keeps_its_codes_on_the_ladder(tmp_path):
    runner = GainRunner("1.53 1.30 1.20 1.62 1.30 1.26\n")
    params.vref_gain(runner, FakeCorner(tmp_path), 31, 30, LADDER, 62, 1.3)
    receivers = [line.split() for line in runner.deck_text.splitlines() if line.startswith("xladder")]
    assert [" ".join(fields[1:7]) for fields in receivers] == [deck.bus(58, 6, "vdd"), deck.bus(63, 6, "vdd")]


@pytest.mark.parametrize("text, message", [
    ("1.15 1.30 1.20 1.23 1.276\n", "6 numbers"),
    ("1.15 1.30 1.20 1.23 1.276 x\n", "6 numbers"),
    ("1.23 1.30 1.20 1.15 1.276 1.224\n", "no spread"),
    ("1.15 1.30 1.20 1.151 1.276 1.224\n", "no spread"),
])
def test_vref_gain_of_a_bad_deck_fails(tmp_path, text, message):
    with pytest.raises(params.spice.SimulationError, match=message):
        params.vref_gain(GainRunner(text), FakeCorner(tmp_path), 31, 30, LADDER, 29, 1.3)
