import re
import subprocess
from pathlib import Path

from lane.spice import NUMBER, ROOT, SimulationError

PACKAGE = "model_params.sv"
PROBLEM = re.compile(r"(?m)^(?:FATAL|ERROR|Error)\b.*$")


def declares_package(path):
    return re.search(r"(?m)^\s*package\s+\w+\s*;", path.read_text(errors="replace")) is not None


def sources(top, root=ROOT):
    """RTL and models, every file that declares a package ahead of the rest, then the testbench TOP.
    Icarus needs a package compiled before the first file that imports it."""
    files = sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
    bench = root / "tb" / f"{top}.sv"
    missing = [str(path) for path in (root / "model" / PACKAGE, bench) if not path.is_file()]
    if not any(path.parent.name == "rtl" for path in files):
        missing.append(str(root / "rtl" / "*.sv"))
    if missing:
        raise SimulationError(f"the {top} testbench lacks {', '.join(missing)}")
    return sorted(files, key=lambda path: not declares_package(path)) + [bench]


def build(top, folder, root=ROOT):
    """Compile the testbench TOP into FOLDER/TOP.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), *map(str, sources(top, root))]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise SimulationError(f"iverilog failed on {top}: {detail[0] if detail else f'exit code {result.returncode}'}")
    return output


def results(text, expected):
    """The 'name = value' lines that a testbench printed, the last of each name; every EXPECTED name
    must be there."""
    found = {name: float(number) for name, number in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"the testbench printed no {', '.join(missing)}")
    return found


def plusarg(name, value):
    return f"+{name}={value}"


def simulate(program, folder, plusargs, expected, label=None):
    """Run PROGRAM with vvp in FOLDER and return its results. A nonzero exit, a fatal or error line, or a
    missing result fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    label = label or Path(program).stem
    command = ["vvp", "-n", str(program), *(plusarg(name, value) for name, value in plusargs.items())]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(" ".join(command) + "\n" + text)
    problems = PROBLEM.findall(text)
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise SimulationError(f"vvp failed on {label}: {detail}")
    return results(text, expected)
