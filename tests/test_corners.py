import subprocess
from pathlib import Path

import pytest

from lane.spice import SimulationError
from train import corners

KIT = Path("/opt/pdk/sky130A/libs.tech/combined")

# Header that `signoff sim signoff/slice.toml BENCH --corner tt` gave a command bench in $SIGNOFF_HEADER
SIGNOFF_TT = """\
* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.param vddq=1.8
"""

# Lines of the ss header that differ from tt
SIGNOFF_SS = {
    0: "* ss",
    6: ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice",
    7: ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice",
    8: ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice",
    15: ".include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice",
    16: ".include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice",
    17: ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice",
    18: ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice",
    20: ".temp 125",
    21: ".param vdd=1.71",
    22: ".param vddq=1.71",
}


# Extracted stand-in for the drawn cell: a known answer that differs from the schematic
EXTRACTED_INVERTER = """\
* inverter, extracted by Magic
.subckt strongarm inp inn clk q qb vdd vss
X0 q inp vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
Cw0 q vss 1.5e-15
.ends strongarm
"""


def entry(name):
    return next(item for item in corners.read_corners() if item["name"] == name)


def test_tt_header_matches_signoff_line_for_line():
    assert corners.header_text(entry("tt"), KIT).splitlines() == SIGNOFF_TT.splitlines()


def test_ss_header_differs_from_tt_where_signoff_does():
    tt = SIGNOFF_TT.splitlines()
    ss = corners.header_text(entry("ss"), KIT).splitlines()
    assert len(ss) == len(tt)
    for index, line in enumerate(ss):
        assert line == SIGNOFF_SS.get(index, tt[index])


def test_ff_header_takes_the_low_resistor_and_cold_temperature():
    lines = corners.header_text(entry("ff"), KIT).splitlines()
    assert ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice" in lines
    assert ".temp -40" in lines and ".param vddq=1.89" in lines


def test_corners_come_from_the_locked_limits_in_file_order():
    assert [item["name"] for item in corners.read_corners()] == ["tt", "ss", "ff"]


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(SimulationError, match="no corner"):
        corners.read_corners(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(SimulationError, match="unreadable"):
        corners.read_corners(path)


def test_unknown_process_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(SimulationError, match="unknown process"):
        corners.read_corners(path)


def test_spiceinit_has_signoff_settings():
    lines = corners.spiceinit_text(Path("/project")).splitlines()
    assert lines == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                     "set ngbehavior=hsa", "setcs sourcepath = ( $sourcepath '/project' )"]


def test_cells_netlist_drops_comments_and_keeps_devices():
    text = corners.cells_text(["strongarm"])
    assert ".subckt strongarm inp inn clk q qb vdd vss" in text
    assert "$" not in text
    assert "xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58" in text.splitlines()


def test_missing_cell_fails():
    with pytest.raises(SimulationError, match="nocell"):
        corners.cells_text(["nocell"])


