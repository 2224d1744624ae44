import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import reports

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
# Four threads, the setting of every recorded run (the bench is not in CI: see signoff/slice.toml)
NUM_CORES = min(4, os.cpu_count())
RESULT_PATH = Path("sky130hd") / "byte_phy" / "base"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not hold the stock flow", file=sys.stderr)
        return 1

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # STOCK FLOW
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"PROJECT_ROOT={ROOT}", f"NUM_CORES={NUM_CORES}"]
    log = run_dir / "flow.log"
    print("# " + " ".join(command))
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_wall_seconds = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"flow_threads = {NUM_CORES}")
    if status != 0:
        print(f"the flow stopped with exit status {status}, see {log}", file=sys.stderr)
        return 1

    # FIGURES
    try:
        figures = reports.read_all(work / "reports" / RESULT_PATH, work / "logs" / RESULT_PATH)
    except reports.ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        print(f"# {name} read from {figure.source}")
        print(f"{name} = {figure.value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
