import math
import re
import resource
import sys

import numpy

from lane import deck, measure, spice
from lane.prbs import prbs

# Three runs a corner keep the lane's wall clock near that of one 216-bit run.
RUNS = {"tt": 3, "ss": 3, "ff": 3}
BITS_PER_RUN = {2: 312, 3: 216}
TIMING_FIRST = 640          # a busy stretch of the PRBS: 18 transitions after the settling time
TIMING_BITS = 48
TIMING_SETTLE = 12e-9       # data through the channel and strobe through the line at every corner
SETTLE = 32e-9              # strobe running, divider released and the first words flushed
RESET_RELEASE = 14e-9
DQS_DELAY = 0.0
SEEDS = {"dq": 1, "neighbour_a": 0x2A5, "neighbour_b": 0x5A3}
MAX_OFFSET_BITS = 64
DQ_PER_STROBE = 8
EYE_LATENCY_BITS = 48


def far_levels(corner, pullup, pulldown):
    """DC levels at the far pad for a one and a zero: near driver, channel, far termination."""
    pu_near, pd_near = deck.bus(pullup, 6, "vdd"), deck.bus(pulldown, 6, "vdd")
    lines = ["* far pad levels", spice.includes(corner, deck.PARENTS), f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}"]
    for name, data in (("one", "vdd"), ("zero", "0")):
        lines += [
            f"xnear_{name} {data} vdd 0 {pu_near} {pd_near} vref_{name} 0 0 0 0 np_{name} nn_{name} near_{name} vdd vddq 0 dq_io",
            f"xfar_{name} 0 0 vdd {pu_near} {pd_near} vref_{name} 0 0 0 0 fp_{name} fn_{name} far_{name} vdd vddq 0 dq_io",
            f"vref_{name} vref_{name} 0 {0.7 * corner.vddq}",
            f"xchannel_{name} a_{name} near_{name} b_{name} fa_{name} far_{name} fb_{name} channel_dq",
            f"ra_{name} a_{name} vddq 40", f"rb_{name} b_{name} vddq 40",
            f"rfa_{name} fa_{name} vddq 60", f"rfb_{name} fb_{name} vddq 60",
        ]
    lines += [".control", "set num_threads=1", "op", "echo $&v(far_one) $&v(far_zero) > levels.txt", ".endc", ".end"]
    spice.run("\n".join(lines), corner.folder / "levels", "levels")
    try:
        found = [float(value) for value in (corner.folder / "levels" / "levels.txt").read_text().split()]
    except (OSError, ValueError):
        found = []
    if len(found) != 2 or not found[0] > found[1] > 0:
        raise spice.SimulationError(f"the far pad levels are not a one above a zero: {found}")
    return found[0], found[1]


def start_delay_table(corner, supply_steps=False):
    """Run the delay bench's own deck at this corner for the delay of the strobe line against code,
    with or without its supply steps."""
    body = (spice.ROOT / "benches" / "delay.sp").read_text().split("\n", 1)[1]
    if ".csparam supply_steps=1" not in body:
        raise spice.SimulationError("the delay bench has no supply_steps switch")
    if not supply_steps:
        body = body.replace(".csparam supply_steps=1", ".csparam supply_steps=0")
    return spice.start("* delay against code\n" + spice.includes(corner) + "\n" + body, corner.folder / "delay", "delay")


def read_delay_table(corner):
    try:
        table = numpy.loadtxt(corner.folder / "delay" / "delay_table.txt", skiprows=1, max_rows=256, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the delay table is unreadable: {error}") from None
    if table.shape != (256, 3) or not numpy.all(numpy.isfinite(table)) or list(table[:, 0]) != list(range(256)):
        raise spice.SimulationError("the delay table does not hold codes 0 to 255 with two finite delays each")
    return 0.5 * (table[:, 1] + table[:, 2]) * 1e-12


def circular_phase(times, period):
    """Mean phase of event times within one period, in seconds."""
    angles = 2 * math.pi * (numpy.asarray(times) % period) / period
    mean = math.atan2(numpy.sin(angles).mean(), numpy.cos(angles).mean())
    return (mean % (2 * math.pi)) * period / (2 * math.pi)


def stimulus(corner, first, count):
    stream = prbs(15, first + count, SEEDS["dq"])[first:]
    neighbour_a = prbs(15, first + count + 16, SEEDS["neighbour_a"])[first:]
    neighbour_b = prbs(15, first + count + 16, SEEDS["neighbour_b"])[first:]
    stop = deck.CLOCK_START + deck.WORD_OFFSET + count * deck.UI + 14e-9
    return deck.Stimulus(list(stream), list(neighbour_a), list(neighbour_b), DQS_DELAY, RESET_RELEASE, stop)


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
