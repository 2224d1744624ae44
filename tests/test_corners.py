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
    found = corners.prepare(tmp_path, ["ss"])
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
