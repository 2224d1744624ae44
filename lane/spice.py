import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


FATAL = re.compile(r"(?mi)^\s*(?:error\b(?!s? *=).*|fatal.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                   r"|.*no such vector.*|.*unable to open input file.*|too (?:few|many) parameters for subcircuit.*)$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vddq: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"the sign-off environment lacks {', '.join(missing)}")
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vddq=float(os.environ["SIGNOFF_VDDQ"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return corner


def includes(corner, parents=()):
    """Model header, the cells as the sign-off tool gives them, then the parent netlists of the repository."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / parent}" for parent in parents]
    return "\n".join(lines)


def start(deck_text, folder, name):
    """Write DECK and launch ngspice on it; the caller collects with finish()."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # Results that a deck echoes go to files of their own: ngspice's notes on stderr can land inside a line.
    for stale in folder.glob("*.txt"):
        stale.unlink()
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=os.environ | {"OMP_NUM_THREADS": "1"})
    return process, folder / f"{name}.log", log


def finish(job):
    process, log_path, log = job
    code = process.wait()
    log.close()
    text = log_path.read_text(errors="replace")
    problems = FATAL.findall(text)
    if code != 0 or problems:
        detail = problems[0].strip() if problems else f"exit code {code}"
        raise SimulationError(f"ngspice failed on {log_path.name}: {detail}")
    return text


def run(deck_text, folder, name):
    return finish(start(deck_text, folder, name))


def values(text):
    """Every 'name = number' line that ngspice printed, the last one of each name."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(number)
    return found


def value(text, name):
    found = values(text)
    if name.lower() not in found:
        raise SimulationError(f"ngspice printed no value for {name}")
    return found[name.lower()]


def numbers(path, count, what):
    """The COUNT numbers that a deck echoed into PATH."""
    try:
        found = [float(item) for item in Path(path).read_text().split()]
    except (OSError, ValueError):
        found = []
    if len(found) != count or not all(math.isfinite(number) for number in found):
        raise SimulationError(f"{what} did not print {count} numbers into {Path(path).name}")
    return found


def pwl(points):
    """A behavioural voltage that follows (time, volts) pairs, for a B source.

    A PWL source would set a breakpoint at every corner, and after each one ngspice restarts at a tenth
    of the step, which cost the lane about one time point in six. The function sets none."""
    # pwl() extrapolates its end segments, so both ends are held by a point one second away.
    points = [(points[0][0] - 1.0, points[0][1]), *points, (points[-1][0] + 1.0, points[-1][1])]
    words = [f"{time:.9g}, {volts:.6g}" for time, volts in points]
    lines, line = [], "v=pwl(time, "
    for word in words:
        if len(line) > 200:
            lines.append(line.rstrip())
            line = "+ "
        line += word + ", "
    return "\n".join(lines + [line.rstrip(", ") + ")"])


def bit_wave(bits, unit, edge, low, high, delay=0.0):
    """Points of an NRZ waveform: each bit holds for UNIT seconds, with linear edges of EDGE seconds."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = delay + index * unit
            points.append((at, high if bits[index - 1] else low))
            points.append((at + edge, high if bits[index] else low))
    return points
