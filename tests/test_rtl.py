import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lane.prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
RESET_TB = ROOT / "tb" / "reset_tb.sv"
TIME_LIMIT = 600


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def rtl_sources(folder=RTL):
    files = sorted(Path(folder).glob("*.sv"))
    names = [file.name for file in files]
    for module in ("byte_phy", "zq_cal", "read_train"):
        if f"{module}.sv" not in names:
            pytest.fail(f"{module}.sv is missing from {folder}")
    return files


def run(command, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                            text=True, timeout=TIME_LIMIT)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return result.stdout


def compile_bench(tmp_path, sources, name="bench", parameters=()):
    output = tmp_path / f"{name}.vvp"
    options = [f"-P{parameter}" for parameter in parameters]
    run([tool("iverilog"), "-g2012", *options, "-o", output, *sources], tmp_path)
    return output


def simulate(tmp_path, vvp, *plusargs):
    return run([tool("vvp"), "-n", vvp, *plusargs], tmp_path)


def values(text, name):
    found = re.findall(rf"^{name} = (.+)$", text, re.MULTILINE)
    if not found:
        pytest.fail(f"{name} is missing from the bench output:\n{text}")
    return [value.strip() for value in found]


def value(text, name):
    found = values(text, name)
    if len(found) != 1:
        pytest.fail(f"{name} is printed {len(found)} times")
    return int(found[0])


# SYNTHESIS

def synthesise(tmp_path, sources, top, frontend="slang"):
    script = tmp_path / "synth.ys"
    log = tmp_path / "synth.log"
    files = " ".join(str(source) for source in sources)
    script.write_text("\n".join([
        f"read_slang {files} --top {top}" if frontend == "slang" else f"read_verilog -sv {files}",
        f"hierarchy -check -top {top}",
        "proc",
        "check -assert",
        "select -assert-none t:$dlatch t:$_DLATCH*",
        f"synth -top {top} -flatten",
        "check -assert",
        "select -assert-none t:$dlatch t:$_DLATCH*",
        "stat",
    ]) + "\n")
    result = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-s", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    return result.returncode, log.read_text() if log.exists() else ""


# The flow can read the logic with either of Yosys's own front ends.
@pytest.mark.parametrize("frontend", ["slang", "verilog"])
def test_byte_phy_synthesises_without_latches(tmp_path, frontend):
    code, log = synthesise(tmp_path, rtl_sources(), "byte_phy", frontend)
    assert code == 0, log[-3000:]
    assert "ERROR" not in log
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*$", log, re.MULTILINE))
    assert flops > 1000


# An incomplete always_comb reaches Yosys as a logic loop and an incomplete always @* as a latch.
@pytest.mark.parametrize("process", ["always_comb", "always @*"])
def test_latch_check_catches_a_latch(tmp_path, process):
    design = tmp_path / "latch.sv"
    design.write_text(
        "module latch (input logic enable, input logic d, output logic q);\n"
        f"  {process} if (enable) q = d;\n"
        "endmodule\n"
    )
    code, log = synthesise(tmp_path, [design], "latch")
    assert code != 0
    assert "ERROR" in log


# RESET

def reset_unknown_bits(tmp_path, folder):
    vvp = compile_bench(tmp_path, [*rtl_sources(folder), RESET_TB], "reset")
    return value(simulate(tmp_path, vvp), "reset_unknown_bits")


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_unknown_bits(tmp_path, RTL) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    planted = tmp_path / "planted"
    shutil.copytree(RTL, planted)
    gearbox = planted / "tx_gearbox.sv"
    text = gearbox.read_text()
    line = "      high_q      <= '0;\n"
    assert text.count(line) == 1
    gearbox.write_text("// Deliberate test bug: high_q has no reset value.\n" + text.replace(line, ""))
    assert reset_unknown_bits(tmp_path, planted) > 0


# PRBS

