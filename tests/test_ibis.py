import dataclasses
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from channel import build as channel
from lane import spice
from train import corners, icarus, params
from ibis import bench, build_ibis, characterise, check, writer

CASES = "tests/cases"
OHMS = {"typ": 40.0, "min": 50.0, "max": 30.0}
VDDQ = {"typ": 1.8, "min": 1.71, "max": 1.89}
TEMPS = {"typ": 27.0, "min": 125.0, "max": -40.0}
CROSSING = {"typ": 0.3e-9, "min": 0.4e-9, "max": 0.2e-9}
CORNERS = {"typ": "tt", "min": "ss", "max": "ff"}


def edge(start, end, at, width=0.1e-9):
    """A linear edge from START to END that takes WIDTH seconds, centred on AT."""
    times = characterise.wave_times()
    fraction = numpy.clip((times - at + width / 2) / width, 0, 1)
    return start + (end - start) * fraction


def known_tables(column, c_comp=1.4e-12, c_comp_odt=1.2e-12):
    volts = clamps = characterise.sweep_volts()
    ohm, vddq = OHMS[column], VDDQ[column]
    low, high = vddq * ohm / (ohm + 50), vddq
    return characterise.Tables(
        vddq=vddq, temp=TEMPS[column], pullup_code=30, pulldown_code=31,
        pulldown=volts / ohm, pullup=-volts / ohm,
        gnd_clamp=numpy.where(clamps < 0, clamps, 0.0), power_clamp=numpy.where(clamps < 0, -clamps / 2, 0.0),
        odt_power_clamp=-clamps / 60,
        rising=edge(low, high, CROSSING[column]), falling=edge(high, low, CROSSING[column]),
        c_comp=c_comp, c_comp_odt=c_comp_odt)


def known_file(path, tables=None, run="tests/test_ibis.py"):
    tables = tables or {column: known_tables(column) for column in writer.COLUMNS}
    text = writer.ibis_text(tables, CORNERS, "tests/test_ibis.py", run)
    path.write_text(text)
    return text


def section(text, keyword, model=writer.DRIVER_MODEL):
    block = text.split(f"[Model] {model}\n", 1)[1]
    lines = block.split(f"[{keyword}]\n", 1)[1].splitlines()
    return [line.split() for line in lines[:next(index for index, line in enumerate(lines) if not line.strip())]]


# WRITER

def test_pulldown_columns_are_typ_min_max(tmp_path):
    rows = [row for row in section(known_file(tmp_path / "known.ibs"), "Pulldown") if row[0] != "|"]
    assert len(rows) == characterise.sweep_volts().size <= 100
    assert float(rows[0][0]) == pytest.approx(-1.9) and float(rows[-1][0]) == pytest.approx(3.8)
    one_volt = next(row for row in rows if float(row[0]) == pytest.approx(1.0))
    assert [float(value) for value in one_volt[1:]] == pytest.approx([1 / 40, 1 / 50, 1 / 30], rel=1e-4)


def test_pullup_keeps_its_sign(tmp_path):
    rows = [row for row in section(known_file(tmp_path / "known.ibs"), "Pullup") if row[0] != "|"]
    one_volt = next(row for row in rows if float(row[0]) == pytest.approx(1.0))
    assert [float(value) for value in one_volt[1:]] == pytest.approx([-1 / 40, -1 / 50, -1 / 30], rel=1e-4)


def test_ranges_and_clamp_axis(tmp_path):
    text = known_file(tmp_path / "known.ibs")
    assert "[Voltage Range]  1.8  1.71  1.89" in text
    assert "[Temperature Range]  27  125  -40" in text
    for model in (writer.DRIVER_MODEL, writer.ODT_MODEL):
        for keyword in ("GND Clamp", "POWER Clamp"):
            axis = [float(row[0]) for row in section(text, keyword, model) if row[0] != "|"]
            assert axis[0] <= -max(VDDQ.values()) and axis[-1] >= 2 * max(VDDQ.values())


