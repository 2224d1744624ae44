import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SYNTHETIC = ROOT / "tests/cases/model_synthetic"
EYE_BITS = ROOT / "tests/cases/model_eye_bits.txt"
UI = 625.0


def model_sources():
    package = ROOT / "model/model_params.sv"
    return [package] + sorted(path for path in (ROOT / "model").glob("*.sv") if path != package)


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    assert files, "rtl/ holds no SystemVerilog"
    return sorted(files, key=lambda path: not path.stem.endswith("_pkg"))


def compile_bench(folder, top, extra=()):
    output = folder / f"{top}.vvp"
    sources = [*extra, *model_sources(), ROOT / "tb" / f"{top}.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(output), *map(str, sources)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return output


def run(vvp, folder, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    return subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=600)


def figures(result, names):
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if name not in found]
    assert not missing, f"missing {missing} in:\n{result.stdout}"
    return found


@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    return {top: compile_bench(folder, top) for top in ("eye_tb", "zq_replica_tb", "delay_line_tb", "front_end_tb")}


def write_bits(path, rows):
    path.write_text("".join(f"{dq} {a} {b}\n" for dq, a, b in rows))
    return path


def eye(benches, folder, bits, vref_code=28, delay_code=10, params=SYNTHETIC):
    result = run(benches["eye_tb"], folder, params=params, vref_code=vref_code, delay_code=delay_code,
                 bits_file=bits)
    values = figures(result, ["sample_even_ps", "sample_odd_ps", "table_error_mv"])
    table = np.loadtxt(folder / "eye.txt")
    return values, table


def level_at(table, t_ps):
    row = int(round(t_ps / 5.0))
    assert table[row, 0] == pytest.approx(t_ps)
    return table[row, 1]


# REFERENCE EQUATION
# Written from the equations, not from the model's tables: each DQ edge adds the odd half of the two
# steps with its sign and the even half kept to one bit after the rising step's half-swing crossing and
# faded over the next; both halves, and the zero level, are linear in vref between the tabulated codes.

def edge_halves(vref_code, folder=SYNTHETIC):
    edges = np.loadtxt(folder / "edges.txt", skiprows=1)
    levels = np.loadtxt(folder / "levels.txt", skiprows=1)
    vref = np.loadtxt(folder / "vref.txt", skiprows=1)[:, 1][vref_code]
    low = min(max(int(np.searchsorted(levels[:, 1], vref)) - 1, 0), len(levels) - 2)
    weight = float(np.clip((vref - levels[low, 1]) / (levels[low + 1, 1] - levels[low, 1]), 0.0, 1.0))
    t = edges[:, 0]
    halves = []
    for index in (low, low + 1):
        rise, fall = edges[:, 1 + 2 * index], edges[:, 2 + 2 * index]
        crossing = t[np.argmax(rise >= 0.5 * rise[-1])]
        keep = np.clip((crossing + 2 * UI - t) / UI, 0.0, 1.0)
        halves.append((0.5 * (rise - fall), keep * 0.5 * (rise + fall), levels[index, 2]))
    (odd_low, even_low, zero_low), (odd_high, even_high, zero_high) = halves
    return (t, (1 - weight) * odd_low + weight * odd_high, (1 - weight) * even_low + weight * even_high,
            (1 - weight) * zero_low + weight * zero_high)


def synthetic_reference(bits, vref_code, times):
    step = np.loadtxt(SYNTHETIC / "step.txt", skiprows=1)
    t, odd, even, zero = edge_halves(vref_code)
    level = np.full(len(times), zero)
    changes = np.diff(np.concatenate([[0], bits[:, 0]]))
    for index in np.flatnonzero(changes):
        level += changes[index] * np.interp(times - index * UI, t, odd, left=0.0, right=odd[-1])
        level += np.interp(times - index * UI, t, even, left=0.0, right=even[-1])
    for column, stream in ((1, bits[:, 1]), (2, bits[:, 2])):
        changes = np.diff(np.concatenate([[0], stream]))
        for index in np.flatnonzero(changes):
            level += changes[index] * np.interp(times - index * UI, step[:, 0], step[:, column],
                                                left=0.0, right=step[-1, column])
    return level


# EQUALISER OUTPUT

