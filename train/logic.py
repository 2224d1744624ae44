import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lane import spice
from train import corners, icarus, params, run as train_run

CASES = spice.ROOT / "tests" / "cases" / "logic_cases.toml"
DEFAULTS = {"rzq": 240, "zq_extra_offset_mv": 0, "strobe_shift_ps": 0, "divider_phases": "00000000",
            "start_delay_code": 0, "no_eye": 0, "prbs_words": 64}
REQUIRED = {"name", "corners", "mode", "expect"}
KEYS = {*REQUIRED, "same_codes_as", *DEFAULTS}
RESULTS = ("failures", "pu_code", "pd_code", "converged", "vref_code", "delay_code")

# The first wave of CI already holds about twice as many simulations as cores, so the cases run two at a time.
CASE_JOBS = 2

# MODEL PASS MAP
VREF_CODES = 64
EYE_GRID_PS = 5.0
LATENCY_UI = 32            # furthest bit behind a slicer instant that the map tries
CHECK_VREF_CODE = 33       # between two tabulated codes, where the interpolation is checked
LINEAR_TOLERANCE_MV = 0.01

# The map judges one stream of 1024 bits and training bursts of 128 bits on eight DQ, so their eye
# edges can land a code or two apart.
DELAY_SLACK = 3            # codes from the centre of the model's whole eye
WINDOW_SLACK = 3           # codes short of the model's widest window


class CaseError(spice.SimulationError):
    pass


# CASES

def read_cases(path, corner_names):
    """Every run of byte_tb: the plain 240 ohm case at each corner, then the synthetic cases of PATH,
    with a list value giving one run for each of its entries."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path} is unreadable: {error}") from None
    unknown = sorted(set(table) - {"case"})
    if unknown:
        raise CaseError(f"{path} holds {', '.join(unknown)}, and only [[case]] tables are read")
    cases = table.get("case")
    if not isinstance(cases, list) or not cases or not all(isinstance(case, dict) for case in cases):
        raise CaseError(f"{path} holds no [[case]] table")

    runs = [{"name": f"corner_{name}", "corner": name, "mode": "full", "expect": "converge", **DEFAULTS}
            for name in corner_names]
    names = set()
    for case in cases:
        name = case.get("name", "?")
        unknown = sorted(set(case) - KEYS)
        missing = sorted(REQUIRED - set(case))
        if unknown or missing:
            raise CaseError(f"{path}: case {name} has unknown keys {unknown} or lacks {missing}")
        if name in names:
            raise CaseError(f"{path}: case {name} is given twice")
        names.add(name)
        if case["mode"] not in ("zq", "full") or case["expect"] not in ("converge", "zq_flag", "train_fail"):
            raise CaseError(f"{path}: case {name} has a bad mode or expectation")
        if not isinstance(case["corners"], list) or not case["corners"]:
            raise CaseError(f"{path}: case {name} names no corner")
        for corner in case["corners"]:
            if corner not in corner_names:
                raise CaseError(f"{path}: case {name} names corner {corner}, which the limits do not hold")
        if "same_codes_as" in case and case["same_codes_as"] != "corner":
            raise CaseError(f"{path}: case {name} compares its codes with {case['same_codes_as']}, not corner")
        swept = [key for key, value in case.items() if key in DEFAULTS and isinstance(value, list)]
        if len(swept) > 1:
            raise CaseError(f"{path}: case {name} sweeps more than one key")
        values = case[swept[0]] if swept else [None]
        if not values:
            raise CaseError(f"{path}: case {name} sweeps {swept[0]} over no value")
        for corner in case["corners"]:
            for index, value in enumerate(values):
                run = {**DEFAULTS, **{key: case[key] for key in case if key in DEFAULTS}, "corner": corner,
                       "mode": case["mode"], "expect": case["expect"]}
                if "same_codes_as" in case:
                    run["same_codes_as"] = f"corner_{corner}"
                label = f"{name}_{corner}"
                if swept:
                    run[swept[0]] = value
                    label += f"_{index}"
                run["name"] = label
                runs.append(run)
    return runs


def plusargs(run, folder):
    return {"params": folder, "mode": run["mode"], "expect": run["expect"],
            **{key: run[key] for key in DEFAULTS}}


# EYE OF ONE VREF CODE

def read_eye(path):
    """Time and level columns of eye.txt."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CaseError(f"{path} is unreadable: {error}") from None
    if table.shape[1] != 2:
        raise CaseError(f"{path} does not hold two columns")
    return table[:, 0], table[:, 1]


