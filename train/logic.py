import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lane import spice
from train import corners, icarus, run as train_run

CASES = spice.ROOT / "tests" / "cases" / "logic_cases.toml"
DEFAULTS = {"rzq": 240, "zq_extra_offset_mv": 0, "strobe_shift_ps": 0, "divider_phases": "00000000",
            "start_delay_code": 0, "no_eye": 0, "prbs_words": 64}
KEYS = {"name", "corners", "mode", "expect", *DEFAULTS}


def read_cases(path, corner_names):
    """Every run of byte_tb: the plain 240 ohm case at each corner, then the synthetic cases of PATH,
    with a list value giving one run for each of its entries."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise spice.SimulationError(f"{path} is unreadable: {error}") from None
    runs = [{"name": f"corner_{name}", "corner": name, "mode": "full", "expect": "converge", **DEFAULTS}
            for name in corner_names]
    for case in table.get("case", []):
        unknown = set(case) - KEYS
        if unknown or not {"name", "corners", "mode", "expect"} <= set(case):
            raise spice.SimulationError(f"{path}: case {case.get('name', '?')} has unknown or missing keys {sorted(unknown)}")
        if case["mode"] not in ("zq", "full") or case["expect"] not in ("converge", "zq_flag", "train_fail"):
            raise spice.SimulationError(f"{path}: case {case['name']} has a bad mode or expectation")
        for name in case["corners"]:
            if name not in corner_names:
                raise spice.SimulationError(f"{path}: case {case['name']} names corner {name}, which the limits do not hold")
        swept = [key for key, value in case.items() if key in DEFAULTS and isinstance(value, list)]
        if len(swept) > 1:
            raise spice.SimulationError(f"{path}: case {case['name']} sweeps more than one key")
        values = case[swept[0]] if swept else [None]
        for name in case["corners"]:
            for index, value in enumerate(values):
                run = {**DEFAULTS, **{key: case[key] for key in case if key in DEFAULTS}, "corner": name,
                       "mode": case["mode"], "expect": case["expect"]}
                label = f"{case['name']}_{name}"
                if swept:
                    run[swept[0]] = value
                    label += f"_{index}"
                run["name"] = label
                runs.append(run)
    return runs


def plusargs(run, folder):
    return {"params": folder, "mode": run["mode"], "expect": run["expect"],
            **{key: run[key] for key in DEFAULTS}}


def main():
    top = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else None
    if top is None:
        raise spice.SimulationError("the logic bench runs under sign-off, which sets SIGNOFF_DIR")
    jobs = max(2, min(8, len(os.sched_getaffinity(0))))
    byte_tb = icarus.build("byte_tb", top / "icarus")
    reset_tb = icarus.build("reset_tb", top / "icarus")

    # MODEL PARAMETERS AT EVERY CORNER
    # Each corner's model is filled as the train bench fills it, from block simulations in this run.
    found = corners.prepare(top / "corners")
    with ThreadPoolExecutor(len(found)) as pool:
        filled = {name: pool.submit(train_run.fill_model, corner, corner.folder, byte_tb, 2)
                  for name, corner in found.items()}
        folders = {name: future.result()[0] for name, future in filled.items()}

    # CASES
    runs = read_cases(CASES, list(found))

    def one(run):
        return run["name"], icarus.simulate(byte_tb, top / "cases" / run["name"], plusargs(run, folders[run["corner"]]),
                                            ("failures",), label="byte_tb")

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, runs))
    failures = 0
    for name, figures in results:
        count = int(figures["failures"])
        failures += count
        print(f"case_{name}_failures = {count}")

    # RESET TEST
    reset = icarus.simulate(reset_tb, top / "reset", {}, ("reset_unknown_bits",))

    print(f"cases = {len(runs)}")
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {int(reset['reset_unknown_bits'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
