import os
import resource
import sys

from lane import spice
from lane.stimulus import SEEDS
from lane.prbs import prbs
from train import icarus, params, ron

ZQ_OHM = 240
FAULT_OHM = (120, 480)
PRBS_WORDS = 64
EYE_BITS = 1024
# Simulations at once in a fill. At CI's start the lanes, the train bench and the logic bench fill
# their models side by side, and two a fill keep that first wave near twice the core count.
FILL_JOBS = 2
ZQ_RESULTS = ("pu_code", "pd_code", "zq_out_of_range", "zq_fault", "zq_timeout", "failures")
FULL_RESULTS = ("pu_code", "pd_code", "zq_out_of_range", "zq_fault", "zq_timeout", "ron_pu_model_ohm", "ron_pd_model_ohm",
                "converged", "train_fail", "train_timeout", "vref_code", "delay_code", "training_time_us",
                "prbs_bits", "prbs_errors", "failures")


def byte_plusargs(folder, rzq, mode, expect):
    return {"params": folder, "rzq": rzq, "zq_extra_offset_mv": 0, "mode": mode, "strobe_shift_ps": 0,
            "divider_phases": "00000000", "start_delay_code": 0, "no_eye": 0, "expect": expect,
            "prbs_words": PRBS_WORDS}


def calibrate(program, model, work, rzq, expect):
    """ZQ calibration alone on the model, with the off-chip resistor RZQ."""
    return icarus.simulate(program, work / f"zq_{rzq}", byte_plusargs(model, rzq, "zq", expect), ZQ_RESULTS,
                           label="byte_tb")


def write_bits(path, count=EYE_BITS):
    streams = [prbs(15, count, SEEDS[name]) for name in ("dq", "neighbour_a", "neighbour_b")]
    path.write_text("".join(f"{a} {b} {c}\n" for a, b, c in zip(*streams)))


def read_margins(model):
    """Margins of the trained point from the timing budget, on the eye that eye_tb wrote in MODEL."""
    try:
        from model import budget
    except ImportError as error:
        raise spice.SimulationError(f"the timing budget (model/budget.py) can't be imported: {error}") from None
    if not hasattr(budget, "folder_budget"):
        raise spice.SimulationError("model/budget.py has no folder_budget, so the read margins can't be computed")
    try:
        result, supply_cost, _ = budget.folder_budget(model)
    except ValueError as error:
        raise spice.SimulationError(f"the timing budget failed: {error}") from None
    return result, supply_cost


def fill_model(corner, work, byte_tb, jobs):
    """Block simulations at the corner into WORK/model, with the step responses at the codes that ZQ
    calibration finds on the model. Returns the folder, the first pass's figures, the ZQ codes, the
    calibration's failure count and the CPU seconds of every simulation of the fill by label."""
    model = work / "model"
    first = params.write_parameters(corner, model, jobs=jobs)
    cpu = dict(first["cpu_seconds"])
    # A failed self-check leaves the codes usable, so the run goes on and converged reports it.
    found = calibrate(byte_tb, model, work, ZQ_OHM, "converge")
    if found["zq_out_of_range"] != 0 or found["zq_fault"] != 0 or found["zq_timeout"] != 0:
        raise spice.SimulationError(f"ZQ calibration at {ZQ_OHM} ohm found no codes on the model: {found}")
    codes = (int(found["pu_code"]), int(found["pd_code"]))

    # The step responses hang on the driver and termination codes, so they run again at the found ones.
    if codes != (first["pullup"], first["pulldown"]):
        again = params.rewrite_channel(corner, model, codes, jobs=jobs)
        cpu.update({f"again/{label}": seconds for label, seconds in again["cpu_seconds"].items()})
    return model, first, codes, int(found["failures"]), cpu


def train(corner, jobs):
    """ZQ calibration and read training on the model filled at CORNER, the resistor cases, the driver at
    the codes found and the read margins. Returns the figures of the train bench and the model folder."""
    work = corner.folder
    byte_tb = icarus.build("byte_tb", work / "icarus")
    eye_tb = icarus.build("eye_tb", work / "icarus")
    model, first, codes, zq_failures, fill_cpu = fill_model(corner, work, byte_tb, jobs)

    # TRAINING
    trained = icarus.simulate(byte_tb, model, byte_plusargs(model, ZQ_OHM, "full", "converge"), FULL_RESULTS)
    if (int(trained["pu_code"]), int(trained["pd_code"])) != codes:
        raise spice.SimulationError(f"bring-up found codes {trained['pu_code']:g}, {trained['pd_code']:g} "
                                    f"against {codes} from ZQ calibration alone")
    converged = int(trained["converged"] == 1 and trained["failures"] == 0 and zq_failures == 0)

    # RESISTOR OUT OF RANGE
    flagged = 0
    for rzq in FAULT_OHM:
        fault = calibrate(byte_tb, model, work, rzq, "zq_flag")
        flagged += int(fault["zq_out_of_range"] == 1 and fault["failures"] == 0)

    # DRIVER AT THE CODES
    ron_pu, ron_pd = ron.driver_impedance(corner, *codes)

    # READ MARGINS
    write_bits(model / "bits.txt")
    icarus.simulate(eye_tb, model, {"params": model, "vref_code": int(trained["vref_code"]),
                                    "delay_code": int(trained["delay_code"]), "bits_file": model / "bits.txt"},
                    ("sample_even_ps", "sample_odd_ps"))
    margins, supply_cost = read_margins(model)

    figures = {
        "ron_pu_ohm": ron_pu, "ron_pd_ohm": ron_pd, "converged": converged, "zq_faults_flagged": flagged,
        "margin_left_ui": margins.margin_left_ui, "margin_right_ui": margins.margin_right_ui,
        "aperture_ui": margins.aperture_ui, "receiver_duty_ui": margins.receiver_duty_ui,
        "training_time_us": trained["training_time_us"], "supply_cost_ui": supply_cost,
        "pu_code": codes[0], "pd_code": codes[1], "nearest_pu_code": first["nearest_pullup"],
        "nearest_pd_code": first["nearest_pulldown"], "vref_code": trained["vref_code"],
        "delay_code": trained["delay_code"], "prbs_bits": trained["prbs_bits"], "prbs_errors": trained["prbs_errors"],
        "model_failures": trained["failures"], "zq_model_failures": zq_failures,
        "ctle_vref_gain": params.read_values(model, corner.name)["ctle_vref_gain"],
        "fill_cpu_seconds": sum(fill_cpu.values()),
    }
    (work / "fill_cpu.txt").write_text("".join(f"{label} {seconds:.1f}\n" for label, seconds in sorted(fill_cpu.items())))
    return figures, model, eye_tb


def main():
    corner = spice.Corner.from_environment()
    figures, _, _ = train(corner, int(os.environ.get("TRAIN_JOBS", str(FILL_JOBS))))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = cpu.ru_utime + cpu.ru_stime
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    for line in (corner.folder / "fill_cpu.txt").read_text().splitlines():
        print(f"fill_cpu {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