def test_ramp_of_a_known_edge():
    times = characterise.wave_times()
    rising = edge(0.8, 1.8, 0.3e-9, width=0.1e-9)
    dv, dt = writer.ramp(rising, times)
    assert dv == pytest.approx(0.6)
    assert dt == pytest.approx(60e-12, abs=1e-13)
    falling_dv, falling_dt = writer.ramp(rising[::-1], times)
    assert falling_dv == pytest.approx(0.6) and falling_dt > 0


def test_waveform_without_swing_fails():
    with pytest.raises(writer.WriterError):
        writer.ramp(numpy.full(characterise.WAVE_POINTS, 1.8), characterise.wave_times())


def test_missing_corner_fails():
    with pytest.raises(writer.WriterError):
        writer.ibis_text({"typ": known_tables("typ"), "min": known_tables("min")}, CORNERS, "tests/test_ibis.py",
                         "tests/test_ibis.py")


def c_comp_line(text, model):
    return text.split(f"[Model] {model}\n", 1)[1].split("C_comp", 1)[1].splitlines()[0].split()


# Smallest and largest of the three corners in every order: ff smallest as the runs give it, ss smallest,
# and tt itself the smallest.
C_COMP_CASES = [({"typ": 1.462, "min": 1.631, "max": 1.290}, ["1.462p", "1.29p", "1.631p"], "tt, ff and ss"),
                ({"typ": 1.4, "min": 1.2, "max": 1.6}, ["1.4p", "1.2p", "1.6p"], "tt, ss and ff"),
                ({"typ": 1.1, "min": 1.5, "max": 1.3}, ["1.1p", "1.1p", "1.5p"], "tt, tt and ss")]


@pytest.mark.parametrize("picofarads, written, named", C_COMP_CASES)
def test_c_comp_is_typical_smallest_largest(tmp_path, picofarads, written, named):
    reverse = {column: picofarads[other] for column, other in zip(writer.COLUMNS, ("typ", "max", "min"))}
    tables = {column: known_tables(column, c_comp=1e-12 * picofarads[column], c_comp_odt=1e-12 * reverse[column])
              for column in writer.COLUMNS}
    text = known_file(tmp_path / "known.ibs", tables)
    assert c_comp_line(text, writer.DRIVER_MODEL) == written
    assert f"the {named} values for {writer.DRIVER_MODEL}" in " ".join(text.split())

    odt = [float(value[:-1]) for value in c_comp_line(text, writer.ODT_MODEL)]
    assert odt == [reverse["typ"], min(reverse.values()), max(reverse.values())]
    assert check.figures(tmp_path / "known.ibs") == {"models_loaded": 2, "complete_tables": 6}


def test_clamp_axis_spans_the_locked_corners():
    volts = characterise.sweep_volts()
    for corner in corners.read_corners():
        vddq = corner["params"]["vddq"]
        assert volts[0] <= -vddq + 1e-9 and volts[-1] >= 2 * vddq - 1e-9


# PACKAGE

def package_rows(text):
    block = text.split("[Package]\n", 1)[1].split("\n\n", 1)[0]
    return {row.split()[0]: row.split()[1:] for row in block.splitlines() if not row.startswith("|")}


def test_package_comes_from_the_channel_model(tmp_path):
    package, trace = channel.CONTROLLER, channel.PACKAGE
    assert writer.controller_package() == pytest.approx({
        "R_pkg": package.bond_resistance + trace.resistance * package.trace_length,
        "L_pkg": package.bond_inductance + trace.inductance * package.trace_length,
        "C_pkg": package.pin_capacitance + trace.capacitance * package.trace_length})
    rows = package_rows(known_file(tmp_path / "known.ibs"))
    assert {name: check.ibis_number(row[0]) for name, row in rows.items()} == pytest.approx(
        writer.controller_package(), rel=1e-3)
    assert all(row[1:] == ["NA", "NA"] for row in rows.values())


