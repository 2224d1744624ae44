import sys

import pytest

from lane.prbs import prbs
from lane.spice import SimulationError
from train import run


def test_byte_plusargs_carry_every_plusarg_of_the_testbench(tmp_path):
    plusargs = run.byte_plusargs(tmp_path, 480, "zq", "zq_flag")
    assert set(plusargs) == {"params", "rzq", "zq_extra_offset_mv", "mode", "strobe_shift_ps", "divider_phases",
                             "start_delay_code", "no_eye", "expect", "prbs_words"}
    assert (plusargs["rzq"], plusargs["mode"], plusargs["expect"]) == (480, "zq", "zq_flag")
    assert plusargs["divider_phases"] == "00000000"


def test_bits_file_holds_the_three_streams(tmp_path):
    path = tmp_path / "bits.txt"
    run.write_bits(path, 200)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert len(rows) == 200 and all(len(row) == 3 for row in rows)
    for column, name in enumerate(("dq", "neighbour_a", "neighbour_b")):
        assert [int(row[column]) for row in rows] == list(prbs(15, 200, run.SEEDS[name]))
    assert [row[1] for row in rows] != [row[2] for row in rows]


def test_margins_without_the_budget_fail(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "model.budget", None)
    with pytest.raises(SimulationError, match="timing budget"):
        run.read_margins(tmp_path)
