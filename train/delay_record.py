import sys
from pathlib import Path

import numpy

from lane import spice
from train import params

LIMIT_PS = 2.0


def read_sweep(path):
    """Rise and fall delay in ps at codes 0 to 255 from the delay bench's delay_table.txt."""
    try:
        table = numpy.loadtxt(path, skiprows=1, max_rows=256, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable ({error})") from None
    if table.shape != (256, 3) or not numpy.all(numpy.isfinite(table)) or list(table[:, 0]) != list(range(256)):
        raise spice.SimulationError(f"{path}: not codes 0 to 255 with two finite delays each")
    return table[:, 1], table[:, 2]


def worst(structure, sweep):
    """Code and signed difference (structure minus sweep, ps) where the two tables differ most."""
    difference = numpy.asarray(structure) - numpy.asarray(sweep)
    code = int(numpy.argmax(numpy.abs(difference)))
    return code, float(difference[code])


def compare(folder):
    """Lines of the record for one run folder of the delay bench, and whether every code is within
    LIMIT_PS."""
    folder = Path(folder)
    sweep_rise, sweep_fall = read_sweep(folder / "delay_table.txt")
    rise, fall = params.structural_delay(params.read_arrivals(folder / "arrivals.txt"))
    rows = (("rise", rise, sweep_rise), ("fall", fall, sweep_fall),
            ("mean", 0.5 * (rise + fall), 0.5 * (sweep_rise + sweep_fall)))
    lines, met = [], True
    for name, structure, sweep in rows:
        code, difference = worst(structure, sweep)
        met = met and abs(difference) <= LIMIT_PS
        lines.append(f"{name}: worst code {code}, structure {structure[code]:.2f} ps, sweep {sweep[code]:.2f} ps, "
                     f"difference {difference:+.2f} ps")
    verdict = "within" if met else "NOT within"
    lines.append(f"structural table {verdict} {LIMIT_PS:g} ps of the sweep at every code")
    return lines, met


def main(arguments):
    """python3 -m train.delay_record FOLDER: compare the structural table with the sweep of one run."""
    if len(arguments) != 1:
        print("usage: python3 -m train.delay_record FOLDER", file=sys.stderr)
        return 2
    try:
        lines, met = compare(arguments[0])
    except spice.SimulationError as error:
        print(f"delay record failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