@pytest.mark.parametrize("order, code, seed", [(7, 0, 0x5A), (15, 1, 0x1), (31, 2, 0x2545F491)])
def test_prbs_generator_matches_reference(tmp_path, order, code, seed):
    sources = [RTL / "prbs_gen.sv", RTL / "prbs_check.sv", BENCHES / "prbs_tb.sv"]
    vvp = compile_bench(tmp_path, sources, parameters=[f"prbs_tb.SEED=31'h{seed:x}"])
    words = [int(word, 16) for word in values(simulate(tmp_path, vvp, f"+order={code}"), "word")]
    assert len(words) == 40
    bits = prbs(order, 16 * len(words), seed=seed & (2**order - 1))
    expected = [sum(int(bit) << k for k, bit in enumerate(bits[16 * n:16 * n + 16]))
                for n in range(len(words))]
    assert words == expected


@pytest.mark.parametrize("code", [0, 1, 2])
def test_prbs_checker_locks_and_flags_a_flipped_bit(tmp_path, code):
    sources = [RTL / "prbs_gen.sv", RTL / "prbs_check.sv", BENCHES / "prbs_tb.sv"]
    vvp = compile_bench(tmp_path, sources, parameters=["prbs_tb.SEED=31'h1357"])
    text = simulate(tmp_path, vvp, f"+order={code}")
    assert 4 <= value(text, "locked_after_words") <= 8
    assert value(text, "error_clean") == 0
    assert value(text, "count_clean") == 0
    assert value(text, "error_flipped") == 1
    assert value(text, "count_flipped") == 3
    assert value(text, "locked_flipped") == 1
    assert value(text, "error_cleared") == 0
    assert value(text, "count_cleared") == 0
    assert value(text, "locked_cleared") == 1
    assert value(text, "locked_silent") == 0
    assert value(text, "locked_wrong_order") == 0