def test_isolated_one_on_dq(benches, tmp_path):
    bits = write_bits(tmp_path / "bits.txt", [(1 if index == 4 else 0, 0, 0) for index in range(12)])
    _, table = eye(benches, tmp_path, bits)
    assert level_at(table, 100.0) == pytest.approx(-200.0, abs=1e-3)
    # 600 ps into bit 4: 360 mV of the fast ramp, 100/1500 of the 40 mV tail, nothing yet from bit 5
    assert level_at(table, 4 * UI + 600.0) == pytest.approx(-200.0 + 360.0 + 40.0 * 100.0 / 1500.0, abs=1e-3)
    assert level_at(table, 5 * UI + 600.0) == pytest.approx(-200.0 + 40.0 * 725.0 / 1500.0 - 40.0 * 100.0 / 1500.0,
                                                            abs=1e-3)


@pytest.mark.parametrize("stream, expected_mv", [(1, -200.0 + 30.0 - 25.0 * 100.0 / 1000.0), (2, -215.0)])
def test_neighbour_crosstalk(benches, tmp_path, stream, expected_mv):
    rows = [[0, 0, 0] for _ in range(12)]
    rows[4][stream] = 1
    _, table = eye(benches, tmp_path, write_bits(tmp_path / "bits.txt", rows))
    assert level_at(table, 4 * UI + 600.0) == pytest.approx(expected_mv, abs=1e-3)


@pytest.mark.parametrize("vref_code, expected_mv", [(38, -200.0 - 93.6), (18, -200.0 + 93.6)])
def test_vref_moves_the_level(benches, tmp_path, vref_code, expected_mv):
    bits = write_bits(tmp_path / "bits.txt", [(0, 0, 0)] * 8)
    _, table = eye(benches, tmp_path, bits, vref_code=vref_code)
    assert level_at(table, 1000.0) == pytest.approx(expected_mv, abs=1e-3)


# Code 21 lies between two codes whose edges are mirror images, 44 between two whose falling edge is
# the faster, and 36 between one of each.
@pytest.mark.parametrize("vref_code", [21, 36, 44])
def test_eye_matches_equation(benches, tmp_path, vref_code):
    bits = np.loadtxt(EYE_BITS, dtype=int)
    values, table = eye(benches, tmp_path, EYE_BITS, vref_code=vref_code)
    assert table.shape == (len(bits) * 125, 2)
    expected = synthetic_reference(bits, vref_code, table[:, 0])
    assert np.max(np.abs(table[:, 1] - expected)) < 1e-3
    assert float(values["table_error_mv"]) < 1e-6


# At code 48 the falling edge is the faster one: 350 ps after its bit's reference time it has swung
# 360 mV, which the rising edge reaches only at 500 ps.
def test_falling_edge_of_its_own(benches, tmp_path):
    bits = write_bits(tmp_path / "bits.txt", [(1 if index == 4 else 0, 0, 0) for index in range(12)])
    _, table = eye(benches, tmp_path, bits, vref_code=48)
    zero = -200.0 - 0.8 * 20 * 11.7
    assert level_at(table, 4 * UI + 500.0) == pytest.approx(zero + 360.0, abs=1e-3)
    # 350 ps after its edge the fall has swung 360 mV; the rise had 40 * 475 / 1500 mV more by then.
    after = level_at(table, 5 * UI + 350.0)
    assert after == pytest.approx(zero + 360.0 + 40.0 * 475.0 / 1500.0 - 360.0, abs=1e-3)


# SLICER INSTANTS

# The synthetic line rises in 2000 + 6 c ps and falls in 2010 + 6.05 c ps at code c, so the odd
# instant gains 0.05 ps a code on the even one. Code 0 keeps the strobe deck's phases.
@pytest.mark.parametrize("delay_code, even_ps, odd_ps", [(0, 137.5, 770.0), (10, 197.5, 830.5), (200, 87.5, 730.0)])
def test_sample_instants(benches, tmp_path, delay_code, even_ps, odd_ps):
    bits = write_bits(tmp_path / "bits.txt", [(1, 0, 1), (0, 1, 0)] * 4)
    values, _ = eye(benches, tmp_path, bits, delay_code=delay_code)
    assert float(values["sample_even_ps"]) == pytest.approx(even_ps, abs=1e-3)
    assert float(values["sample_odd_ps"]) == pytest.approx(odd_ps, abs=1e-3)


