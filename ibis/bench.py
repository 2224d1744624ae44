import os
import resource
import sys
from pathlib import Path

import numpy as np

from lane import spice
from ibis import build_ibis, characterise, check


def resistances(tables):
    """Pull-up and pull-down impedance of one column at VDDQ/2, from its own tables."""
    volts, half = characterise.sweep_volts(), tables.vddq / 2
    return half / -np.interp(half, volts, tables.pullup), half / np.interp(half, volts, tables.pulldown)


def report(path, tables, committed=build_ibis.COMMITTED):
    """Figures of the written file PATH and of its TABLES, with the count of its values that differ from
    the COMMITTED file, and a note on the first difference."""
    figures = check.figures(path)
    for column, name in build_ibis.COLUMN_CORNERS.items():
        pullup, pulldown = resistances(tables[column])
        figures |= {f"pu_code_{name}": tables[column].pullup_code, f"pd_code_{name}": tables[column].pulldown_code,
                    f"ron_pu_{name}_ohm": pullup, f"ron_pd_{name}_ohm": pulldown,
                    f"c_comp_{name}_pf": 1e12 * tables[column].c_comp,
                    f"c_comp_odt_{name}_pf": 1e12 * tables[column].c_comp_odt}
    figures["differing_values"], note = check.compare_committed(path, committed)
    return figures, note


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ibis bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        run = f"ibis bench in {os.path.relpath(folder, spice.ROOT)}"
        path, tables = build_ibis.build(Path(folder), run=run)
        figures, note = report(path, tables)
    except (spice.SimulationError, ValueError) as error:
        print(f"ibis bench failed: {error}", file=sys.stderr)
        return 1
    if note:
        print(f"ibis bench: {note}", file=sys.stderr)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = cpu.ru_utime + cpu.ru_stime
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
