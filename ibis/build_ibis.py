import resource
import sys
from pathlib import Path

from lane import spice
from train import corners, icarus, run as train_run
from ibis import characterise, writer

FILE_NAME = "burlap_strobe.ibs"
COLUMN_CORNERS = {"typ": "tt", "min": "ss", "max": "ff"}
FILL_JOBS = 1


def zq_codes(corner):
    """Pull-up and pull-down codes that ZQ calibration finds on the model filled at CORNER, in its own folder."""
    work = corner.folder
    byte_tb = icarus.build("byte_tb", work / "icarus")
    _, _, codes, failures, _ = train_run.fill_model(corner, work, byte_tb, FILL_JOBS)
    if failures:
        raise spice.SimulationError(f"ZQ calibration at {corner.name} ended with {failures} self-check failures")
    return codes


def build(folder):
    """Characterise the pin at every corner of the locked limits and write the IBIS file into FOLDER.
    Returns the file and the tables of each column."""
    folder = Path(folder).resolve()
    prepared = corners.prepare(folder, list(COLUMN_CORNERS.values()))
    tables = {}
    for column, name in COLUMN_CORNERS.items():
        corner = prepared[name]
        codes = zq_codes(corner)
        tables[column] = characterise.characterise(corner, codes, corner.folder / "ibis")
    path = folder / FILE_NAME
    path.write_text(writer.ibis_text(tables, "ibis/build_ibis.py"))
    return path, tables


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m ibis.build_ibis FOLDER", file=sys.stderr)
        return 2
    path, _ = build(arguments[0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{path} written, {cpu.ru_utime + cpu.ru_stime:.0f} CPU s of simulation")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