def shift_delay(folder, code, column, shift_ps):
    """One delay column moved by SHIFT_PS at CODE."""
    lines = (folder / "delay.txt").read_text().splitlines()
    row = lines[code + 1].split()
    row[column] = f"{float(row[column]) + shift_ps:g}"
    lines[code + 1] = " ".join(row)
    (folder / "delay.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("column, even_ps, odd_ps", [(1, 237.5, 830.5), (2, 197.5, 870.5)])
def test_each_slicer_follows_its_own_column(benches, tmp_path, column, even_ps, odd_ps):
    params = tmp_path / "params"
    shutil.copytree(SYNTHETIC, params)
    shift_delay(params, 10, column, 40.0)
    bits = write_bits(tmp_path / "bits.txt", [(1, 0, 1), (0, 1, 0)] * 4)
    values, _ = eye(benches, tmp_path, bits, delay_code=10, params=params)
    assert float(values["sample_even_ps"]) == pytest.approx(even_ps, abs=1e-3)
    assert float(values["sample_odd_ps"]) == pytest.approx(odd_ps, abs=1e-3)


# ZQ REPLICA AND COMPARATOR

@pytest.mark.parametrize("rzq, offset, sel, swap, pu_code, first_one, last_one", [
    (240, 0, 0, 0, 0, 61, 63),
    (240, 5, 0, 0, 0, 59, 63),
    (240, -5, 0, 0, 0, 62, 63),
    (240, 5, 0, 1, 0, 0, 61),
    (240, -5, 0, 1, 0, 0, 58),
    (240, 0, 1, 0, 60, 0, 47),
    (240, 0, 1, 1, 60, 49, 63),
    (480, 0, 0, 0, 0, 0, 63),
    (120, 0, 0, 0, 0, None, None),
])
def test_zq_divider_and_comparator(benches, tmp_path, rzq, offset, sel, swap, pu_code, first_one, last_one):
    result = run(benches["zq_replica_tb"], tmp_path, params=SYNTHETIC, rzq=rzq, extra_offset_mv=offset,
                 sel=sel, swap=swap, pu_code=pu_code)
    decisions = figures(result, ["cmp_by_code"])["cmp_by_code"]
    assert len(decisions) == 64
    ones = [code for code, decision in enumerate(decisions) if decision == "1"]
    if first_one is None:
        assert not ones
    else:
        assert ones == list(range(first_one, last_one + 1))


# DELAY LINE

# Falling from code 255 to 0 loses the two edges that would overtake the last falling edge of code 255,
# and the next rising edge leaves 1875 + 2000 - 3552.75 ps after it. At a steady code the high time is
# 625 ps plus the fall column less the rise column, 10 ps at code 0 and 22.75 ps at code 255.
@pytest.mark.parametrize("before, after, edges_out, shortest_low, shortest_high", [(255, 0, 62, 322.25, 635.0),
                                                                                  (0, 255, 64, 602.25, 635.0)])
def test_delay_line_code_change(benches, tmp_path, before, after, edges_out, shortest_low, shortest_high):
    result = run(benches["delay_line_tb"], tmp_path, params=SYNTHETIC, code_before=before, code_after=after,
                 switch_ps=10100)
    values = figures(result, ["edges_in", "edges_out", "shortest_high_ps", "shortest_low_ps", "outb_mismatches"])
    assert int(values["edges_in"]) == 64
    assert int(values["edges_out"]) == edges_out
    assert float(values["shortest_low_ps"]) == pytest.approx(shortest_low, abs=1e-3)
    assert float(values["shortest_high_ps"]) == pytest.approx(shortest_high, abs=1e-3)
    assert int(values["outb_mismatches"]) == 0


# DIVIDERS AND DEMULTIPLEXERS

def streams(path, received):
    bits = {dq: [] for dq in range(8)}
    for line in path.read_text().splitlines():
        if received:
            dq, value = line.split()
            bits[int(dq)] += [(int(value, 16) >> k) & 1 for k in range(8)]
        else:
            word = int(line, 16)
            for dq in range(8):
                bits[dq] += [(word >> (8 * dq + k)) & 1 for k in range(8)]
    return {dq: np.array(stream) for dq, stream in bits.items()}


def offsets(folder):
    sent, received = streams(folder / "sent.txt", False), streams(folder / "received.txt", True)
    found = {}
    for dq in range(8):
        window = received[dq][16:416]
        assert len(window) == 400
        found[dq] = [offset for offset in range(len(sent[dq]) - len(window))
                     if np.array_equal(sent[dq][offset:offset + len(window)], window)]
    return found


@pytest.mark.parametrize("phases", ["00000000", "01230123", "30000002"])
def test_divider_release_sets_word_boundary(benches, tmp_path, phases):
    result = run(benches["front_end_tb"], tmp_path, params=SYNTHETIC, vref_code=28, delay_code=70,
                 divider_phases=phases)
    figures(result, ["words"])
    found = offsets(tmp_path)
    assert all(len(found[dq]) == 1 for dq in range(8)), found
    for dq in range(8):
        assert found[dq][0] - found[0][0] == 2 * (int(phases[dq]) - int(phases[0]))


# With the zero level at -100 mV at code 28 the eye lies between -100 and +300 mV, so the stream comes
# through with a slicer offset of +150 mV and not with -150 mV.
@pytest.mark.parametrize("zero_mv, offset_mv, found", [(-200, 5, True), (300, 5, False), (-100, 150, True),
                                                       (-100, -150, False)])
def test_slicer_threshold(benches, tmp_path, zero_mv, offset_mv, found):
    params = tmp_path / "params"
    shutil.copytree(SYNTHETIC, params)
    shift_levels(params, zero_mv + 200.0)
    values = (params / "values.txt").read_text()
    values = values.replace("slicer_offset_mv 5", f"slicer_offset_mv {offset_mv}")
    (params / "values.txt").write_text(values)
    result = run(benches["front_end_tb"], tmp_path, params=params, vref_code=28, delay_code=70,
                 divider_phases="00000000")
    figures(result, ["words"])
    assert all(len(hits) == (1 if found else 0) for hits in offsets(tmp_path).values())


# PARAMETER FILES

def shift_levels(folder, shift_mv):
    """Both levels of every row of levels.txt moved by SHIFT_MV."""
    lines = (folder / "levels.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    lines[1:] = [f"{code} {vref} {float(zero) + shift_mv:g} {float(one) + shift_mv:g}" for code, vref, zero, one in rows]
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")


def replace_line(name, row, text):
    def change(folder):
        path = folder / name
        lines = path.read_text().splitlines(keepends=True)
        lines[row] = text
        path.write_text("".join(lines))
    return change


def drop_last(name):
    def change(folder):
        path = folder / name
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    return change


def append(name, text):
    def change(folder):
        with open(folder / name, "a") as handle:
            handle.write(text)
    return change


def remove(name):
    return lambda folder: (folder / name).unlink()


@pytest.mark.parametrize("name, change", [
    ("delay.txt", remove("delay.txt")),
    ("vref.txt", replace_line("vref.txt", 13, "12 abc\n")),
    ("vref.txt", replace_line("vref.txt", 13, "12 1.076 7\n")),
    ("leg_pu.txt", drop_last("leg_pu.txt")),
    ("step.txt", append("step.txt", "12805 5 -15\n")),
    ("step.txt", replace_line("step.txt", 100, "300 1\n")),
    ("step.txt", replace_line("step.txt", 100, "301 0 0\n")),
    ("edges.txt", remove("edges.txt")),
    ("edges.txt", replace_line("edges.txt", 100, "300" + " 1" * 17 + "\n")),
    ("edges.txt", drop_last("edges.txt")),
    ("edges.txt", replace_line("edges.txt", 2601, "12800" + " -1" * 18 + "\n")),
    ("levels.txt", replace_line("levels.txt", 3, "17 1.1232 -87.68 312.32\n")),
    ("levels.txt", replace_line("levels.txt", 3, "16 1.0 -87.68 312.32\n")),
    ("levels.txt", replace_line("levels.txt", 3, "16 1.13 -87.68 312.32\n")),
    ("levels.txt", replace_line("levels.txt", 3, "16 1.1232 312.32 -87.68\n")),
    ("leg_pd.txt", replace_line("leg_pd.txt", 0, "# burlap-strobe leg_pu synthetic\n")),
    ("leg_pd.txt", replace_line("leg_pd.txt", 0, "# burlap-strobe leg_pd tt\n")),
    ("leg_pd.txt", replace_line("leg_pd.txt", 0, "# burlap-strobe leg_pd synthetic extra\n")),
    ("leg_pd.txt", replace_line("leg_pd.txt", 0, "#burlap-strobe leg_pd synthetic\n")),
    ("leg_pd.txt", replace_line("leg_pd.txt", 5, "5 -10\n")),
    ("delay.txt", replace_line("delay.txt", 7, "8 2042 2052.3\n")),
    ("delay.txt", replace_line("delay.txt", 7, "6 2036\n")),
    ("delay.txt", replace_line("delay.txt", 7, "6 2036 2046.3 5\n")),
    ("delay.txt", replace_line("delay.txt", 7, "6 2036 x\n")),
    ("delay.txt", replace_line("delay.txt", 7, "6 2036 0\n")),
    ("delay.txt", drop_last("delay.txt")),
    ("values.txt", replace_line("values.txt", 3, "ui 625\n")),
    ("values.txt", replace_line("values.txt", 3, "vdd 1.8\n")),
    ("values.txt", drop_last("values.txt")),
    ("values.txt", replace_line("values.txt", 2, "vddq\n")),
])
def test_bad_parameter_file_stops_the_model(benches, tmp_path, name, change):
    params = tmp_path / "params"
    shutil.copytree(SYNTHETIC, params)
    change(params)
    bits = write_bits(tmp_path / "bits.txt", [(1, 0, 0)] * 8)
    result = run(benches["eye_tb"], tmp_path, params=params, vref_code=28, delay_code=0, bits_file=bits)
    assert result.returncode != 0
    assert f"{params}/{name}" in result.stdout + result.stderr
    assert "sample_even_ps" not in result.stdout


def test_missing_plusarg_stops_the_bench(benches, tmp_path):
    result = run(benches["eye_tb"], tmp_path, params=SYNTHETIC, vref_code=28, delay_code=0)
    assert result.returncode != 0
    assert "+bits_file" in result.stdout + result.stderr


# BYTE ON THE MODEL

BYTE_FIGURES = ["pu_code", "pd_code", "zq_out_of_range", "zq_timeout", "ron_pu_model_ohm", "ron_pd_model_ohm",
                "converged", "train_fail", "train_timeout", "vref_code", "delay_code", "training_time_us",
                "prbs_bits", "prbs_errors", "failures"]


@pytest.fixture(scope="session")
def byte_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("byte"), "byte_tb", rtl_sources())


def run_byte(vvp, folder, **changes):
    plusargs = dict(params=SYNTHETIC, rzq=240, zq_extra_offset_mv=0, mode="zq", strobe_shift_ps=0,
                    divider_phases="00000000", start_delay_code=0, no_eye=0, expect="converge", prbs_words=64)
    plusargs.update(changes)
    return figures(run(vvp, folder, **plusargs), BYTE_FIGURES)


def test_byte_zq_on_synthetic_legs(byte_bench, tmp_path):
    values = run_byte(byte_bench, tmp_path)
    assert (int(values["pu_code"]), int(values["pd_code"])) == (60, 48)
    assert float(values["ron_pu_model_ohm"]) == pytest.approx(40.0, abs=1e-3)
    assert float(values["ron_pd_model_ohm"]) == pytest.approx(40.0, abs=1e-3)
    assert int(values["failures"]) == 0


@pytest.mark.parametrize("rzq", [120, 480])
def test_byte_zq_flags_resistor_out_of_range(byte_bench, tmp_path, rzq):
    values = run_byte(byte_bench, tmp_path, rzq=rzq, expect="zq_flag")
    assert int(values["zq_out_of_range"]) == 1
    assert int(values["failures"]) == 0


def test_byte_zq_flag_expected_but_not_raised(byte_bench, tmp_path):
    values = run_byte(byte_bench, tmp_path, expect="zq_flag")
    assert int(values["zq_out_of_range"]) == 0
    assert int(values["failures"]) >= 1
