import re
import resource
import sys

import numpy

from lane import deck, measure, spice
from lane.prbs import prbs
from lane.stimulus import SEEDS, stimulus

# Three runs a corner keep the lane's wall clock near that of one 216-bit run.
RUNS = {"tt": 3, "ss": 3, "ff": 3}
BITS_PER_RUN = {2: 312, 3: 216}
SETTLE = 32e-9              # strobe running, divider released and the first words flushed
MAX_OFFSET_BITS = 64
DQ_PER_STROBE = 8
EYE_LATENCY_BITS = 48


def received_stream(t, waves):
    """Bits from the demultiplexer outputs at each rising word-clock edge, interleaved even and odd."""
    edges = measure.crossing_times(t, waves["wclk"], 0.5 * waves["wclk"].max(), "rise")
    edges = edges[(edges > SETTLE) & (edges < t[-1] - 1e-9)]
    stream = []
    for edge in edges:
        sampled = {name: measure.sample(t, waves[name], [edge])[0] for name in ("qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3")}
        high = 0.5 * waves["wclk"].max()
        for index in range(4):
            stream += [int(sampled[f"qe{index}"] > high), int(sampled[f"qo{index}"] > high)]
    return numpy.array(stream, dtype=numpy.uint8), edges


def measure_run(corner, folder, sent, vref_volts):
    t, waves = measure.read_wrdata(folder / "lane.txt", [*deck.RECORDED, *deck.SUPPLIES])
    received, _ = received_stream(t, waves)
    offset, errors = measure.align(sent, received, MAX_OFFSET_BITS)
    compared, errors = measure.compare(sent, received, offset)

    window = t >= SETTLE
    read = measure.eye(t[window], waves["ctle_diff"][window], deck.UI, 0.0, sent, max_latency=EYE_LATENCY_BITS)
    write = measure.eye(t[window], waves["far_pad"][window] - vref_volts, deck.UI, 0.0, sent, max_latency=EYE_LATENCY_BITS)

    # The strobe path serves the whole byte, so a DQ of the byte carries an eighth of it.
    bits = int((t[-1] - SETTLE) / deck.UI)
    energy = {}
    for group in ("data", "strobe"):
        names = [name for name in deck.SUPPLIES if (name in deck.STROBE_SUPPLIES) == (group == "strobe")]
        supplies = {name: (corner.vddq if "vddq" in name else corner.vdd, waves[name]) for name in names}
        energy[group] = measure.energy_per_bit(t, supplies, SETTLE, SETTLE + bits * deck.UI, bits)
    return {"compared": compared, "errors": errors, "offset": offset, "read": read, "write": write,
            "energy": energy["data"] + energy["strobe"], "energy_byte": energy["data"] + energy["strobe"] / DQ_PER_STROBE}


def trained_codes(corner, jobs=3):
    """Codes that the logic found on the model filled at this corner: the train bench's own run."""
    from train import params, run as train_run

    figures, model, eye_tb = train_run.train(corner, jobs)
    ladder = {int(code): volts for code, volts in params.read_table(model, "vref", corner.name)}
    found = deck.Codes(int(figures["pu_code"]), int(figures["pd_code"]), int(figures["vref_code"]),
                       int(figures["delay_code"]))
    return found, {**figures, "vref_v": ladder[found.vref]}, model, eye_tb


def model_eye(corner, model, eye_tb, lane_codes, count):
    """Read eye at the equaliser output of the model, at the lane's codes, over the lane's own streams."""
    from train import icarus, run as train_run

    folder = corner.folder / "model_eye"
    folder.mkdir(parents=True, exist_ok=True)
    train_run.write_bits(folder / "bits.txt", count)
    icarus.simulate(eye_tb, folder, {"params": model, "vref_code": lane_codes.vref, "delay_code": lane_codes.delay,
                                     "bits_file": folder / "bits.txt"}, ("sample_even_ps", "sample_odd_ps"))
    try:
        table = numpy.loadtxt(folder / "eye.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the model's eye record is unreadable: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 100 or not numpy.all(numpy.isfinite(table)):
        raise spice.SimulationError("the model's eye record is not rows of time and level")
    sent = prbs(15, count, SEEDS["dq"])
    return measure.eye(1e-12 * table[:, 0], 1e-3 * table[:, 1], deck.UI, 0.0, sent, max_latency=EYE_LATENCY_BITS)


def finish_lane(jobs):
    """Collect lane runs. At ff and -40 C a lane's operating point can fail every stepping method, as
    leakage leaves dynamic nodes without a DC path; such a run is started again with 1 Tohm to ground
    at every node."""
    retries = []
    for job in jobs:
        try:
            spice.finish(job)
        except spice.SimulationError as error:
            if "op failed" not in str(error):
                raise
            deck_path = job[1].with_suffix(".sp")
            text = re.sub(r"(?m)^(\.options .*)$", r"\1 rshunt=1e12", deck_path.read_text(), count=1)
            retries.append(spice.start(text, deck_path.parent, deck_path.stem))
    for job in retries:
        spice.finish(job)


def main():
    corner = spice.Corner.from_environment()
    lane_codes, found, model, eye_tb = trained_codes(corner)

    # LANE RUNS
    runs = RUNS.get(corner.name, 2)
    jobs, sent = [], []
    for part in range(runs):
        drive = stimulus(corner, part * BITS_PER_RUN[runs], BITS_PER_RUN[runs])
        sent.append(numpy.array(drive.bits, dtype=numpy.uint8))
        jobs.append(spice.start(deck.lane(corner, lane_codes, drive), corner.folder / f"lane{part}", "lane"))
    finish_lane(jobs)
    results = [measure_run(corner, corner.folder / f"lane{part}", sent[part], found["vref_v"]) for part in range(runs)]

    # MODEL AGAINST TRANSISTORS
    width = min(result["read"].width_ui for result in results)
    modelled = model_eye(corner, model, eye_tb, lane_codes, runs * BITS_PER_RUN[runs])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = {
        **found,
        **{f"received_offset_bits_{part}": result["offset"] for part, result in enumerate(results)},
        "bits_compared": sum(result["compared"] for result in results),
        "bit_errors": sum(result["errors"] for result in results),
        "read_eye_width_ui": width,
        "read_eye_height_mv": 1e3 * min(result["read"].height for result in results),
        "model_read_eye_width_ui": modelled.width_ui,
        "model_read_eye_height_mv": 1e3 * modelled.height,
        "read_eye_width_error_pct": 100 * abs(modelled.width_ui - width) / width,
        "write_eye_height_mv": 1e3 * min(result["write"].height for result in results),
        "energy_pj_per_bit": 1e12 * sum(result["energy"] for result in results) / len(results),
        "energy_byte_pj_per_bit": 1e12 * sum(result["energy_byte"] for result in results) / len(results),
        "cpu_seconds": cpu,
        "cpu_seconds_per_bit": cpu / sum(result["compared"] for result in results),
    }
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
