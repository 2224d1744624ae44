import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"

LINE = re.compile(r"^(\w+) = (-?\d+)$")
FLAT = "0,0,0,0,0,0,0,0"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_bench(folder, module):
    image = folder / f"{module}_tb.vvp"
    sources = [RTL / f"{module}.sv", BENCHES / f"{module}_tb.sv"]
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


def parse(text, names):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"bench printed no {', '.join(missing)}")
    return values


def run(image, names, **plusargs):
    command = [tool("vvp"), "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"vvp stopped with {result.returncode}: {result.stdout}{result.stderr}")
    return parse(result.stdout, names)


# ZQ CALIBRATION

ZQ_NAMES = ["finished", "cycles", "pu_code", "pd_code", "out_of_range", "fault", "timeout", "busy",
            "pu_overridden", "pd_overridden", "strobes", "settle_violations"]
ZQ_DEFAULTS = {"step_mv": 5, "offset_mv": 0, "comparator": "linear", "seed": 1, "pu_override": -1,
               "pd_override": -1, "runs": 1}

# A search is six firings and its confirmation four, and every leg is searched twice.
SEARCH_STROBES = 10


@pytest.fixture(scope="module")
def zq_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("zq_cal"), "zq_cal")


def zq(image, pu_cross, pd_cross, **plusargs):
    arguments = {**ZQ_DEFAULTS, **plusargs}
    names = ZQ_NAMES + (["first_pu_code", "first_pd_code"] if arguments["runs"] == 2 else [])
    return run(image, names, pu_cross=pu_cross, pd_cross=pd_cross, **arguments)


def assert_clean_finish(result, strobes=4 * SEARCH_STROBES):
    assert result["finished"] == 1 and result["busy"] == 0
    assert result["out_of_range"] == 0 and result["fault"] == 0 and result["timeout"] == 0
    assert result["strobes"] == strobes
    assert result["settle_violations"] == 0


def assert_fault(result):
    assert result["finished"] == 1 and result["busy"] == 0
    assert result["fault"] == 1
    assert result["out_of_range"] == 0 and result["timeout"] == 0
    assert result["settle_violations"] == 0


@pytest.mark.parametrize("pu_cross, pd_cross, pu_code, pd_code",
                         [(37.3, 41.6, 37, 41), (52.8, 20.2, 52, 19)])
def test_zq_offset_free_codes(zq_bench, pu_cross, pd_cross, pu_code, pd_code):
    result = zq(zq_bench, pu_cross, pd_cross)
    assert_clean_finish(result)
    assert (result["pu_code"], result["pd_code"]) == (pu_code, pd_code)
    assert (result["pu_overridden"], result["pd_overridden"]) == (0, 0)


# At 5 mV a code, one search with 20 mV of offset lands 4 codes off.
@pytest.mark.parametrize("offset_mv", [20, -20])
@pytest.mark.parametrize("pu_cross, pd_cross", [(37.3, 41.6), (52.8, 20.2), (61.5, 5.5)])
def test_zq_swapped_searches_cancel_offset(zq_bench, pu_cross, pd_cross, offset_mv):
    reference = zq(zq_bench, pu_cross, pd_cross)
    result = zq(zq_bench, pu_cross, pd_cross, offset_mv=offset_mv)
    assert_clean_finish(result)
    assert abs(result["pu_code"] - reference["pu_code"]) <= 1
    assert abs(result["pd_code"] - reference["pd_code"]) <= 1


# At 5 mV a code, 35 mV spreads the two searches by 14 codes, the most that is accepted, and 37.5 mV
# by 15. The fault comes from the first pair, so the pull-down is never searched.
@pytest.mark.parametrize("offset_mv", [35, -35])
def test_zq_offset_at_spread_limit_calibrates(zq_bench, offset_mv):
    result = zq(zq_bench, 30.3, 33.6, offset_mv=offset_mv)
    assert_clean_finish(result)
    assert (result["pu_code"], result["pd_code"]) == (30, 33)


@pytest.mark.parametrize("offset_mv", [37.5, -37.5])
def test_zq_offset_past_spread_limit_is_a_fault(zq_bench, offset_mv):
    result = zq(zq_bench, 30.3, 33.6, offset_mv=offset_mv)
    assert_fault(result)
    assert result["strobes"] == 2 * SEARCH_STROBES
    assert (result["pu_code"], result["pd_code"]) == (32, 32)


