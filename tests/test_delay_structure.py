import re

import numpy
import pytest

from lane import spice
from train import delay_record, params

NODES = params.ARRIVAL_NODES


def effects(edge):
    """Extra delay in ps that one unit on node j adds to its own stage (j + 1), to the next stage
    ((j + 1) / 2, the tail after the last node) and to the stage after that ((j + 1) / 4), twice that on
    a falling edge."""
    scale = 1.0 if edge == "rise" else 2.0
    own = scale * numpy.arange(1, NODES + 1)
    return own, own / 2, own / 4


def loads(state):
    return 8.0 * params.state_loads(state)


def stage_steps(load, edge):
    """Stage delays a0 .. b15 and the tail with LOAD units on each node."""
    own, following, reach = effects(edge)
    extra = numpy.zeros(NODES + 1)
    extra[:NODES] += own * load
    extra[1:] += following * load
    extra[2:] += reach[:-1] * load[:-1]
    return numpy.concatenate((numpy.full(NODES, 10.0), [100.0])) + extra


def arrival_rows(states=params.ARRIVAL_STATES, steps=stage_steps):
    rows = ["state edge node arrival_ps"]
    for state in states:
        for edge in ("rise", "fall"):
            times = numpy.cumsum(steps(loads(state), edge))
            rows.append(f"{state} {edge} out {times[-1]:.6f}")
            rows += [f"{state} {edge} {node} {times[node]:.6f}" for node in range(NODES)]
    return rows


def write_arrivals(path, lines=None):
    rows = arrival_rows()
    path.write_text("\n".join(lines(rows) if lines else rows) + "\n")


