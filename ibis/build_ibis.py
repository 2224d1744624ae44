import resource
import subprocess
import sys
from pathlib import Path

from lane import codes, spice
from train import corners, icarus, params
from ibis import characterise, writer

FILE_NAME = "burlap_strobe.ibs"
COMMITTED = Path(__file__).resolve().parent / FILE_NAME
GENERATOR = "python3 -m ibis.build_ibis (make ibis)"
COLUMN_CORNERS = {"typ": "tt", "min": "ss", "max": "ff"}
ZQ_OHM = 240
ZQ_RESULTS = ("pu_code", "pd_code", "zq_out_of_range", "zq_fault", "zq_timeout", "failures")


def comparator_files(corner, folder):
    """Leg tables and ZQ comparator of CORNER from its own ngspice runs. Writes leg_pu.txt and
    leg_pd.txt into FOLDER as a fill does and returns the plusargs of the comparator."""
    runner = params.Runner(1)
    try:
        pullup_table, pulldown_table = runner.call("codes/legs", codes.zq_codes, corner)
        params.write_file(folder, "leg_pu", corner.name, params.code_rows(pullup_table, 4))
        params.write_file(folder, "leg_pd", corner.name, params.code_rows(pulldown_table, 4))
        nearest_pullup, _ = params.codes_nearest(pullup_table, pulldown_table)
        comparator = params.zq_offset(runner, corner, nearest_pullup)
    finally:
        runner.pool.shutdown(wait=True, cancel_futures=True)

    # Rounded as values.txt holds them, so the codes are those that a fill's model would find.
    return {"vddq": f"{corner.vddq:.6g}", "vhalf_v": f"{comparator['reference_v']:.6g}",
            "zq_offset_mv": f"{comparator['offset_mv']:.6g}"}


def calibrate(program, folder, comparator, rzq=ZQ_OHM):
    """Pull-up and pull-down codes that zq_cal finds on the replica model with the leg tables in FOLDER."""
    found = icarus.simulate(program, folder / f"zq_{rzq}", {"params": folder, "rzq": rzq, **comparator},
                            ZQ_RESULTS, label="zq_tb")
    flags = {name: int(found[name]) for name in ("zq_out_of_range", "zq_fault", "zq_timeout", "failures")}
    if any(flags.values()):
        raise spice.SimulationError(f"ZQ calibration at {rzq} ohm found no codes on the model: {flags}")
    return int(found["pu_code"]), int(found["pd_code"])


def zq_codes(corner, program):
    """Codes that ZQ calibration finds on the model at CORNER, from the legs and comparator alone."""
    folder = corner.folder / "zq_model"
    comparator = comparator_files(corner, folder)
    return calibrate(program, folder, comparator)


def run_name(what):
    """WHAT, a run, with the commit of the work tree and whether the tree holds uncommitted changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        return f"{what}, outside a git work tree"
    return f"{what} on commit {commit}" + (" with uncommitted changes" if changed else "")


def build(folder, path=None, run="python3 -m ibis.build_ibis"):
    """Characterise the pin at every corner of the locked limits in FOLDER and write the IBIS file to
    PATH (FOLDER/burlap_strobe.ibs by default), naming RUN in its header. Returns the file and the tables
    of each column."""
    folder = Path(folder).resolve()
    path = Path(path) if path else folder / FILE_NAME
    run = run_name(run)
    prepared = corners.prepare(folder, list(COLUMN_CORNERS.values()))
    program = icarus.build("zq_tb", folder / "icarus")
    tables = {}
    for column, name in COLUMN_CORNERS.items():
        corner = prepared[name]
        tables[column] = characterise.characterise(corner, zq_codes(corner, program), corner.folder / "ibis")
    path.write_text(writer.ibis_text(tables, COLUMN_CORNERS, GENERATOR, run))
    return path, tables


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m ibis.build_ibis FOLDER [FILE]", file=sys.stderr)
        return 2
    path, _ = build(arguments[0], arguments[1] if len(arguments) == 2 else None,
                    f"python3 -m ibis.build_ibis {' '.join(arguments)}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{path} written, {cpu.ru_utime + cpu.ru_stime:.0f} CPU s of simulation")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
