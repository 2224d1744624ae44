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
    if state == "full":
        return numpy.full(NODES, 8.0)
    if state == "empty":
        return numpy.zeros(NODES)
    return numpy.where(numpy.arange(NODES) % 2 == 0, 8.0, 0.0)


def write_arrivals(path, lines=None):
    """Every stage 10 ps and the tail 100 ps with no units on, plus the units' own and next-stage parts."""
    rows = ["state edge node arrival_ps"]
    for state in ("full", "empty", "even"):
        for edge in ("rise", "fall"):
            own, following = effects(edge)
            load = loads(state)
            steps = 10.0 + own * load + numpy.concatenate(([0.0], following[:-1] * load[:-1]))
            nodes = numpy.cumsum(steps)
            out = nodes[-1] + 100.0 + following[-1] * load[-1]
            rows.append(f"{state} {edge} out {out:.6f}")
            rows += [f"{state} {edge} {node} {nodes[node]:.6f}" for node in range(NODES)]
    path.write_text("\n".join(lines(rows) if lines else rows) + "\n")


def expected(code, edge):
    """Known answer: unit u sits on node 2 (u // 16) + u % 2 and adds both of that node's parts."""
    own, following = effects(edge)
    nodes = [2 * (unit // 16) + unit % 2 for unit in range(code)]
    return NODES * 10.0 + 100.0 + sum(own[node] + following[node] for node in nodes)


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
    assert rise[1] - rise[0] == pytest.approx(1.5)
    assert rise[2] - rise[1] == pytest.approx(3.0)
    assert rise[17] - rise[16] == pytest.approx(4.5)
    assert fall[255] - fall[254] == pytest.approx(2 * 1.5 * 31)
    assert rise[254] - rise[253] == pytest.approx(1.5 * 32)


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
    (lambda rows: [row for row in rows if not row.startswith("even fall 7 ")], "no arrival for even fall 7"),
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