def test_prepare_writes_every_corner_and_rejects_an_unknown_one(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    configuration = write_configuration(tmp_path, ["strongarm"])
    found = corners.prepare(tmp_path, ["ss"], configuration=configuration, run=no_extraction)
    assert list(found) == ["ss"]
    corner = found["ss"]
    assert (corner.vdd, corner.vddq, corner.temp) == (1.71, 1.71, 125.0)
    assert corner.header.read_text() == corners.header_text(entry("ss"), KIT)
    assert (tmp_path / "spice" / ".spiceinit").is_file()
    with pytest.raises(SimulationError, match="no corner nokit"):
        corners.prepare(tmp_path, ["nokit"])


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        corners.kit_folder()


# DRAWN CELLS
def write_configuration(folder, cells, library_layout=None, cell_tables=""):
    lines = ["[library]", f"cells = {cells!r}".replace("'", '"'), 'schematic = "circuits/{cell}.spice"']
    if library_layout is not None:
        lines.append(f'layout = "{library_layout}"')
    path = Path(folder) / "nokit.toml"
    path.write_text("\n".join(lines) + "\n" + cell_tables)
    return path


def no_extraction(command, **_):
    raise AssertionError(f"nothing is drawn, yet {command} ran")


class Extraction:
    """Stands in for signoff extract: records the command and writes the given netlists to --to."""

    def __init__(self, netlists, status=0):
        self.netlists = netlists
        self.status = status
        self.commands = []

    def __call__(self, command, **_):
        self.commands.append(command)
        target = Path(command[command.index("--to") + 1])
        target.mkdir(parents=True, exist_ok=True)
        for cell, text in self.netlists.items():
            (target / f"{cell}.spice").write_text(text)
        return subprocess.CompletedProcess(command, self.status, stdout="wrote\n")


def test_cell_views_take_the_library_defaults_and_each_cell_override(tmp_path):
    tables = '[[cell]]\nname = "strongarm"\nlayout = "build/layout/{cell}.gds"\n'
    tables += '[[cell]]\nname = "ctle"\nschematic = "circuits/ctle_copy.spice"\n'
    path = write_configuration(tmp_path, ["ctle", "strongarm", "demux4"], cell_tables=tables)
    assert corners.cell_views(path) == {
        "ctle": ("circuits/ctle_copy.spice", ""),
        "strongarm": ("circuits/strongarm.spice", "build/layout/strongarm.gds"),
        "demux4": ("circuits/demux4.spice", ""),
    }


def test_an_empty_cell_layout_takes_the_library_layout_away(tmp_path):
    tables = '[[cell]]\nname = "ctle"\nlayout = ""\n'
    path = write_configuration(tmp_path, ["ctle", "strongarm"], "build/layout/{cell}.gds", tables)
    views = corners.cell_views(path)
    assert views["ctle"][1] == "" and views["strongarm"][1] == "build/layout/strongarm.gds"


def test_slice_configuration_draws_the_delay_line_and_its_driver():
    drawn = [cell for cell, (_, layout) in corners.cell_views().items() if layout]
    assert sorted(drawn) == ["dqs_delay_line", "sel_driver"]


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text("[library\ncells = [\n")
    with pytest.raises(SimulationError, match="lists no cells"):
        corners.cell_views(path)


def test_drawn_cell_is_simulated_from_its_extraction(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    tables = '[[cell]]\nname = "strongarm"\nlayout = "build/layout/{cell}.gds"\n'
    configuration = write_configuration(tmp_path, ["ctle", "strongarm"], cell_tables=tables)
    extraction = Extraction({"strongarm": EXTRACTED_INVERTER})
    found = corners.prepare(tmp_path / "run", ["tt", "ff"], configuration=configuration, run=extraction)

    assert len(extraction.commands) == 1
    command = extraction.commands[0]
    assert command[:4] == ["signoff", "extract", str(configuration), "strongarm"]
    assert "--out" in command
    lines = found["tt"].netlist.read_text().splitlines()
    assert found["ff"].netlist == found["tt"].netlist
    assert "Cw0 q vss 1.5e-15" in lines
    assert not any(line.startswith("xtail ") for line in lines)
    assert any(line.startswith(".subckt ctle ") for line in lines)


def test_failed_extraction_fails(tmp_path):
    with pytest.raises(SimulationError, match="status 1"):
        corners.extracted_netlists(["strongarm"], tmp_path, run=Extraction({"strongarm": EXTRACTED_INVERTER}, 1))


def test_extraction_without_its_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no netlist of sel_driver"):
        corners.extracted_netlists(["strongarm", "sel_driver"], tmp_path,
                                   run=Extraction({"strongarm": EXTRACTED_INVERTER}))


def test_extracted_netlist_of_another_cell_fails(tmp_path):
    netlists = corners.extracted_netlists(["ctle"], tmp_path, run=Extraction({"ctle": EXTRACTED_INVERTER}))
    with pytest.raises(SimulationError, match="does not define subcircuit ctle"):
        corners.cells_text(["ctle"], netlists)
