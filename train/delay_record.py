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


def sweep_floors(sweep):
    """How far the sweep itself lies from the two smooth tables that could stand for it: the best fit of
    a fixed step for each unit's node (least squares), and its own values at every eighth code and 255
    with the codes between taken linearly. Worst differences in ps."""
    loads = numpy.array([params.units_on(code) for code in range(256)])
    design = numpy.hstack((numpy.ones((256, 1)), loads))
    weights, *_ = numpy.linalg.lstsq(design, sweep, rcond=None)
    knots = list(range(0, 256, 8)) + [255]
    between = numpy.interp(numpy.arange(256), knots, sweep[knots])
    return float(numpy.max(numpy.abs(sweep - design @ weights))), float(numpy.max(numpy.abs(sweep - between)))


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
        fitted, eighth = sweep_floors(sweep)
        lines.append(f"{name}: worst code {code}, structure {structure[code]:.2f} ps, sweep {sweep[code]:.2f} ps, "
                     f"difference {difference:+.2f} ps; the sweep against its own fit of a step for each node "
                     f"{fitted:.2f} ps, against its every eighth code {eighth:.2f} ps")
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