def test_package_follows_a_changed_channel_model(tmp_path, monkeypatch):
    longer = dataclasses.replace(channel.CONTROLLER, trace_length=2 * channel.CONTROLLER.trace_length)
    monkeypatch.setattr(channel, "CONTROLLER", longer)
    rows = package_rows(known_file(tmp_path / "known.ibs"))
    assert check.ibis_number(rows["C_pkg"][0]) == pytest.approx(
        longer.pin_capacitance + channel.PACKAGE.capacitance * longer.trace_length, rel=1e-3)


# STATIC TABLES

def test_clamps_sum_to_the_off_state():
    volts = characterise.sweep_volts()
    vddq = 1.71
    off_ground = numpy.where(volts < 0, volts, 0.0) + numpy.where(volts > vddq, volts - vddq, 0.0) / 2
    off_vddq = numpy.interp(vddq - volts, volts, off_ground)
    low, high = off_ground + volts / 40, off_vddq - volts / 40
    odt = off_vddq - volts / 60
    tables = characterise.split_static(volts, vddq, low, off_ground, high, off_vddq, odt)

    assert tables["pulldown"] == pytest.approx(volts / 40)
    assert tables["pullup"] == pytest.approx(-volts / 40)
    clamps = characterise.sweep_volts()
    for pad in (-1.5, -0.2, 0.5, 1.6, 2.5, 3.5):
        ground = numpy.interp(pad, clamps, tables["gnd_clamp"])
        power = numpy.interp(vddq - pad, clamps, tables["power_clamp"])
        assert ground + power == pytest.approx(numpy.interp(pad, volts, off_ground), abs=1e-9)
    assert numpy.interp(0.9, clamps, tables["odt_power_clamp"]) == pytest.approx(-0.9 / 60)


def test_termination_reaches_twice_vddq():
    # An off state whose ground diode carries on below the axis, as the pin's does: the termination table
    # must keep its slope where the pad falls below -1.9 V.
    volts, vddq = characterise.sweep_volts(), 1.71

    def off(pad):
        return numpy.minimum(pad, 0.0) + numpy.maximum(pad - vddq, 0.0) / 2

    odt = off(vddq - volts) - volts / 60
    tables = characterise.split_static(volts, vddq, off(volts), off(volts), off(vddq - volts), off(vddq - volts), odt)
    # From 0.1 V, as the off state's kink at VDDQ falls between two table voltages
    above_ground = volts > 0.05
    assert vddq - volts[-1] < volts[0]
    assert tables["odt_power_clamp"][above_ground] == pytest.approx(-volts[above_ground] / 60, abs=1e-12)
    assert tables["gnd_clamp"].size == tables["power_clamp"].size == volts.size


# STATIC RAMP

def ramp_record(current, drop=None, shift=0.0):
    """A ramp record as the static deck writes it, with two time points between table voltages."""
    times = numpy.arange(3 * (characterise.sweep_volts().size - 1) + 1) * characterise.RAMP_STEP_TIME / 3
    sweep = characterise.SWEEP_START + times / characterise.RAMP_STEP_TIME * characterise.SWEEP_STEP
    record = numpy.column_stack([times, sweep + shift, current(sweep)])
    return numpy.delete(record, drop, axis=0) if drop is not None else record


def test_ramp_picks_the_table_voltages():
    currents = characterise.ramp_currents(ramp_record(lambda volts: volts / 40 + volts ** 2 / 1000), "known")
    volts = characterise.sweep_volts()
    assert currents == pytest.approx(volts / 40 + volts ** 2 / 1000, abs=1e-12)
    assert currents[0] == pytest.approx(-1.9 / 40 + 3.61 / 1000)


