import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("/opt/pdk/sky130A/libs.tech/combined/continuous")

RECORD_TT = """\
signoff sim signoff/slice.toml delay --corner tt --schematic --samples 0 --out build/signoff/delay_schematic/tt
delay tt: fine_step_ps=11.7, monotonic_span_ps=1779.9, delay_code0_ps=1769.4, delay_code255_ps=3549.2
Not a sign-off. Schematic of dqs_delay_line, sel_driver; runs in build/signoff/delay_schematic/tt/spec
corner key: vdd 1.8 temperature 27 junction 0.00135
"""

RECORD_SS = """\
delay ss: fine_step_ps=13.2, monotonic_span_ps=2240.5, delay_code0_ps=2500.25, delay_code255_ps=4740
corner key: vdd 1.71 temperature 125 junction 0.00155
"""


def generate(folder, records):
    """Runs the generator in a copy of the files it reads, with RECORDS as doc/records/."""
    (folder / "circuits").mkdir()
    (folder / "benches").mkdir()
    (folder / "doc" / "records").mkdir(parents=True)
    shutil.copy(ROOT / "circuits" / "dqs_select.spice", folder / "circuits")
    shutil.copy(ROOT / "benches" / "generate_delay_bench.py", folder / "benches")
    for name, text in records.items():
        (folder / "doc" / "records" / name).write_text(text)
    return subprocess.run([sys.executable, "benches/generate_delay_bench.py"], cwd=folder,
                          capture_output=True, text=True)


def record_block(deck_text):
    lines = deck_text.splitlines()
    start = lines.index("* SCHEMATIC RECORD")
    end = next(index for index in range(start, len(lines)) if lines[index].startswith("if supply_steps gt 0")) - 1
    assert lines[end] == "end"
    return "\n".join(lines[start:end])


def printed_schematic(block, process, vdd, temp, folder):
    """What the deck's record block prints in a run at the given corner."""
    deck = folder / f"key_{process}_{vdd}_{temp}.sp"
    deck.write_text(f"""record block at one corner
.param corner_factor=1 MC_PR_SWITCH=0 process_mc_factor=1
.include {KIT}/parameters_fet_{process}.spice
.temp {temp}
.param vdd={vdd}
.csparam vdd_level={{vdd}}
.csparam junction_factor={{sw_nsd_pw_cj}}
vsupply supply 0 {{vdd}}
rsource supply 0 50
.control
set num_threads=1
op
{block}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(schematic_\w+) = (\S+)$", result.stdout)}


def test_deck_prints_each_corner_its_own_record(tmp_path):
    assert generate(tmp_path, {"delay_schematic_ss.txt": RECORD_SS, "delay_schematic_tt.txt": RECORD_TT}).returncode == 0
    block = record_block((tmp_path / "benches" / "delay.sp").read_text())

    assert printed_schematic(block, "tt", 1.8, 27, tmp_path) == {
        "schematic_fine_step_ps": 11.7, "schematic_monotonic_span_ps": 1779.9, "schematic_delay_code0_ps": 1769.4}
    assert printed_schematic(block, "ss", 1.71, 125, tmp_path) == {
        "schematic_fine_step_ps": 13.2, "schematic_monotonic_span_ps": 2240.5, "schematic_delay_code0_ps": 2500.25}


def test_crossed_corner_with_the_supply_and_temperature_of_ss_finds_no_record(tmp_path):
    assert generate(tmp_path, {"delay_schematic_ss.txt": RECORD_SS}).returncode == 0
    block = record_block((tmp_path / "benches" / "delay.sp").read_text())
    assert printed_schematic(block, "ff", 1.71, 125, tmp_path) == {}
    assert printed_schematic(block, "ss", 1.71, -40, tmp_path) == {}


def test_committed_deck_carries_the_committed_records():
    records = sorted((ROOT / "doc" / "records").glob("delay_schematic_*.txt"))
    assert [record.name for record in records] == [f"delay_schematic_{name}.txt" for name in ("ff", "ss", "tt")]
    block = record_block((ROOT / "benches" / "delay.sp").read_text())
    for record in records:
        figures = re.search(r"(?m)^delay (\w+): fine_step_ps=(\S+),", record.read_text())
        assert f'echo "schematic record of corner {figures.group(1)}"' in block
        assert f"let schematic_fine_step_ps = {float(figures.group(2)):g}" in block


@pytest.mark.parametrize("record, message", [
    (RECORD_TT.replace("corner key: vdd 1.8 temperature 27 junction 0.00135\n", ""), "both its figures and its key"),
    (RECORD_TT.replace("fine_step_ps=11.7, ", ""), "lacks fine_step_ps"),
    ("corner key: vdd 1.8 temperature 27 junction 0.00135\n" + RECORD_TT, "before its figures"),
    ("", "both its figures and its key"),
])
def test_garbled_record_fails(tmp_path, record, message):
    result = generate(tmp_path, {"delay_schematic_tt.txt": record})
    assert result.returncode != 0
    assert message in result.stderr