# 22 mV splits the pull-up searches into 32 and 41 and the pull-down searches into 45 and 36.
def test_zq_average_rounds_half_up(zq_bench):
    result = zq(zq_bench, 37.3, 41.6, offset_mv=22)
    assert_clean_finish(result)
    assert (result["pu_code"], result["pd_code"]) == (37, 41)


# Searches that end next to or at either end of the range, where the confirmation fires at 62 and 63,
# or at 0 and 1. With 20 mV one search of each pair saturates and the other does not, so the average
# is taken: 58 and 63 give 61, and 0 and 5 give 3.
@pytest.mark.parametrize("pu_cross, offset_mv, pu_code", [(62.5, 0, 62), (62.0, 20, 61), (1.5, 20, 3)])
def test_zq_codes_at_the_ends_are_confirmed(zq_bench, pu_cross, offset_mv, pu_code):
    result = zq(zq_bench, pu_cross, 30.2, offset_mv=offset_mv)
    assert_clean_finish(result)
    assert result["pu_code"] == pu_code


@pytest.mark.parametrize("offset_mv", [0, 20, -20])
@pytest.mark.parametrize("pu_cross, pu_code", [(80.0, 63), (-20.0, 0)])
def test_zq_pull_up_out_of_reach_flags(zq_bench, pu_cross, pu_code, offset_mv):
    result = zq(zq_bench, pu_cross, 30.2, offset_mv=offset_mv)
    assert result["finished"] == 1 and result["out_of_range"] == 1
    assert result["fault"] == 0 and result["timeout"] == 0
    assert result["pu_code"] == pu_code
    assert result["strobes"] == 2 * SEARCH_STROBES


@pytest.mark.parametrize("pd_cross, pd_code", [(90.0, 63), (-30.0, 0)])
def test_zq_pull_down_out_of_reach_flags(zq_bench, pd_cross, pd_code):
    result = zq(zq_bench, 37.3, pd_cross, offset_mv=20)
    assert result["finished"] == 1 and result["out_of_range"] == 1
    assert result["fault"] == 0 and result["timeout"] == 0
    assert result["pd_code"] == pd_code
    assert result["strobes"] == 4 * SEARCH_STROBES


# A stuck comparator and one that toggles every clk100 cycle (seen at an even count of cycles, so
# alike at every firing) pass their confirmations at opposite ends, and the pair's spread of 63 codes
# is the fault. One that flips at every firing fails the first confirmation.
@pytest.mark.parametrize("comparator, strobes", [("stuck0", 20), ("stuck1", 20),
                                                 ("flip_cycle", 20), ("flip_firing", 10)])
def test_zq_broken_comparator_is_a_fault(zq_bench, comparator, strobes):
    result = zq(zq_bench, 37.3, 41.6, comparator=comparator)
    assert_fault(result)
    assert result["strobes"] == strobes
    assert result["cycles"] < 1000


@pytest.mark.parametrize("seed", range(1, 21))
def test_zq_random_comparator_is_a_fault(zq_bench, seed):
    result = zq(zq_bench, 37.3, 41.6, comparator="random", seed=seed)
    assert_fault(result)


# OVERRIDES
# The pull-down search runs against the override value of the pull-up, so at pull-up code 45 it
# crosses at 41.6 + 45 - 37.3 = 49.3.
def test_zq_pull_up_override_skips_its_search(zq_bench):
    result = zq(zq_bench, 37.3, 41.6, pu_override=45, runs=2)
    assert_clean_finish(result, strobes=2 * SEARCH_STROBES)
    assert (result["first_pu_code"], result["first_pd_code"]) == (37, 41)
    assert (result["pu_overridden"], result["pd_overridden"]) == (1, 0)
    assert result["pu_code"] == 37
    assert result["pd_code"] == 49


def test_zq_pull_down_override_skips_its_search(zq_bench):
    result = zq(zq_bench, 52.8, 20.2, pd_override=5, runs=2)
    assert_clean_finish(result, strobes=2 * SEARCH_STROBES)
    assert (result["pu_overridden"], result["pd_overridden"]) == (0, 1)
    assert (result["pu_code"], result["pd_code"]) == (52, 19)