def test_ramp_deck_has_a_corner_at_every_table_voltage():
    corner = spice.Corner(name="tt", vdd=1.8, vddq=1.8, temp=27, seed="", header=None, netlist=None, folder=None)
    text = characterise.static_deck(corner, (31, 30), "high")
    ramp = text.split("pwl(", 1)[1].split(")", 1)[0].split()
    assert [float(value) for value in ramp[1::2]] == pytest.approx(list(characterise.sweep_volts()))
    assert float(ramp[2]) == pytest.approx(characterise.RAMP_STEP_TIME)
    assert "\ndc " not in text and "vddq sweep" in text


def test_ramp_without_a_table_voltage_fails():
    with pytest.raises(spice.SimulationError):
        characterise.ramp_currents(ramp_record(lambda volts: volts / 40, drop=30), "missing point")


def test_ramp_off_the_axis_fails():
    with pytest.raises(spice.SimulationError):
        characterise.ramp_currents(ramp_record(lambda volts: volts / 40, shift=0.05), "shifted sweep")


def test_garbled_ramp_record_fails(tmp_path):
    (tmp_path / "static.txt").write_text(" time v(sweep) i(vlow)\n 0 -1.9 nan\n 1e-6 -1.8 0.1\n")
    with pytest.raises(spice.SimulationError):
        characterise.read_columns(tmp_path / "static.txt", 3, "garbled")


# ZQ CODES ON THE MODEL

# Legs of known resistance: the pull-up crosses 240 ohm between codes 31 and 32, and the pull-down meets
# the pull-up's 240.6 ohm between codes 36 and 37.
PULLUP_OHM = {code: 7700 / (code + 1) for code in range(64)}
PULLDOWN_OHM = {code: 9000 / (code + 1) for code in range(64)}
COMPARATOR = {"vddq": "1.8", "vhalf_v": "0.9", "zq_offset_mv": "0"}


