import shutil
import tomllib

import numpy
import pytest

from lane import spice
from train import icarus, params
from ibis import build_ibis, characterise, check, writer

CASES = "tests/cases"
OHMS = {"typ": 40.0, "min": 50.0, "max": 30.0}
VDDQ = {"typ": 1.8, "min": 1.71, "max": 1.89}
TEMPS = {"typ": 27.0, "min": 125.0, "max": -40.0}
CROSSING = {"typ": 0.3e-9, "min": 0.4e-9, "max": 0.2e-9}


def edge(start, end, at, width=0.1e-9):
    """A linear edge from START to END that takes WIDTH seconds, centred on AT."""
    times = characterise.wave_times()
    fraction = numpy.clip((times - at + width / 2) / width, 0, 1)
    return start + (end - start) * fraction


def known_tables(column):
    volts, clamps = characterise.sweep_volts(), characterise.clamp_volts()
    ohm, vddq = OHMS[column], VDDQ[column]
    low, high = vddq * ohm / (ohm + 50), vddq
    return characterise.Tables(
        vddq=vddq, temp=TEMPS[column], pullup_code=30, pulldown_code=31,
        pulldown=volts / ohm, pullup=-volts / ohm,
        gnd_clamp=numpy.where(clamps < 0, clamps, 0.0), power_clamp=numpy.where(clamps < 0, -clamps / 2, 0.0),
        odt_power_clamp=-clamps / 60,
        rising=edge(low, high, CROSSING[column]), falling=edge(high, low, CROSSING[column]),
        c_comp=1.4e-12, c_comp_odt=1.2e-12)


def known_file(path):
    text = writer.ibis_text({column: known_tables(column) for column in writer.COLUMNS}, "tests/test_ibis.py")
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
    rows = [row for row in section(text, "GND Clamp") if row[0] != "|"]
    assert float(rows[0][0]) == pytest.approx(-1.9) and float(rows[-1][0]) == pytest.approx(1.9)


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
        writer.ibis_text({"typ": known_tables("typ"), "min": known_tables("min")}, "tests/test_ibis.py")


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
    clamps = characterise.clamp_volts()
    for pad in (-1.5, -0.2, 0.5, 1.6, 2.5, 3.5):
        ground = numpy.interp(pad, clamps, tables["gnd_clamp"])
        power = numpy.interp(vddq - pad, clamps, tables["power_clamp"])
        assert ground + power == pytest.approx(numpy.interp(pad, volts, off_ground), abs=1e-9)
    assert numpy.interp(0.9, clamps, tables["odt_power_clamp"]) == pytest.approx(-0.9 / 60)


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