def expected(code, edge):
    """Known answer: the stage delays summed with the units of CODE on their nodes, unit u on node
    2 (u // 16) + u % 2."""
    load = numpy.zeros(NODES)
    for unit in range(code):
        load[2 * (unit // 16) + unit % 2] += 1
    return float(stage_steps(load, edge).sum())


# LOAD STATES

def test_partial_states_load_an_a_node_beside_every_b_node():
    for state, first in (("paired", 0), ("straddled", 1)):
        loaded = numpy.flatnonzero(params.state_loads(state))
        assert list(loaded) == [node for node in range(NODES) if (node - first) % 4 in (0, 1)]
        assert len(params.state_units(state)) == 128
        for node in loaded[::2]:
            assert node + 1 in loaded and node % 2 != (node + 1) % 2
    assert params.state_units("full") == list(range(256))
    assert params.state_units("empty") == []
    assert params.state_units("paired")[:18] == list(range(16)) + [32, 33]
    assert params.state_units("straddled")[:10] == [1, 3, 5, 7, 9, 11, 13, 15, 16, 18]


def test_delay_deck_switches_the_units_of_each_partial_state():
    deck = (spice.ROOT / "benches" / "delay.sp").read_text()
    for state in ("paired", "straddled"):
        match = re.search(rf"(?m)^compose {state}_units values ((?:[01] ?){{256}})$", deck)
        assert match, f"the delay deck sets no unit vector for the {state} state"
        units = [unit for unit, value in enumerate(match.group(1).split()) if value == "1"]
        assert units == params.state_units(state)
        assert f"if {state}_units[unit] gt 0.5" in deck
        assert f'echo "{state} rise out $&arrival" >> arrivals.txt' in deck
    assert not re.search(r"(?m)^echo \"(even|odd) ", deck)


def test_states_that_do_not_separate_the_nodes_fail(tmp_path, monkeypatch):
    write_arrivals(tmp_path / "arrivals.txt")
    arrivals = params.read_arrivals(tmp_path / "arrivals.txt")
    monkeypatch.setitem(params.STATE_PHASES, "straddled", (0, 1))
    with pytest.raises(spice.SimulationError, match="do not separate the nodes of stage 1"):
        params.structural_delay(arrivals)


# KNOWN ANSWER

def test_units_on_places_even_units_on_node_a():
    assert list(params.units_on(0)) == [0] * NODES
    assert list(params.units_on(1)[:4]) == [1, 0, 0, 0]
    assert list(params.units_on(2)[:4]) == [1, 1, 0, 0]
    assert list(params.units_on(17)[:4]) == [8, 8, 1, 0]
    assert list(params.units_on(255)[-2:]) == [8, 7]
    assert params.units_on(255).sum() == 255


def test_structural_delay_known_answer(tmp_path):
    write_arrivals(tmp_path / "arrivals.txt")
    rise, fall = params.structural_delay(params.read_arrivals(tmp_path / "arrivals.txt"))
    assert rise.shape == fall.shape == (256,)
    for code in (0, 1, 2, 15, 16, 17, 100, 254, 255):
        assert rise[code] == pytest.approx(expected(code, "rise"), abs=1e-6)
        assert fall[code] == pytest.approx(expected(code, "fall"), abs=1e-6)
    assert rise[0] == pytest.approx(NODES * 10.0 + 100.0)
    assert rise[1] - rise[0] == pytest.approx(1.75)
    assert rise[2] - rise[1] == pytest.approx(3.5)
    assert rise[17] - rise[16] == pytest.approx(5.25)
    assert fall[17] - fall[16] == pytest.approx(10.5)
    assert fall[256 - 1] == pytest.approx(expected(255, "fall"))


def test_table_meets_the_all_on_and_all_off_runs_beyond_its_reach(tmp_path):
    """A node that also slows the third stage after it is outside the table's reach, so the table
    misses between the ends, but the all-off delay and the all-on sum of the weights stay exact."""
    def farther(load, edge):
        extra = numpy.zeros(NODES + 1)
        extra[3:] = 0.5 * load[:-2]
        return stage_steps(load, edge) + extra

    (tmp_path / "arrivals.txt").write_text("\n".join(arrival_rows(steps=farther)) + "\n")
    arrivals = params.read_arrivals(tmp_path / "arrivals.txt")
    rise, _ = params.structural_delay(arrivals)
    assert rise[0] == pytest.approx(NODES * 10.0 + 100.0)
    full = numpy.cumsum(farther(loads("full"), "rise"))[-1]
    assert rise[0] + params.node_weights(arrivals, "rise").sum() == pytest.approx(full)


def test_fill_delay_table_holds_rise_and_fall(tmp_path):
    write_arrivals(tmp_path / "arrivals.txt")
    rise, fall = params.structural_delay(params.read_arrivals(tmp_path / "arrivals.txt"))
    params.write_file(tmp_path, "delay", "tt", params.delay_rows(rise, fall))
    table = params.read_table(tmp_path, "delay", "tt")
    assert table.shape == (256, 3)
    assert table[40, 1] == pytest.approx(expected(40, "rise"), abs=1e-3)
    assert table[40, 2] == pytest.approx(expected(40, "fall"), abs=1e-3)
    assert table[40, 2] - table[40, 1] != pytest.approx(0.0, abs=1.0)


# GARBLED AND MISSING ARRIVALS

def test_missing_arrivals_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="arrivals.txt"):
        params.read_arrivals(tmp_path / "arrivals.txt")


@pytest.mark.parametrize("garble, message", [
    (lambda rows: rows[:-1], "no arrival"),
    (lambda rows: rows + [rows[-1]], "unexpected line"),
    (lambda rows: [rows[0]] + [rows[1].replace("out", "out x")] + rows[2:], "unexpected line"),
    (lambda rows: [rows[0]] + [rows[1][:-3] + "abc"] + rows[2:], "unexpected line"),
    (lambda rows: rows + ["full rise 32 1.0"], "unexpected line"),
    (lambda rows: [row for row in rows if not row.startswith("straddled fall 7 ")], "no arrival for straddled fall 7"),
    (lambda rows: rows[1:], "header"),
    (lambda rows: [row.replace("full rise 5 ", "full rise 5 -") for row in rows], "do not rise"),
    (lambda rows: [row for row in rows if row != "paired fall out" and not row.startswith("paired fall out ")],
     "no arrival for paired fall out"),
    (lambda rows: [re.sub(r"^(straddled rise 9) .*", r"\1 -1000000000400", row) for row in rows], "do not rise"),
    (lambda rows: [re.sub(r"^(straddled rise out) .*", r"\1 -1000000000400", row) for row in rows], "do not rise"),
    (lambda rows: [row.replace("paired", "even").replace("straddled", "odd") for row in rows], "unexpected line"),
])
def test_garbled_arrivals_fail(tmp_path, garble, message):
    write_arrivals(tmp_path / "arrivals.txt", lines=garble)
    with pytest.raises(spice.SimulationError, match=message):
        params.read_arrivals(tmp_path / "arrivals.txt")


# RECORD AGAINST THE SWEEP

def write_sweep(path, rise, fall):
    path.write_text("code rise_ps fall_ps\n" + "".join(f"{code} {rise[code]} {fall[code]}\n" for code in range(256))
                    + "code 0 delay 1 ps\n")


def test_record_finds_the_worst_code_in_either_order(tmp_path):
    write_arrivals(tmp_path / "arrivals.txt")
    rise = numpy.array([expected(code, "rise") for code in range(256)])
    fall = numpy.array([expected(code, "fall") for code in range(256)])
    rise[30] += 1.5
    fall[200] -= 3.0
    write_sweep(tmp_path / "delay_table.txt", rise, fall)
    lines, met = delay_record.compare(tmp_path)
    assert not met
    assert "rise: worst code 30" in lines[0] and "difference -1.50 ps" in lines[0]
    assert "fall: worst code 200" in lines[1] and "difference +3.00 ps" in lines[1]
    assert "mean: worst code 200" in lines[2] and "difference +1.50 ps" in lines[2]
    fall[200] += 3.0
    fall[30] += 1.9
    write_sweep(tmp_path / "delay_table.txt", rise, fall)
    lines, met = delay_record.compare(tmp_path)
    assert met
    assert "mean: worst code 30" in lines[2] and "difference -1.70 ps" in lines[2]


def test_record_of_a_short_sweep_fails(tmp_path):
    write_arrivals(tmp_path / "arrivals.txt")
    (tmp_path / "delay_table.txt").write_text("code rise_ps fall_ps\n0 1 1\n")
    with pytest.raises(spice.SimulationError, match="delay_table.txt"):
        delay_record.compare(tmp_path)


def test_sweep_floors_are_zero_for_a_table_of_node_steps_and_see_a_single_bump():
    sweep = numpy.array([expected(code, "rise") for code in range(256)])
    fitted, eighth = delay_record.sweep_floors(sweep)
    assert fitted == pytest.approx(0.0, abs=1e-6)
    assert eighth > 0.5
    bumped = sweep.copy()
    bumped[100] += 3.0
    fitted, _ = delay_record.sweep_floors(bumped)
    assert 2.0 < fitted < 3.0
    linear = 2000.0 + 7.0 * numpy.arange(256)
    assert delay_record.sweep_floors(linear)[1] == pytest.approx(0.0, abs=1e-6)