@pytest.fixture(scope="module")
def zq_program(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return icarus.build("zq_tb", tmp_path_factory.mktemp("zq_tb"))


def leg_files(folder, pullup=PULLUP_OHM, pulldown=PULLDOWN_OHM):
    params.write_file(folder, "leg_pu", "tt", params.code_rows(pullup, 4))
    params.write_file(folder, "leg_pd", "tt", params.code_rows(pulldown, 4))
    return folder


def test_zq_codes_of_known_legs(zq_program, tmp_path):
    codes = build_ibis.calibrate(zq_program, leg_files(tmp_path), COMPARATOR)
    assert codes == (31, 36)
    assert codes == params.codes_expected(PULLUP_OHM, PULLDOWN_OHM)


def test_zq_codes_follow_the_resistor(zq_program, tmp_path):
    assert build_ibis.calibrate(zq_program, leg_files(tmp_path), COMPARATOR, rzq=480) == (15, 17)


def test_zq_offset_is_cancelled(zq_program, tmp_path):
    shifted = COMPARATOR | {"zq_offset_mv": "6"}
    assert build_ibis.calibrate(zq_program, leg_files(tmp_path), shifted) == (31, 36)


def test_zq_resistor_out_of_reach_fails(zq_program, tmp_path):
    with pytest.raises(spice.SimulationError, match="found no codes"):
        build_ibis.calibrate(zq_program, leg_files(tmp_path), COMPARATOR, rzq=120)


def test_zq_missing_leg_file_fails(zq_program, tmp_path):
    leg_files(tmp_path)
    (tmp_path / "leg_pd.txt").unlink()
    with pytest.raises(spice.SimulationError):
        build_ibis.calibrate(zq_program, tmp_path, COMPARATOR)


def test_zq_garbled_leg_file_fails(zq_program, tmp_path):
    leg_files(tmp_path)
    path = tmp_path / "leg_pu.txt"
    path.write_text(path.read_text().replace("\n10 ", "\n10 ohm ", 1))
    with pytest.raises(spice.SimulationError):
        build_ibis.calibrate(zq_program, tmp_path, COMPARATOR)


def test_zq_missing_comparator_value_fails(zq_program, tmp_path):
    partial = {key: value for key, value in COMPARATOR.items() if key != "vhalf_v"}
    with pytest.raises(spice.SimulationError):
        build_ibis.calibrate(zq_program, leg_files(tmp_path), partial)


# CHECK

def test_known_file_loads_complete(tmp_path):
    known_file(tmp_path / "known.ibs")
    assert check.figures(tmp_path / "known.ibs") == {"models_loaded": 2, "complete_tables": 6}


def ibis_tables_limit():
    limits = tomllib.loads(open("signoff/slice.limits.toml").read())
    return next(spec["min"] for spec in limits["spec"] if spec["figure"] == "ibis.complete_tables")


def test_missing_column_is_incomplete(capsys):
    # The parser may or may not load a table with a short row, so the count is what must fail the row.
    assert check.figures(f"{CASES}/ibis_missing_column.ibs") == {"models_loaded": 1, "complete_tables": 5}
    assert check.main([f"{CASES}/ibis_missing_column.ibs"]) == 0
    assert "complete_tables = 5" in capsys.readouterr().out.splitlines()
    assert 5 < ibis_tables_limit()


def test_garbled_number_is_a_parser_error():
    with pytest.raises(ValueError):
        check.figures(f"{CASES}/ibis_garbled_number.ibs")
    assert check.main([f"{CASES}/ibis_garbled_number.ibs"]) == 1


def test_na_in_typ_is_incomplete(tmp_path):
    text = known_file(tmp_path / "known.ibs")
    line = next(line for line in text.split("[Rising Waveform]")[1].splitlines() if line.split()[:1] == ["0.0150n"])
    time, _, low, high = line.split()
    broken = text.replace(line, f"{time}  NA  {low}  {high}", 1)
    assert check.count_complete(check.read_models(broken)) == 5


def test_missing_table_fails(tmp_path):
    text = known_file(tmp_path / "known.ibs")
    start = text.index("[Falling Waveform]")
    broken = text[:start] + text[text.index("[Model] dq_odt"):]
    with pytest.raises(check.TableError):
        check.count_complete(check.read_models(broken))


def test_missing_file_fails(tmp_path):
    with pytest.raises(check.TableError):
        check.figures(tmp_path / "absent.ibs")
    assert check.main([str(tmp_path / "absent.ibs")]) == 1


def test_garbled_file_fails(tmp_path):
    text = known_file(tmp_path / "known.ibs")
    (tmp_path / "garbled.ibs").write_text(text.replace("[Model] dq_driver", "[Model dq_driver"))
    assert check.main([str(tmp_path / "garbled.ibs")]) == 1


# COMMITTED FILE

def changed_at_last_digit(text):
    """TEXT with the typical current of the pull-down row at 1 V moved by one in its last printed digit."""
    line = next(line for line in text.split("[Pulldown]")[1].splitlines() if line.split()[:1] == ["1.000"])
    value = line.split()[1]
    digit = int(value[-5])
    changed = value[:-5] + str((digit + 1) % 10) + value[-4:]
    return text.replace(line, line.replace(value, changed, 1), 1), line


def test_same_file_of_another_run_agrees(tmp_path):
    written = known_file(tmp_path / "written.ibs", run="ibis bench in build/one on commit 1111111")
    committed = known_file(tmp_path / "committed.ibs", run="ibis bench in build/two on commit 2222222")
    assert written != committed
    assert check.compare_committed(tmp_path / "written.ibs", tmp_path / "committed.ibs") == (0, None)


def test_reprinted_digits_agree(tmp_path):
    written = known_file(tmp_path / "written.ibs")
    assert check.differing_values(written, written.replace("R_pkg  0.884", "R_pkg  0.8840")) == (0, None)


def test_value_changed_at_its_last_digit_differs(tmp_path):
    written = known_file(tmp_path / "written.ibs")
    changed, line = changed_at_last_digit(written)
    (tmp_path / "committed.ibs").write_text(changed)
    count, note = check.compare_committed(tmp_path / "written.ibs", tmp_path / "committed.ibs")
    assert count == 1
    assert f"line {written.splitlines().index(line) + 1} of the committed file" in note


def test_missing_line_differs(tmp_path):
    written = known_file(tmp_path / "written.ibs")
    line = next(line for line in written.split("[Pullup]")[1].splitlines() if line.split()[:1] == ["0.500"])
    count, note = check.differing_values(written, written.replace(line + "\n", "", 1))
    assert count == 4 and note


def test_missing_committed_file_fails(tmp_path):
    known_file(tmp_path / "written.ibs")
    with pytest.raises(check.TableError, match="no committed file"):
        check.compare_committed(tmp_path / "written.ibs", tmp_path / "absent.ibs")


@pytest.mark.parametrize("garble", [("[Model] dq_odt", "[Model dq_odt"), ("Model_type I/O", "Model_type")])
def test_garbled_committed_file_fails(tmp_path, garble):
    written = known_file(tmp_path / "written.ibs")
    (tmp_path / "committed.ibs").write_text(written.replace(*garble, 1))
    with pytest.raises(check.TableError, match="does not load"):
        check.compare_committed(tmp_path / "written.ibs", tmp_path / "committed.ibs")


def test_garbled_number_in_committed_file_fails(tmp_path):
    known_file(tmp_path / "written.ibs")
    with pytest.raises(check.TableError, match="does not load"):
        check.compare_committed(tmp_path / "written.ibs", f"{CASES}/ibis_garbled_number.ibs")


def test_bench_reports_the_difference(tmp_path):
    tables = {column: known_tables(column) for column in writer.COLUMNS}
    written = known_file(tmp_path / "written.ibs", tables)
    (tmp_path / "committed.ibs").write_text(written)
    figures, note = bench.report(tmp_path / "written.ibs", tables, tmp_path / "committed.ibs")
    assert figures["differing_values"] == 0 and note is None
    assert figures["ron_pu_ss_ohm"] == pytest.approx(50.0) and figures["ron_pd_ff_ohm"] == pytest.approx(30.0)

    (tmp_path / "committed.ibs").write_text(changed_at_last_digit(written)[0])
    figures, note = bench.report(tmp_path / "written.ibs", tables, tmp_path / "committed.ibs")
    assert figures["differing_values"] == 1 and note


def project_rows():
    return {spec["figure"]: spec for spec in tomllib.loads(Path("signoff/slice.toml").read_text())["spec"]}


def test_rows_hold_every_column(tmp_path):
    tables = {column: known_tables(column) for column in writer.COLUMNS}
    known_file(tmp_path / "written.ibs", tables)
    (tmp_path / "committed.ibs").write_text((tmp_path / "written.ibs").read_text())
    figures, _ = bench.report(tmp_path / "written.ibs", tables, tmp_path / "committed.ibs")
    rows = project_rows()
    for name in build_ibis.COLUMN_CORNERS.values():
        for side in ("pu", "pd"):
            row = rows[f"ibis.ron_{side}_{name}_ohm"]
            assert f"ron_{side}_{name}_ohm" in figures
            assert (row["min"], row["max"], row["corners"]) == (36, 44, ["tt"])
    assert rows["ibis.differing_values"]["max"] == 0 and "differing_values" in figures



def test_committed_file_loads_complete():
    assert check.figures(build_ibis.COMMITTED) == {"models_loaded": 2, "complete_tables": 6}
    text = build_ibis.COMMITTED.read_text()
    for model in (writer.DRIVER_MODEL, writer.ODT_MODEL):
        typical, smallest, largest = [check.ibis_number(value) for value in c_comp_line(text, model)]
        assert smallest <= typical <= largest
    rows = package_rows(text)
    assert {name: check.ibis_number(row[0]) for name, row in rows.items()} == pytest.approx(
        writer.controller_package(), rel=1e-3)