def test_zq_both_overrides_skip_calibration(zq_bench):
    result = zq(zq_bench, 37.3, 41.6, pu_override=9, pd_override=5, runs=2)
    assert_clean_finish(result, strobes=0)
    assert (result["pu_overridden"], result["pd_overridden"]) == (1, 1)
    assert (result["pu_code"], result["pd_code"]) == (37, 41)


# Without a first run the overridden leg keeps its reset code.
def test_zq_override_after_reset_keeps_reset_code(zq_bench):
    result = zq(zq_bench, 37.3, 41.6, pu_override=37)
    assert_clean_finish(result, strobes=2 * SEARCH_STROBES)
    assert (result["pu_code"], result["pd_code"]) == (32, 41)


def test_zq_bench_missing_plusarg_fails(zq_bench):
    plusargs = dict(ZQ_DEFAULTS)
    del plusargs["comparator"]
    with pytest.raises(RuntimeError, match="missing"):
        run(zq_bench, ZQ_NAMES, pu_cross=37.3, pd_cross=41.6, **plusargs)


def test_zq_bench_unknown_comparator_fails(zq_bench):
    with pytest.raises(RuntimeError, match="unknown"):
        zq(zq_bench, 37.3, 41.6, comparator="noisy")


def test_parse_missing_name_fails():
    with pytest.raises(ValueError, match="timeout"):
        parse("finished = 1\npu_code = 3\n", ["finished", "timeout"])


# READ TRAINING

TRAIN_NAMES = ["finished", "cycles", "fail", "timeout", "busy", "trained_vref", "trained_delay",
               "vref_code", "delay_code", "points",
               "passing_points", "clears", "unheld_changes", "short_holds", "align_starts",
               "align_early", "map_errors", "tx_mode_errors", "div_rst", "done_rises"]


@pytest.fixture(scope="module")
def train_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("read_train"), "read_train")


def train(image, regions, skew_delay=FLAT, skew_vref=FLAT, align=0, override=-1, override_at=0):
    plusargs = {"regions": len(regions), "skew_delay": skew_delay, "skew_vref": skew_vref,
                "align": align, "override": override, "override_at": override_at}
    for index, region in enumerate(regions):
        plusargs[f"region{index}"] = ",".join(map(str, region))
    return run(image, TRAIN_NAMES, **plusargs)


def assert_sequence(result, aligned=True, alignments=1):
    assert result["finished"] == 1 and result["busy"] == 0 and result["timeout"] == 0
    assert result["unheld_changes"] == 0
    assert result["short_holds"] == 0
    assert result["align_starts"] == (alignments if aligned else 0)
    assert result["align_early"] == 0
    assert result["map_errors"] == 0
    assert result["tx_mode_errors"] == 0
    assert result["points"] == result["clears"]
    assert result["div_rst"] == 0


def diamond(vref, delay, half_vref, half_delay):
    return (0, vref, delay, half_vref, half_delay)


def box(vref, delay, half_vref, half_delay):
    return (1, vref, delay, half_vref, half_delay)


@pytest.mark.parametrize("region", [diamond(30, 120, 8, 40), diamond(45, 190, 5, 24),
                                    diamond(12, 70, 6, 30)])
def test_train_centres_on_region(train_bench, region):
    result = train(train_bench, [region])
    assert_sequence(result)
    assert result["fail"] == 0
    assert abs(result["vref_code"] - region[1]) <= 1
    assert abs(result["delay_code"] - region[2]) <= 1


def test_train_fits_time_budget(train_bench):
    result = train(train_bench, [diamond(30, 120, 8, 40)])
    assert 512 < result["points"] < 600
    assert result["cycles"] < 20000


# Wider region first and second, and a wider region that touches either end of the line.
@pytest.mark.parametrize("regions, delay", [
    ([box(30, 60, 6, 20), box(30, 180, 6, 35)], 180),
    ([box(30, 60, 6, 35), box(30, 180, 6, 20)], 60),
    ([box(30, 20, 6, 30), box(30, 150, 6, 20)], 150),
    ([box(30, 235, 6, 30), box(30, 100, 6, 15)], 100),
])
def test_train_picks_widest_bounded_region(train_bench, regions, delay):
    result = train(train_bench, regions)
    assert_sequence(result)
    assert result["fail"] == 0
    assert (result["vref_code"], result["delay_code"]) == (30, delay)


