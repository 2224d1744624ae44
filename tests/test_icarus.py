import pytest

from lane.spice import SimulationError
from train import icarus

PACKAGE = """`timescale 1ps/1fs
package model_params;
  real scale = 2.0;
endpackage
"""

COUNTER = """`timescale 1ps/1fs
module counter(output int value);
  assign value = 21;
endmodule
"""

BENCH = """`timescale 1ps/1fs
module printer_tb;
  import model_params::*;
  int value;
  int extra;
  counter dut(.value(value));
  initial begin
    #1;
    if (!$value$plusargs("extra=%d", extra)) $fatal(1, "no +extra");
    $display("doubled = %0d", value * 2);
    $display(" indented = 5");
    $display("scaled = %0.3f", scale * extra);
    $finish;
  end
endmodule
"""


@pytest.fixture
def project(tmp_path):
    for folder, name, text in (("rtl", "counter.sv", COUNTER), ("model", "model_params.sv", PACKAGE),
                               ("tb", "printer_tb.sv", BENCH)):
        (tmp_path / folder).mkdir(exist_ok=True)
        (tmp_path / folder / name).write_text(text)
    return tmp_path


def test_build_and_simulate_known_answer(project):
    program = icarus.build("printer_tb", project / "build", root=project)
    found = icarus.simulate(program, project / "run", {"extra": 7}, ["doubled", "scaled"])
    assert found["doubled"] == 42
    assert found["scaled"] == pytest.approx(14.0)
    assert "indented" not in found
    assert (project / "run" / "printer_tb.log").read_text().startswith("vvp -n")


def test_fatal_fails(project):
    program = icarus.build("printer_tb", project / "build", root=project)
    with pytest.raises(SimulationError, match="no \\+extra"):
        icarus.simulate(program, project / "run", {}, ["doubled"])


def test_missing_result_fails(project):
    program = icarus.build("printer_tb", project / "build", root=project)
    with pytest.raises(SimulationError, match="no indented"):
        icarus.simulate(program, project / "run", {"extra": 1}, ["doubled", "indented"])


def test_missing_testbench_or_package_fails(project):
    with pytest.raises(SimulationError, match="eye_tb.sv"):
        icarus.build("eye_tb", project / "build", root=project)
    (project / "model" / "model_params.sv").unlink()
    with pytest.raises(SimulationError, match="model_params.sv"):
        icarus.build("printer_tb", project / "build", root=project)


def test_compile_error_fails(project):
    (project / "rtl" / "counter.sv").write_text("module counter(output int value); assign value = ; endmodule\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        icarus.build("printer_tb", project / "build", root=project)


def test_results_take_the_last_line_of_a_name():
    assert icarus.results("a = 1\na = 2\n", ["a"]) == {"a": 2.0}


def test_packages_compile_ahead_of_their_users(project):
    (project / "rtl" / "zz_pkg.sv").write_text("`timescale 1ps/1fs\npackage zz_pkg;\n  localparam int ANSWER = 21;\nendpackage\n")
    (project / "rtl" / "counter.sv").write_text("`timescale 1ps/1fs\nmodule counter(output int value);\n"
                                                "  import zz_pkg::*;\n  assign value = ANSWER;\nendmodule\n")
    names = [path.name for path in icarus.sources("printer_tb", project)]
    assert set(names[:2]) == {"zz_pkg.sv", "model_params.sv"} and names[-1] == "printer_tb.sv"
    program = icarus.build("printer_tb", project / "build", root=project)
    assert icarus.simulate(program, project / "run", {"extra": 1}, ["doubled"])["doubled"] == 42
