import functools
import re

import numpy
import pytest

from ibis import characterise, writer
from lane import measure, run, spice
from model import write_path

CASES = "tests/cases"
OHMS = {"typ": 40.0, "min": 50.0, "max": 30.0}
VDDQ = {"typ": 1.8, "min": 1.71, "max": 1.89}
C_COMP = {"typ": 1.0e-12, "min": 1.3e-12, "max": 0.8e-12}
TERMINATION_OHM = 60.0
FIXTURE_OHM = characterise.FIXTURE_OHM
EDGE_START, EDGE_WIDTH = 0.3e-9, 0.2e-9


def known_switch(times):
    """Pull-up coefficient of a linear source's rising edge: a raised cosine from 0 to 1."""
    fraction = numpy.clip((times - EDGE_START) / EDGE_WIDTH, 0, 1)
    return 0.5 - 0.5 * numpy.cos(numpy.pi * fraction)


@functools.cache
def fixture_wave(ohm, vddq, c_comp, rising=True):
    """Pad of a linear source of OHM behind C_COMP into the fixture, integrated finely and sampled on the
    V-t axis. The source is at Ku VDDQ."""
    fine = numpy.arange(0, characterise.wave_times()[-1] + 1e-15, 0.02e-12)
    switch = known_switch(fine) if rising else 1 - known_switch(fine)
    volts = numpy.empty(fine.size)
    volts[0] = vddq * (FIXTURE_OHM * switch[0] + ohm) / (FIXTURE_OHM + ohm)
    step = fine[1] - fine[0]
    for index in range(1, fine.size):
        into_node = (vddq - volts[index - 1]) / FIXTURE_OHM + (switch[index - 1] * vddq - volts[index - 1]) / ohm
        volts[index] = volts[index - 1] + step * into_node / c_comp if c_comp else \
            vddq * (FIXTURE_OHM * switch[index] + ohm) / (FIXTURE_OHM + ohm)
    return numpy.interp(characterise.wave_times(), fine, volts)


def linear_tables(column, c_comp=None):
    volts = clamps = characterise.sweep_volts()
    ohm, vddq = OHMS[column], VDDQ[column]
    c_comp = C_COMP[column] if c_comp is None else c_comp
    return characterise.Tables(
        vddq=vddq, temp=27.0, pullup_code=30, pulldown_code=31,
        pulldown=volts / ohm, pullup=-volts / ohm,
        gnd_clamp=numpy.zeros(clamps.size), power_clamp=numpy.zeros(clamps.size),
        odt_power_clamp=-clamps / TERMINATION_OHM,
        rising=fixture_wave(ohm, vddq, c_comp), falling=fixture_wave(ohm, vddq, c_comp, rising=False),
        c_comp=c_comp, c_comp_odt=c_comp)


def linear_file(path, c_comp=None):
    """A file of linear sources. The writer puts the smallest and largest C_comp in the minimum and
    maximum columns, as IBIS has them."""
    text = writer.ibis_text({column: linear_tables(column, c_comp) for column in writer.COLUMNS},
                            {"typ": "tt", "min": "ss", "max": "ff"}, "tests/test_write_path.py", "tests")
    if c_comp is None:
        assert text.count("C_comp  1p  0.8p  1.3p") == 2
    path.write_text(text)
    return path


def section_removed(text, keyword, model=write_path.DRIVER_MODEL):
    head, block = text.split(f"[Model] {model}\n", 1)
    before, after = block.split(f"[{keyword}]\n", 1)
    return head + f"[Model] {model}\n" + before + after.split("\n\n", 1)[1]


# SWITCHING COEFFICIENTS

def test_coefficients_of_a_linear_source_with_c_comp(tmp_path):
    driver, _ = write_path.corner_pins("tt", VDDQ["typ"], linear_file(tmp_path / "linear.ibs"))
    for kind, expected in (("rising waveform", known_switch), ("falling waveform", lambda t: 1 - known_switch(t))):
        times, switch = write_path.switching(driver, kind)
        assert switch == pytest.approx(expected(times), abs=0.01)
        assert (switch[0], switch[-1]) == ((0.0, 1.0) if kind == "rising waveform" else (1.0, 0.0))