def eye_matrix(t_ps, y_mv, bit_count, ui_ps, grid_ps=EYE_GRID_PS):
    """Levels on a grid of GRID_PS from the first bit's reference time, as one row a bit."""
    t_ps = np.asarray(t_ps, dtype=float)
    y_mv = np.asarray(y_mv, dtype=float)
    points = round(ui_ps / grid_ps)
    if abs(points * grid_ps - ui_ps) > 1e-9:
        raise CaseError(f"a grid of {grid_ps:g} ps does not divide a UI of {ui_ps:g} ps")
    if t_ps.shape != (bit_count * points,) or y_mv.shape != t_ps.shape:
        raise CaseError(f"the eye holds {t_ps.size} points, {bit_count * points} expected")
    if not np.all(np.isfinite(y_mv)) or np.any(np.abs(t_ps - grid_ps * np.arange(t_ps.size)) > 1e-3):
        raise CaseError("the eye is not a finite waveform on its grid")
    return y_mv.reshape(bit_count, points)


def openings(levels, bits, threshold_mv, latency_ui=LATENCY_UI):
    """At each grid point of a UI, whether a slicer there decides every bit right at some latency.
    LEVELS holds one row a bit; the first and last LATENCY_UI bits only serve as history."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    count = levels.shape[0]
    if bits.shape != (count,) or not np.all((bits == 0) | (bits == 1)):
        raise CaseError("the bits do not match the eye's rows or are not 0 and 1")
    judged = slice(latency_ui, count - latency_ui)
    if count <= 2 * latency_ui:
        raise CaseError(f"the eye holds {count} bits, too few for a latency of {latency_ui}")
    ones = bits[judged, None] == 1
    result = np.zeros(levels.shape[1], dtype=bool)
    for latency in range(latency_ui):
        later = levels[judged.start + latency:judged.stop + latency]
        result |= np.all((later > threshold_mv) == ones, axis=0)
    return result


# PASS MAP OF ONE CORNER

def vref_weights(vref_v, edge_codes=params.EDGE_CODES):
    """For each Vref code, the tabulated codes around it and the weight of the upper one, linear in volts."""
    vref_v = np.asarray(vref_v, dtype=float)
    if vref_v.shape != (VREF_CODES,) or np.any(np.diff(vref_v) <= 0):
        raise CaseError("the Vref table does not rise over 64 codes")
    weights = []
    for code in range(VREF_CODES):
        upper = next(index for index, edge in enumerate(edge_codes) if edge >= code and index > 0)
        low, high = edge_codes[upper - 1], edge_codes[upper]
        weights.append((upper - 1, upper, (vref_v[code] - vref_v[low]) / (vref_v[high] - vref_v[low])))
    return weights


def runs_of(passing):
    """First and last code of every run of passing codes."""
    passing = np.asarray(passing, dtype=bool)
    padded = np.concatenate(([False], passing, [False])).astype(int)
    starts = np.flatnonzero(np.diff(padded) == 1)
    ends = np.flatnonzero(np.diff(padded) == -1) - 1
    return list(zip(starts.tolist(), ends.tolist()))


def whole_eyes(passing):
    """Runs with a failing code on both sides inside the line."""
    last = len(passing) - 1
    return [(first, end) for first, end in runs_of(passing) if first > 0 and end < last]


@dataclass(frozen=True)
class PassMap:
    open: np.ndarray         # Vref code by grid point of a UI
    delay_ps: np.ndarray     # insertion delay of a rising strobe edge against code
    delay_fall_ps: np.ndarray
    rise_ps: float           # strobe_out and strobe_outb at code 0 after a strobe edge at the pad
    riseb_ps: float
    ui_ps: float
    grid_ps: float = EYE_GRID_PS

    def grid_point(self, phase_ps):
        points = self.open.shape[1]
        return np.rint(np.mod(phase_ps, self.ui_ps) / self.grid_ps).astype(int) % points

    def passes(self, vref_code, shift_ps):
        """Delay codes at which both slicers of the byte decide every bit at VREF_CODE. strobe_outb rises
        on the strobe's falling edge, so the odd slicer moves with the fall column."""
        even = self.rise_ps + shift_ps + self.delay_ps - self.delay_ps[0]
        odd = self.riseb_ps + shift_ps + self.delay_fall_ps - self.delay_fall_ps[0]
        row = self.open[vref_code]
        return row[self.grid_point(even)] & row[self.grid_point(odd)]

    def widest(self, vref_code, shift_ps):
        eyes = whole_eyes(self.passes(vref_code, shift_ps))
        return max((end - first + 1 for first, end in eyes), default=0)


