import numpy
import pytest

from lane import spice
from train import delay_record, params

NODES = params.ARRIVAL_NODES


def effects(edge):
    """Extra delay in ps that one unit on node j adds to its own stage (j + 1) and to the next stage
    ((j + 1) / 2, the tail after the last node), twice that on a falling edge."""
    scale = 1.0 if edge == "rise" else 2.0
    own = scale * numpy.arange(1, NODES + 1)
    return own, own / 2


def loads(state):
    index = numpy.arange(NODES)
    return {"full": numpy.full(NODES, 8.0), "empty": numpy.zeros(NODES),
            "even": numpy.where(index % 2 == 0, 8.0, 0.0), "odd": numpy.where(index % 2 == 1, 8.0, 0.0)}[state]


def stage_steps(load, edge):
    """Stage delays a0 .. b15 and the tail with LOAD units on each node."""
    own, following = effects(edge)
    extra = numpy.concatenate((own * load, [0.0])) + numpy.concatenate(([0.0], following * load))
    return numpy.concatenate((numpy.full(NODES, 10.0), [100.0])) + extra


def write_arrivals(path, lines=None):
    rows = ["state edge node arrival_ps"]
    for state in ("full", "empty", "even", "odd"):
        for edge in ("rise", "fall"):
            times = numpy.cumsum(stage_steps(loads(state), edge))
            rows.append(f"{state} {edge} out {times[-1]:.6f}")
            rows += [f"{state} {edge} {node} {times[node]:.6f}" for node in range(NODES)]
    path.write_text("\n".join(lines(rows) if lines else rows) + "\n")


def expected(code, edge):
    """Known answer: the stage delays summed with the units of CODE on their nodes, unit u on node
    2 (u // 16) + u % 2."""
    load = numpy.zeros(NODES)
    for unit in range(code):
        load[2 * (unit // 16) + unit % 2] += 1
    return float(stage_steps(load, edge).sum())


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
    assert rise[1] - rise[0] == pytest.approx(1.5)
    assert rise[2] - rise[1] == pytest.approx(3.0)
    assert rise[17] - rise[16] == pytest.approx(4.5)
    assert fall[17] - fall[16] == pytest.approx(9.0)
    assert fall[256 - 1] == pytest.approx(expected(255, "fall"))


def test_fill_delay_table_is_the_mean_of_rise_and_fall(tmp_path):
    write_arrivals(tmp_path / "arrivals.txt")
    rise, fall = params.structural_delay(params.read_arrivals(tmp_path / "arrivals.txt"))
    assert 0.5 * (rise[40] + fall[40]) == pytest.approx(0.5 * (expected(40, "rise") + expected(40, "fall")))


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
    (lambda rows: [row for row in rows if not row.startswith("odd fall 7 ")], "no arrival for odd fall 7"),
    (lambda rows: rows[1:], "header"),
    (lambda rows: [row.replace("full rise 5 ", "full rise 5 -") for row in rows], "do not rise"),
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