# The eye repeats every UI along the line (125 codes at ff, 48 at ss), and a strobe phase stepped
# over one UI in 16 steps cuts it at either end. Training must centre on a whole eye.
@pytest.mark.parametrize("ui_codes, half_delay", [(125, 47), (48, 14)])
@pytest.mark.parametrize("step", range(16))
def test_train_strobe_phase_sweep(train_bench, ui_codes, half_delay, step):
    phase = step * ui_codes // 16
    centres = [phase + ui_codes * k for k in range(-1, 256 // ui_codes + 2)]
    centres = [centre for centre in centres if -half_delay <= centre <= 255 + half_delay]
    result = train(train_bench, [diamond(30, centre, 8, half_delay) for centre in centres])
    assert_sequence(result)
    assert result["fail"] == 0
    whole = [centre for centre in centres if half_delay < centre < 255 - half_delay]
    assert min(abs(result["delay_code"] - centre) for centre in whole) <= 1
    assert abs(result["vref_code"] - 30) <= 1


# Every vref code passes at the centre delay, and the delay window is widest at vref 23 or 45, off
# the coarse rows. Training must take the widest window's code, not the middle of the ladder.
@pytest.mark.parametrize("region", [diamond(23, 120, 80, 40), diamond(45, 130, 90, 45),
                                    diamond(41, 90, 70, 30)])
def test_train_vref_at_widest_delay_window(train_bench, region):
    result = train(train_bench, [region])
    assert_sequence(result)
    assert result["fail"] == 0
    assert abs(result["vref_code"] - region[1]) <= 1
    assert abs(result["delay_code"] - region[2]) <= 1


# The window at vref 21 alone reaches from 100 to 190, above the lower edge of every other code (95),
# after trials at 16 to 24 that were no wider than the base window at 20.
def test_train_vref_at_widest_window_above_base_edge(train_bench):
    regions = [box(32, 120, 31, 20), box(18, 130, 2, 35), box(23, 130, 1, 35), box(21, 150, 0, 40)]
    result = train(train_bench, regions)
    assert_sequence(result)
    assert result["fail"] == 0
    assert (result["vref_code"], result["delay_code"]) == (21, 145)


# The base eye at vref 33 spans codes 1 to 91, and the codes 26 to 32 also pass from 0 to 20, so
# the trials below the base run off the line. The eye one UI later is 101 codes wide at vref 29 to 31,
# off the coarse rows, which see it at 81 codes, narrower than the base eye.
def test_train_climbs_to_whole_eye_past_cut_trial(train_bench):
    regions = [box(33, 46, 12, 45), box(29, 10, 3, 10), box(33, 150, 12, 40), box(30, 155, 1, 50)]
    result = train(train_bench, regions)
    assert_sequence(result)
    assert result["fail"] == 0
    assert 29 <= result["vref_code"] <= 31
    assert abs(result["delay_code"] - 155) <= 1
    assert result["cycles"] < 20000


# An overridden delay keeps its code, and vref takes the centre of the codes passing there.
@pytest.mark.parametrize("override, vref", [(120, 30), (100, 30), (150, 30)])
def test_train_overridden_delay_scans_vref_only(train_bench, override, vref):
    result = train(train_bench, [diamond(30, 120, 8, 40)], override=override)
    assert_sequence(result)
    assert result["fail"] == 0
    assert result["delay_code"] == override
    assert abs(result["vref_code"] - vref) <= 1
    assert result["points"] < 40


def test_train_overridden_delay_outside_eye_fails(train_bench):
    result = train(train_bench, [diamond(30, 120, 8, 40)], override=20)
    assert_sequence(result, aligned=False)
    assert result["fail"] == 1
    assert result["delay_code"] == 20


# A delay written after training moves the line under a hold and aligns the words again.
@pytest.mark.parametrize("override", [100, 0, 255])
def test_train_delay_write_after_training_is_held_and_aligned(train_bench, override):
    result = train(train_bench, [diamond(30, 120, 8, 40)], override=override, override_at=1)
    assert_sequence(result, alignments=2)
    assert result["fail"] == 0
    assert (result["trained_vref"], result["trained_delay"]) == (30, 120)
    assert (result["vref_code"], result["delay_code"]) == (30, override)
    assert result["done_rises"] == 2


def test_train_start_during_delay_write_waits_for_it(train_bench):
    result = train(train_bench, [diamond(30, 120, 8, 40)], override=100, override_at=2)
    assert_sequence(result, alignments=3)
    assert result["fail"] == 0
    assert result["done_rises"] == 2
    assert result["delay_code"] == 100
    assert abs(result["vref_code"] - 30) <= 1


@pytest.mark.parametrize("regions", [[], [box(30, 10, 6, 30), box(30, 240, 6, 25)]])
def test_train_fails_without_bounded_region(train_bench, regions):
    result = train(train_bench, regions)
    assert_sequence(result, aligned=False)
    assert result["fail"] == 1
    assert result["points"] == 512


# The byte's region is the intersection of the eight lanes, whichever lane limits each edge.
@pytest.mark.parametrize("skew_delay, skew_vref", [
    ("0,3,-2,5,1,-4,2,0", "0,1,-1,2,0,-2,1,0"),
    ("0,2,-4,1,5,-2,3,0", "0,1,-2,0,2,-1,1,0"),
])
def test_train_uses_every_lane(train_bench, skew_delay, skew_vref):
    delays = [int(value) for value in skew_delay.split(",")]
    vrefs = [int(value) for value in skew_vref.split(",")]
    result = train(train_bench, [box(30, 120, 6, 30)], skew_delay, skew_vref)
    assert_sequence(result)
    assert result["fail"] == 0
    low, high = 120 + max(delays) - 30, 120 + min(delays) + 30
    assert result["delay_code"] == (low + high + 1) // 2
    low, high = 30 + max(vrefs) - 6, 30 + min(vrefs) + 6
    assert result["vref_code"] == (low + high + 1) // 2


def test_train_alignment_failure_fails(train_bench):
    result = train(train_bench, [diamond(30, 120, 8, 40)], align=1)
    assert_sequence(result)
    assert result["fail"] == 1
    assert abs(result["delay_code"] - 120) <= 1


def test_train_silent_aligner_times_out(train_bench):
    result = train(train_bench, [diamond(30, 120, 8, 40)], align=2)
    assert result["finished"] == 1 and result["busy"] == 0
    assert result["timeout"] == 1 and result["fail"] == 0
    assert result["align_starts"] == 1


def test_train_bench_garbled_region_fails(train_bench):
    with pytest.raises(RuntimeError, match="garbled"):
        run(train_bench, TRAIN_NAMES, regions=1, region0="1,30,120", skew_delay=FLAT,
            skew_vref=FLAT, align=0, override=-1, override_at=0)


def test_train_bench_missing_override_fails(train_bench):
    with pytest.raises(RuntimeError, match="missing"):
        run(train_bench, TRAIN_NAMES, regions=1, region0="1,30,120,6,30", skew_delay=FLAT,
            skew_vref=FLAT, align=0)


# SYNTHESIS

def synthesise(source, top, parameters=()):
    script = (f"read_slang {' '.join(parameters)} {source}; hierarchy -check -top {top}; proc; "
              "select -assert-none t:$dlatch; "
              f"synth -top {top}; select -assert-none t:$dlatch t:$_DLATCH*; stat")
    return subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)


@pytest.mark.parametrize("module", ["zq_cal", "read_train"])
def test_synthesis_without_latch(module):
    result = synthesise(RTL / f"{module}.sv", module)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr


def test_synthesis_check_catches_latch():
    result = synthesise(CASES / "latch_sample.sv", "latch_sample")
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr


@pytest.mark.parametrize("module, parameter", [("zq_cal", "SETTLE_CYCLES=15"),
                                               ("read_train", "LINE_FLUSH_CYCLES=7"),
                                               ("read_train", "VREF_SETTLE_CYCLES=9")])
def test_synthesis_refuses_short_waits(module, parameter):
    result = synthesise(RTL / f"{module}.sv", module, [f"-G {parameter}"])
    assert result.returncode != 0
    assert "must" in result.stdout + result.stderr or "needs" in result.stdout + result.stderr