def interpolated(eyes, weights):
    """Levels of every Vref code from the levels at the tabulated codes."""
    return [(1 - weight) * eyes[low] + weight * eyes[high] for low, high, weight in weights]


def corner_map(eye_tb, folder, work, corner_name):
    """The model's pass map of one corner from eye_tb at the tabulated Vref codes. The model is linear in
    Vref between those codes, which one more run at CHECK_VREF_CODE confirms."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bits_file = work / "bits.txt"
    train_run.write_bits(bits_file)
    bits = np.loadtxt(bits_file, dtype=int, ndmin=2)[:, 0]
    values = params.read_values(folder, corner_name)
    delay = params.read_table(folder, "delay", corner_name)
    vref = params.read_table(folder, "vref", corner_name)[:, 1]
    ui_ps = values["ui_ps"]

    def eye(code):
        run_folder = work / f"vref_{code}"
        icarus.simulate(eye_tb, run_folder, {"params": folder, "vref_code": code, "delay_code": 0,
                                             "bits_file": bits_file}, ("sample_even_ps",))
        return eye_matrix(*read_eye(run_folder / "eye.txt"), bits.size, ui_ps)

    tabulated = [eye(code) for code in params.EDGE_CODES]
    weights = vref_weights(vref)
    levels = interpolated(tabulated, weights)
    error = np.abs(eye(CHECK_VREF_CODE) - levels[CHECK_VREF_CODE]).max()
    if error > LINEAR_TOLERANCE_MV:
        raise CaseError(f"the model at {corner_name} is {error:.3g} mV off the interpolation at Vref code "
                        f"{CHECK_VREF_CODE}, so the pass map can't be built from the tabulated codes")
    threshold = values["slicer_offset_mv"]
    return PassMap(open=np.array([openings(level, bits, threshold) for level in levels]), delay_ps=delay[:, 1],
                   delay_fall_ps=delay[:, 2], rise_ps=values["strobe_rise_ps"], riseb_ps=values["strobe_riseb_ps"],
                   ui_ps=ui_ps)


# CHECKS AGAINST THE MODEL

def model_misses(run, figures, pass_map):
    """What a converged full run got wrong against the model's pass map, as messages."""
    vref, delay = int(figures["vref_code"]), int(figures["delay_code"])
    shift = float(run["strobe_shift_ps"])
    misses = []
    widths = [pass_map.widest(code, shift) for code in range(VREF_CODES)]
    best = int(np.argmax(widths))
    if widths[vref] < widths[best] - WINDOW_SLACK:
        misses.append(f"Vref code {vref} has a delay window of {widths[vref]} codes in the model, "
                      f"against {widths[best]} at code {best}")
    eyes = whole_eyes(pass_map.passes(vref, shift))
    centres = [(first + end) / 2 for first, end in eyes]
    nearest = min(centres, key=lambda centre: abs(centre - delay), default=None)
    if nearest is None:
        misses.append(f"the model has no whole eye at Vref code {vref}")
    elif abs(nearest - delay) > DELAY_SLACK:
        misses.append(f"delay code {delay} is {abs(nearest - delay):g} codes from the centre of the model's "
                      f"nearest whole eye ({nearest:g}) at Vref code {vref}")
    start = int(run["start_delay_code"])
    if start:
        passing = pass_map.passes(vref, shift)
        for code in (start, 0):
            if not passing[code]:
                misses.append(f"the model fails at delay code {code} and Vref code {vref}, so the step from "
                              f"{start} to 0 can't be checked on mission data")
    return misses