def test_rebuilt_driver_into_a_termination_matches_the_source(tmp_path):
    """Without C_comp the rebuilt driver into 60 ohm to VDDQ must follow the 40 ohm source's divider."""
    driver, termination = write_path.corner_pins("tt", VDDQ["typ"], linear_file(tmp_path / "linear.ibs", 0.0))
    edges = (write_path.switching(driver, "rising waveform"), write_path.switching(driver, "falling waveform"))
    origins = [0.0, 1e-9, 3e-9, 5e-9]
    points = write_path.stream_points([0, 1, 0, 1], origins, edges)
    lines = ["* linear driver into its termination", f"vddq_model vddq_m 0 {VDDQ['typ']}",
             *write_path.driver_lines(driver, points, "pad"), *write_path.termination_lines(termination, "pad"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 1p 7e-9",
             "let pad = v(pad)", "wrdata pad.txt pad", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path, "linear")
    t, waves = measure.read_wrdata(tmp_path / "pad.txt", "pad")

    # The file holds the edge at its 15 ps points, so the source follows it between them in straight lines.
    table = characterise.wave_times()
    switch = numpy.zeros(t.size)
    for index, origin in enumerate(origins[1:], 1):
        after = t >= origin
        rising = numpy.interp(t[after] - origin, table, known_switch(table))
        switch[after] = rising if index % 2 else 1 - rising
    source = switch * VDDQ["typ"]
    expected = (TERMINATION_OHM * source + OHMS["typ"] * VDDQ["typ"]) / (TERMINATION_OHM + OHMS["typ"])
    assert numpy.max(numpy.abs(waves["pad"] - expected)) < 1e-3
    assert waves["pad"][t < 1e-9].mean() == pytest.approx(0.4 * VDDQ["typ"], abs=1e-4)


def test_edge_with_a_long_delay_switches_before_the_next():
    """Each edge holds still for 0.6 of its table and switches in 0.2, and the bits are 0.5 apart."""
    times = numpy.arange(11) * 0.1
    rising = (times, numpy.clip((times - 0.6) / 0.2, 0, 1))
    falling = (times, 1 - rising[1])
    points = write_path.stream_points([0, 1, 0], [0.0, 1.0, 1.5], (rising, falling))
    at, values = numpy.array(points).T
    assert numpy.all(numpy.diff(at) > 0)
    assert numpy.interp(1.9, at, values) == pytest.approx(1.0)
    assert numpy.interp(2.05, at, values) == pytest.approx(1.0)
    assert numpy.interp(2.2, at, values) == pytest.approx(0.5)
    assert values[-1] == 0.0


# COLUMN BY CORNER

@pytest.mark.parametrize("corner, column, c_comp", [("tt", "typ", 1.0e-12), ("ss", "min", 1.3e-12),
                                                    ("ff", "max", 0.8e-12)])
def test_column_follows_the_corner(tmp_path, corner, column, c_comp):
    driver, termination = write_path.corner_pins(corner, VDDQ[column], linear_file(tmp_path / "linear.ibs"))
    assert write_path.current(driver, "pulldown", 1.0) == pytest.approx(1 / OHMS[column], rel=1e-4)
    assert driver.c_comp == pytest.approx(c_comp) and termination.c_comp == pytest.approx(c_comp)
    high = driver.waveforms["rising waveform"].volts[-1]
    assert high == pytest.approx(VDDQ[column], abs=1e-3)


def test_swapped_columns_give_the_other_answer(tmp_path):
    text = linear_file(tmp_path / "linear.ibs").read_text()
    swapped = tmp_path / "swapped.ibs"
    swapped.write_text(text.replace("[Voltage Range]  1.8  1.71  1.89", "[Voltage Range]  1.8  1.89  1.71"))
    rows = []
    for line in swapped.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith(("[", "|", "C_comp")) and "=" not in line:
            line = f"{words[0]}  {words[1]}  {words[3]}  {words[2]}"
        rows.append(line)
    swapped.write_text("\n".join(rows) + "\n")
    driver, _ = write_path.corner_pins("ss", VDDQ["max"], swapped)
    assert write_path.current(driver, "pulldown", 1.0) == pytest.approx(1 / OHMS["max"], rel=1e-4)
    with pytest.raises(write_path.IbisError, match="VDDQ"):
        write_path.corner_pins("ss", VDDQ["min"], swapped)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(write_path.IbisError, match="corner"):
        write_path.corner_pins("xx", 1.8, linear_file(tmp_path / "linear.ibs"))


# FILES THAT CAN'T BE USED

def test_missing_file_fails(tmp_path):
    with pytest.raises(write_path.IbisError, match="cannot read"):
        write_path.far_pad("tt", 1.8, 1e-9, [0, 1], ([0, 0], [0, 0]), 5e-9, tmp_path, tmp_path / "none.ibs")


def test_garbled_number_fails():
    with pytest.raises(write_path.IbisError, match="not a number"):
        write_path.read_models(f"{CASES}/ibis_garbled_number.ibs")


def test_short_row_fails():
    with pytest.raises(write_path.IbisError, match="3 values"):
        write_path.read_models(f"{CASES}/ibis_missing_column.ibs")


def test_garbled_keyword_fails(tmp_path):
    path = linear_file(tmp_path / "linear.ibs")
    path.write_text(path.read_text().replace("[Model] dq_odt", "[Model dq_odt"))
    with pytest.raises(write_path.IbisError, match="not a keyword"):
        write_path.read_models(path)


@pytest.mark.parametrize("keyword, model", [("Pullup", write_path.DRIVER_MODEL),
                                            ("Falling Waveform", write_path.DRIVER_MODEL),
                                            ("POWER Clamp", write_path.ODT_MODEL)])
def test_missing_table_fails(tmp_path, keyword, model):
    path = linear_file(tmp_path / "linear.ibs")
    path.write_text(section_removed(path.read_text(), keyword, model))
    with pytest.raises(write_path.IbisError, match="has no"):
        write_path.corner_pins("tt", VDDQ["typ"], path)


def test_driver_of_the_wrong_type_fails(tmp_path):
    path = linear_file(tmp_path / "linear.ibs")
    path.write_text(path.read_text().replace("Model_type I/O", "Model_type Input", 1))
    with pytest.raises(write_path.IbisError, match="Model_type"):
        write_path.corner_pins("tt", VDDQ["typ"], path)


def test_missing_model_fails(tmp_path):
    path = linear_file(tmp_path / "linear.ibs")
    path.write_text(path.read_text().split(f"[Model] {write_path.ODT_MODEL}")[0] + "[End]\n")
    with pytest.raises(write_path.IbisError, match="no model dq_odt"):
        write_path.corner_pins("tt", VDDQ["typ"], path)


def test_column_of_na_fails(tmp_path):
    path = linear_file(tmp_path / "linear.ibs")
    lines = path.read_text().splitlines()
    start = lines.index("[Pulldown]") + 2
    words = lines[start].split()
    lines[start] = f"{words[0]}  {words[1]}  {words[2]}  NA"
    path.write_text("\n".join(lines) + "\n")
    write_path.corner_pins("ss", VDDQ["min"], path)
    with pytest.raises(write_path.IbisError, match="no value"):
        write_path.corner_pins("ff", VDDQ["max"], path)


def test_waveform_against_other_tables_fails(tmp_path):
    path = linear_file(tmp_path / "linear.ibs")
    text = path.read_text()
    head, tail = text.split("[Pulldown]\n", 1)
    # Pull-down tables of twice the current leave the rising table's low level unexplained.
    rows = tail.split("\n\n", 1)
    doubled = "\n".join(line if line.startswith("|") else
                        " ".join([line.split()[0], *(f"{2 * float(value):.5e}" for value in line.split()[1:])])
                        for line in rows[0].splitlines())
    path.write_text(head + "[Pulldown]\n" + doubled + "\n\n" + rows[1])
    driver, _ = write_path.corner_pins("tt", VDDQ["typ"], path)
    with pytest.raises(write_path.IbisError, match="does not match"):
        write_path.switching(driver, "rising waveform")


# LANE FIGURES

@pytest.mark.parametrize("model_mv, signed", [(300.0, 20.0), (200.0, -20.0)])
def test_error_is_against_the_transistors(monkeypatch, model_mv, signed):
    eye = measure.Eye(0.6, 1e-3 * model_mv, 0.5, 3)
    monkeypatch.setattr(run, "model_write_eye", lambda *arguments, **options: eye)
    figures = run.write_comparison(None, None, 1.26, 250.0)
    assert figures["model_write_eye_height_mv"] == pytest.approx(model_mv)
    assert figures["write_eye_height_model_minus_transistors_pct"] == pytest.approx(signed)
    assert figures["write_eye_height_error_pct"] == pytest.approx(20.0)
    assert figures["model_write_cpu_seconds"] >= 0


def test_closed_transistor_eye_fails(monkeypatch):
    monkeypatch.setattr(run, "model_write_eye", lambda *arguments, **options: measure.Eye(0.6, 0.3, 0.5, 3))
    with pytest.raises(measure.MeasureError, match="closed"):
        run.write_comparison(None, None, 1.26, -5.0)


def test_lane_stops_before_its_fill_without_the_file(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDQ": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(write_path, "IBIS_FILE", tmp_path / "burlap_strobe.ibs")
    monkeypatch.setattr(run, "trained_codes", lambda *arguments: pytest.fail("the fill started without the file"))
    with pytest.raises(write_path.IbisError, match="cannot read"):
        run.main()


def test_write_deck_neighbours_step_at_the_launch(tmp_path):
    driver, termination = write_path.corner_pins("tt", VDDQ["typ"], linear_file(tmp_path / "linear.ibs"))
    edges = (write_path.switching(driver, "rising waveform"), write_path.switching(driver, "falling waveform"))
    points = write_path.stream_points([0, 1], [0.0, 2e-9], edges)
    text = write_path.write_deck(driver, termination, points, ([0, 1], [0, 0, 1]), 8e-9, VDDQ["typ"], "write",
                                 neighbour_delay=-212e-12)
    for name, bit in (("bnbr_a", 1), ("bnbr_b", 2)):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        numbers = [float(word) for word in re.sub(r"v=pwl\(time,|\)|,|\n\+", " ", line.split(" 0 ", 1)[1]).split()]
        times, volts = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
        rise = numpy.flatnonzero(numpy.diff(volts) > 0)[0]
        crossing = numpy.interp(0.5 * VDDQ["typ"], volts[rise:rise + 2], times[rise:rise + 2])
        assert crossing == pytest.approx(run.deck.CLOCK_START - 212e-12 + bit * run.deck.UI, abs=1e-15)
