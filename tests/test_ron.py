import pytest

from lane.spice import SimulationError
from train import ron


@pytest.mark.parametrize("pullup_ohm, pulldown_ohm", [(40.0, 38.0), (38.0, 40.0), (44.5, 35.5)])
def test_impedances_known_answer_in_both_orders(pullup_ohm, pulldown_ohm):
    vddq = 1.71
    found = ron.impedances(vddq, (vddq / 2) / pullup_ohm, -(vddq / 2) / pulldown_ohm)
    assert found == pytest.approx((pullup_ohm, pulldown_ohm), rel=1e-9)


def test_impedance_is_taken_against_half_of_vddq():
    assert ron.impedances(1.8, 0.9 / 40, -0.9 / 40) == pytest.approx((40.0, 40.0))
    assert ron.impedances(3.6, 0.9 / 40, -0.9 / 40) == pytest.approx((80.0, 80.0))


@pytest.mark.parametrize("high, low", [(-0.02, -0.02), (0.02, 0.02), (0.0, -0.02)])
def test_currents_of_the_wrong_sign_fail(high, low):
    with pytest.raises(SimulationError, match="wrong sign"):
        ron.impedances(1.8, high, low)


def test_driver_deck_drives_one_pad_high_and_one_low():
    class Corner:
        vdd, vddq = 1.8, 1.8
        header, netlist = "header.spice", "cells.spice"

    lines = ron.driver_deck(Corner, 33, 30).splitlines()
    assert "xhigh vdd vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd vdd 0 pad_high vdd vddq 0 pod_driver" in lines
    assert "xlow 0 vdd 0 vdd 0 0 0 0 vdd 0 vdd vdd vdd vdd 0 pad_low vdd vddq 0 pod_driver" in lines
    assert "vhigh pad_high 0 0.9" in lines and "set num_threads=1" in lines


def test_driver_numbers_must_all_be_there(tmp_path):
    from lane import spice

    (tmp_path / "driver.txt").write_text("0.0225 -0.0225\n")
    assert spice.numbers(tmp_path / "driver.txt", 2, "the driver deck") == [0.0225, -0.0225]
    (tmp_path / "driver.txt").write_text("0.0225\n")
    with pytest.raises(SimulationError, match="did not print 2 numbers"):
        spice.numbers(tmp_path / "driver.txt", 2, "the driver deck")
    (tmp_path / "driver.txt").write_text("0.0225 nan\n")
    with pytest.raises(SimulationError, match="did not print 2 numbers"):
        spice.numbers(tmp_path / "driver.txt", 2, "the driver deck")
    with pytest.raises(SimulationError, match="did not print"):
        spice.numbers(tmp_path / "missing.txt", 2, "the driver deck")