def model_summary(run, figures, pass_map):
    vref, delay = int(figures["vref_code"]), int(figures["delay_code"])
    shift = float(run["strobe_shift_ps"])
    widths = [pass_map.widest(code, shift) for code in range(VREF_CODES)]
    eyes = whole_eyes(pass_map.passes(vref, shift))
    return (f"Vref {vref} and delay {delay}; the model's whole eyes there {eyes}, its window {widths[vref]} "
            f"codes, the widest {max(widths)} at Vref {int(np.argmax(widths))}")


def code_misses(run, figures, results):
    """ZQ codes against those of the reference case. The pull-down search runs against a replica pull-up
    at the pull-up code found, so a pull-up code one off moves the pull-down code by about one as well."""
    reference = run.get("same_codes_as")
    if reference is None:
        return []
    if reference not in results:
        return [f"the reference case {reference} has no codes"]
    other = results[reference]
    pullup = abs(figures["pu_code"] - other["pu_code"])
    pulldown = abs(figures["pd_code"] - other["pd_code"])
    misses = []
    if pullup > 1:
        misses.append(f"pu_code {figures['pu_code']:g} against {other['pu_code']:g} in {reference}")
    if pulldown > 1 + min(pullup, 1):
        misses.append(f"pd_code {figures['pd_code']:g} against {other['pd_code']:g} in {reference}, "
                      f"with the pull-up {pullup:g} codes apart")
    return misses


# BENCH

def run_cases(byte_tb, eye_tb, folders, top, jobs=CASE_JOBS, path=CASES):
    """Every case on the parameter folders of FOLDERS (corner name to folder). Prints each case's failures
    and returns the case count and the total."""
    top = Path(top)
    runs = read_cases(path, list(folders))
    full = sorted({run["corner"] for run in runs if run["mode"] == "full" and run["expect"] == "converge"})

    def one(run):
        return icarus.simulate(byte_tb, top / "cases" / run["name"], plusargs(run, folders[run["corner"]]),
                               RESULTS, label="byte_tb")

    with ThreadPoolExecutor(min(jobs, CASE_JOBS)) as pool:
        maps = {name: pool.submit(corner_map, eye_tb, folders[name], top / "passmap" / name, name) for name in full}
        figures = dict(zip((run["name"] for run in runs), pool.map(one, runs)))
        maps = {name: future.result() for name, future in maps.items()}

    failures = 0
    for run in runs:
        result = figures[run["name"]]
        misses = code_misses(run, result, figures)
        if run["mode"] == "full" and run["expect"] == "converge" and result["converged"] == 1:
            print(f"# case {run['name']}: {model_summary(run, result, maps[run['corner']])}")
            misses += model_misses(run, result, maps[run["corner"]])
        for miss in misses:
            print(f"# case {run['name']}: {miss}")
        count = int(result["failures"]) + len(misses)
        failures += count
        print(f"case_{run['name']}_failures = {count}")
    return len(runs), failures


def main():
    top = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else None
    if top is None:
        raise spice.SimulationError("the logic bench runs under sign-off, which sets SIGNOFF_DIR")
    byte_tb = icarus.build("byte_tb", top / "icarus")
    eye_tb = icarus.build("eye_tb", top / "icarus")
    reset_tb = icarus.build("reset_tb", top / "icarus")

    # MODEL PARAMETERS AT EVERY CORNER
    # Each corner's model is filled as the train bench fills it, from block simulations in this run, one
    # simulation at a time a corner, because the lanes and the train bench fill theirs beside it.
    found = corners.prepare(top / "corners")
    with ThreadPoolExecutor(len(found)) as pool:
        filled = {name: pool.submit(train_run.fill_model, corner, corner.folder, byte_tb, 1)
                  for name, corner in found.items()}
        folders = {name: future.result()[0] for name, future in filled.items()}

    # CASES
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    count, failures = run_cases(byte_tb, eye_tb, folders, top)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # RESET TEST
    reset = icarus.simulate(reset_tb, top / "reset", {}, ("reset_unknown_bits",))

    print(f"case_cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"cases = {count}")
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {int(reset['reset_unknown_bits'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
