import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "dqs_delay_line.py"
DRIVER_SCRIPT = ROOT / "layout" / "sel_driver.py"
PLOT = ROOT / "layout" / "plot_layout.py"
SCHEMATIC = ROOT / "circuits" / "dqs_delay_line.spice"

# The output inverters are drawn as two fingers each, so each of their four devices adds a gate.
SPLIT_FINGERS = {"xoutn": 2, "xoutp": 2, "xoutbn": 2, "xoutbp": 2}

READ_GDS = r"""
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
diff, poly, nwell, lvtn, hvtp = (region(65, 20), region(66, 20), region(64, 20), region(125, 44),
                                 region(78, 44))
gates = (poly & diff).merged()
metals = {68: region(68, 20), 69: region(69, 20), 70: region(70, 20)}
labels = []
for layer in (68, 69, 70):
    for shape in top.shapes(layout.layer(layer, 5)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            labels.append([shape.text.string, layer, not (probe & metals[layer]).is_empty()])
print(json.dumps({"top": top.name, "gates": gates.count(), "lvt": (gates & lvtn).count(),
                  "pfet": (gates & nwell).count(), "hvt": (gates & hvtp).count(), "labels": labels}))
"""


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it names the Python that has the klayout module"
    return python


def run(*arguments):
    return subprocess.run([klayout_python(), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def schematic():
    text = SCHEMATIC.read_text()
    body = re.search(r"^\.subckt dqs_delay_line\b(.*?)^\.ends", text, re.S | re.M).group(1)
    ports = " ".join(line.lstrip("+") for line in body.splitlines() if line.startswith("+")).split()
    header = re.search(r"^\.subckt dqs_delay_line (\S+)", text, re.M).group(1)
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            m = re.search(r"\bm=(\d+)", line)
            devices.append((fields[0], fields[5], int(m.group(1)) if m else 1))
    return [header] + ports, devices


def draw(tmp_path_factory, script, cell):
    gds = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
    result = run(script, gds)
    assert result.returncode == 0, result.stderr
    read = run("-c", READ_GDS, gds)
    assert read.returncode == 0, read.stderr
    return json.loads(read.stdout)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory, SCRIPT, "dqs_delay_line")


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    ports, _ = schematic()
    assert len(ports) == 256 + 5
    names = {name for name, _, _ in drawn["labels"]}
    assert drawn["top"] == "dqs_delay_line"
    assert set(ports) <= names
    assert all(on_metal for _, _, on_metal in drawn["labels"])


def test_stage_nodes_are_labelled_for_probes(drawn):
    names = {name for name, _, _ in drawn["labels"]}
    assert {f"{node}{k}" for node in "ab" for k in range(16)} <= names


def test_device_count_matches_the_schematic(drawn):
    _, devices = schematic()
    gates = sum(m * SPLIT_FINGERS.get(name, 1) for name, _, m in devices)
    lvt = sum(m for _, model, m in devices if model.endswith("nfet_01v8_lvt"))
    pfet = sum(m * SPLIT_FINGERS.get(name, 1) for name, model, m in devices if "pfet" in model)
    assert lvt == 272
    assert (drawn["gates"], drawn["lvt"], drawn["pfet"]) == (gates, lvt, pfet)


@pytest.mark.parametrize("script", [SCRIPT, DRIVER_SCRIPT], ids=["delay_line", "select_driver"])
def test_missing_schematic_fails(tmp_path, script):
    gds = tmp_path / "out.gds"
    result = run(script, gds, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "can't read the schematic" in result.stderr
    assert not gds.exists()


def test_garbled_schematic_fails(tmp_path):
    gds = tmp_path / "out.gds"
    result = run(SCRIPT, gds, ROOT / "tests" / "cases" / "delay_line_garbled.spice")
    assert result.returncode != 0
    assert "can't read the sizes" in result.stderr
    assert not gds.exists()


def test_schematic_without_the_line_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt sel_driver d q vdd vss\n.ends sel_driver\n")
    result = run(SCRIPT, tmp_path / "out.gds", other)
    assert result.returncode != 0
    assert "no dqs_delay_line subcircuit" in result.stderr


def test_plot_of_a_missing_layout_fails(tmp_path):
    png = tmp_path / "out.png"
    result = run(PLOT, tmp_path / "absent.gds", png)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not png.exists()


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    return draw(tmp_path_factory, DRIVER_SCRIPT, "sel_driver")


def test_select_driver_is_one_labelled_inverter(driver):
    assert driver["top"] == "sel_driver"
    assert {name for name, _, _ in driver["labels"]} == {"d", "q", "vdd", "vss"}
    assert all(on_metal for _, _, on_metal in driver["labels"])
    assert (driver["gates"], driver["pfet"], driver["hvt"], driver["lvt"]) == (2, 1, 1, 0)


def test_select_driver_with_a_garbled_size_fails(tmp_path):
    result = run(DRIVER_SCRIPT, tmp_path / "out.gds", ROOT / "tests" / "cases" / "sel_driver_garbled.spice")
    assert result.returncode != 0
    assert "can't read the sizes" in result.stderr


DELAY_PLOT = ROOT / "layout" / "plot_delay.py"


def delay_table(folder, rows):
    folder.mkdir(parents=True)
    (folder / "delay_table.txt").write_text("code rise_ps fall_ps\n" + "".join(rows))


def test_delay_plot_of_three_corners(tmp_path):
    for corner in ("tt", "ss", "ff"):
        delay_table(tmp_path / corner, [f"{code} {2000 + 7 * code} {2010 + 7 * code}\n" for code in range(256)])
    png = tmp_path / "delay.png"
    result = subprocess.run(["python3", str(DELAY_PLOT), str(tmp_path), str(png)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size > 0


def test_delay_plot_with_a_corner_missing_fails(tmp_path):
    for corner in ("tt", "ss"):
        delay_table(tmp_path / corner, [f"{code} 2000 2010\n" for code in range(256)])
    result = subprocess.run(["python3", str(DELAY_PLOT), str(tmp_path), str(tmp_path / "delay.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_delay_plot_with_a_short_table_fails(tmp_path):
    for corner in ("tt", "ss", "ff"):
        delay_table(tmp_path / corner, [f"{code} 2000 2010\n" for code in range(255)])
    result = subprocess.run(["python3", str(DELAY_PLOT), str(tmp_path), str(tmp_path / "delay.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not hold codes 0 to 255" in result.stderr