def test_prbs_bench_needs_its_order(tmp_path):
    sources = [RTL / "prbs_gen.sv", RTL / "prbs_check.sv", BENCHES / "prbs_tb.sv"]
    vvp = compile_bench(tmp_path, sources)
    result = subprocess.run([tool("vvp"), "-n", str(vvp)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=TIME_LIMIT)
    assert result.returncode != 0
    assert "+order is missing" in result.stdout + result.stderr


# TX GEARBOX

def test_tx_gearbox_sends_low_byte_first_on_clk100_edges(tmp_path):
    vvp = compile_bench(tmp_path, [RTL / "tx_gearbox.sv", BENCHES / "tx_gearbox_tb.sv"])
    text = simulate(tmp_path, vvp)
    words = {int(time): int(word, 16) for time, word in map(str.split, values(text, "word"))}
    captures = {int(time): int(byte, 16) for time, byte in map(str.split, values(text, "ser"))}
    checked = 0
    for time, word in words.items():
        if time + 25 in captures:
            assert time + 20 in words, "the low byte must be taken on a clk100 edge"
            assert captures[time + 20] == word & 0xFF
            assert captures[time + 25] == word >> 8
            checked += 1
    assert checked >= 30


# RX GEARBOX AND WORD ALIGNMENT

UI = 625
PHASES = [[700, 1311, 1922, 2533, 3144, 3755, 4366, 4977],
          [4977, 300, 2533, 1200, 4000, 3755, 150, 2000]]


@pytest.fixture(scope="module")
def alignment_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("alignment")
    sources = [RTL / "reset_sync.sv", RTL / "bit_sync.sv", RTL / "rx_gearbox.sv",
               RTL / "word_align.sv", BENCHES / "rx_align_tb.sv"]
    return folder, compile_bench(folder, sources)


def align(bench, latencies, phases, silent=-1):
    folder, vvp = bench
    plusargs = [f"+latency{i}={latency}" for i, latency in enumerate(latencies)]
    plusargs += [f"+phase{i}={phase}" for i, phase in enumerate(phases)] + [f"+silent={silent}"]
    text = simulate(folder, vvp, *plusargs)
    return {
        "done": value(text, "align_done"),
        "fail": value(text, "align_fail"),
        "slips": [value(text, f"slip{i}") for i in range(8)],
        "delays": [value(text, f"word_delay{i}") for i in range(8)],
        "errors": value(text, "data_errors"),
    }


def test_rx_alignment_at_every_slip_and_word_delay(alignment_bench):
    slips, delays = set(), set()
    for step in range(16):
        latencies = [100 + (step + (3 * i) % 8) * UI for i in range(8)]
        result = align(alignment_bench, latencies, PHASES[step % 2])
        assert (result["done"], result["fail"], result["errors"]) == (1, 0, 0), (step, result)
        slips.update(result["slips"])
        delays.update(result["delays"])
    assert slips == set(range(16))
    assert delays == {0, 1}


def test_rx_alignment_across_a_word_of_skew(alignment_bench):
    result = align(alignment_bench, [100 + (i % 2) * 20 * UI for i in range(8)], PHASES[0])
    assert (result["done"], result["fail"], result["errors"]) == (1, 0, 0)
    assert result["delays"] == [1, 0] * 4


def test_rx_alignment_fails_when_the_marker_spreads_over_three_words(alignment_bench):
    result = align(alignment_bench, [100 + 6 * i * UI for i in range(8)], PHASES[0])
    assert (result["done"], result["fail"]) == (0, 1)
    assert result["errors"] > 0


def test_rx_alignment_fails_when_one_dq_is_silent(alignment_bench):
    result = align(alignment_bench, [100 + i * UI for i in range(8)], PHASES[1], silent=3)
    assert (result["done"], result["fail"]) == (0, 1)


def test_rx_alignment_bench_needs_every_plusarg(alignment_bench):
    folder, vvp = alignment_bench
    plusargs = [f"+latency{i}=100" for i in range(8)] + [f"+phase{i}=700" for i in range(8)]
    result = subprocess.run([tool("vvp"), "-n", str(vvp), *plusargs], cwd=folder,
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode != 0
    assert "+silent is missing" in result.stdout + result.stderr


# BRING-UP

@pytest.fixture(scope="module")
def bringup_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bringup")
    return folder, compile_bench(folder, [RTL / "bringup.sv", BENCHES / "bringup_tb.sv"])


# Flags: [0] ZQ out of range, [1] ZQ time-out, [2] training failed, [3] training time-out, [4] ZQ step
# limit, [5] training step limit, [6] alignment failed, [7] ZQ comparator fault.
@pytest.mark.parametrize("scenario, done, fail, flags, step, zq_starts, train_starts", [
    ("pass", 1, 0, 0, 4, 1, 1),
    ("zq_range", 0, 1, 0b00000001, 5, 1, 0),
    ("zq_fault", 0, 1, 0b10000000, 5, 1, 0),
    ("zq_hang", 0, 1, 0b00010000, 5, 1, 0),
    ("train_fail", 0, 1, 0b00000100, 5, 1, 1),
    ("train_hang", 0, 1, 0b00100000, 5, 1, 1),
    ("align_fail", 0, 1, 0b01000100, 5, 1, 1),
    ("restart", 1, 0, 0, 4, 2, 2),
    ("align_restart", 1, 0, 0, 4, 2, 2),
])
def test_bringup_sequence(bringup_bench, scenario, done, fail, flags, step, zq_starts, train_starts):
    folder, vvp = bringup_bench
    text = simulate(folder, vvp, f"+case={scenario}")
    assert value(text, "done") == done
    assert value(text, "fail") == fail
    assert value(text, "flags") == flags
    assert value(text, "step") == step
    assert value(text, "zq_starts") == zq_starts
    assert value(text, "train_starts") == train_starts
    assert value(text, "hold_cycles") == 16 * zq_starts
    assert value(text, "zq_cycles") == (400 if scenario == "zq_hang" else 50)
    if train_starts:
        assert value(text, "train_cycles") == (400 if scenario == "train_hang" else 80)
    if "restart" in scenario:
        assert value(text, "flags_at_restart") == 0


# REGISTERS

# Code words read back the code found (pu 21, pd 42, vref 33, delay 177) under an override.
def test_registers(tmp_path):
    vvp = compile_bench(tmp_path, [RTL / "regs.sv", BENCHES / "regs_tb.sv"])
    text = simulate(tmp_path, vvp)
    expected = {
        "control_reset": 1, "boost_reset": 0x0707, "boost_driven_reset": 7,
        "zq_limit_reset": 0x0010_0000, "train_limit_reset": 0x0400_0000,
        "status": 0x7_A5C3, "prbs_status": 0x815A, "slip": 0x7654_3210, "word_delay": 0x42,
        "zq_cycles": 1234, "train_cycles": 56789, "prbs_words": 98765,
        "errors0": 7, "errors7": 7007, "unused": 0,
        "pu_found": 21, "delay_found": 177, "pu_driven_found": 21, "delay_driven_found": 177,
        "pu_driven": 9, "pd_driven": 5, "vref_driven": 63, "delay_driven": 200, "boost_driven": 3,
        "pu_override_reset": 0, "pu_override_set": 1, "pd_override_set": 1,
        "pu_word": 0x1_0915, "pd_word": 0x1_052A, "vref_word": 0x1_3F21, "delay_word": 0x1_C8B1,
        "delay_released": 177, "pu_released": 21, "pu_override_released": 0,
        "start": 0, "prbs_order": 2, "tx_mode_override": 1, "tx_mode_value": 3, "clears": 1,
        "control": 0x3C, "train_limit": 777,
    }
    assert {name: value(text, name) for name in expected} == expected


# BYTE LOOPBACK

@pytest.fixture(scope="module")
def loop_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    return folder, compile_bench(folder, [*rtl_sources(), BENCHES / "byte_loop_tb.sv"])


def loop(bench, window, pu_trip):
    folder, vvp = bench
    text = simulate(folder, vvp, f"+window={window}", f"+pu_trip={pu_trip}")
    names = ("done", "fail", "pu_code", "pd_code", "vref_code", "delay_code", "points", "status",
             "mission_errors", "prbs_words", "prbs_status")
    result = {name: value(text, name) for name in names}
    result["prbs_errors"] = [value(text, f"prbs_errors{i}") for i in range(8)]
    return result


def test_byte_loop_trains_to_the_window_centre(loop_bench):
    result = loop(loop_bench, window=1, pu_trip=40)
    assert (result["done"], result["fail"]) == (1, 0)
    assert result["pu_code"] in (40, 41)
    assert result["pd_code"] in (29, 30)
    assert abs(result["vref_code"] - 32) <= 2
    assert abs(result["delay_code"] - 100) <= 4
    assert result["points"] > 0
    assert result["status"] >> 13 == 4
    assert result["status"] & 0xFF == 0b010
    assert result["mission_errors"] == 0
    assert 180 <= result["prbs_words"] <= 202
    assert result["prbs_status"] == 0x08FF
    assert result["prbs_errors"] == [0, 0, 0, 3, 0, 0, 0, 0]


def test_byte_loop_fails_without_an_eye(loop_bench):
    result = loop(loop_bench, window=0, pu_trip=40)
    assert (result["done"], result["fail"]) == (0, 1)
    assert result["status"] >> 13 == 5
    assert result["status"] & 0b101000 == 0b100000
    assert result["points"] > 0


def test_byte_loop_flags_zq_out_of_range(loop_bench):
    result = loop(loop_bench, window=1, pu_trip=70)
    assert (result["done"], result["fail"]) == (0, 1)
    assert result["status"] >> 13 == 5
    assert result["status"] & 0b1000 == 0b1000
    assert result["points"] == 0


# MARKER

def test_marker_is_unique_over_its_cycle():
    text = (RTL / "word_align.sv").read_text()
    words = [int(re.search(rf"MARKER{k}\s*=\s*16'h([0-9A-Fa-f]+);", text).group(1), 16)
             for k in range(3)]
    assert words[1] == words[0] ^ 0xFFFF
    cycle = [(word >> bit) & 1 for word in words for bit in range(16)]
    first = cycle[:16]
    for shift in range(1, 48):
        turned = (cycle[shift:] + cycle[:shift])[:16]
        assert sum(a != b for a, b in zip(turned, first)) >= 6
    runs = "".join(map(str, cycle * 2))
    assert "00000" not in runs and "11111" not in runs
