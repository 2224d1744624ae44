import dataclasses
import re
import resource
import sys
import time

import numpy

from lane import deck, measure, spice
from lane.prbs import prbs
from lane.stimulus import SEEDS, stimulus

# Three runs a corner keep the lane's wall clock near that of one run. Each run starts cold, so it
# repeats the last SETTLE_BITS + TAIL_BITS sent bits of the run before it and compares its own slots
# from SETTLE_BITS on. TAIL_BITS are sent after a run's last compared slot, so that slot's eye closes on
# the true next bit and not on the word that the serializer repeats once the stream ends.
RUNS = 3
FIRST_SLOT = 52             # first compared slot of the stream
STRIDE = 168
SETTLE_BITS = 52
SETTLE = SETTLE_BITS * deck.UI
TAIL_BITS = 4
BITS_PER_RUN = SETTLE_BITS + STRIDE + TAIL_BITS
MAX_OFFSET_BITS = 64
DQ_PER_STROBE = 8
EYE_LATENCY_BITS = 48
MODEL_TAIL_BITS = 48        # held past the last slot, so the model's record covers the eye's latency
WRITE_TAIL_BITS = 24        # held past the last sent bit to the end of the write model's run

# The strobe path is the last part of a cold run to settle. On the extracted line at ss (code 213) its
# strobe_out edges were 1.2 ps from those of the run before it, at the same stream time, 38 slots after
# the strobe starts, and 0.4 ps at 44. Each later run is held to the run before it over the last word
# before its first compared slot.
SETTLED_SLOTS = 8
SETTLED_SHIFT = 1e-12
SETTLED_CHANGE = 3e-3

# The word clock edge that carries the last compared bits comes about 6 ns after the last sent bit at ss
# and ff, so a run stops 10 ns after that bit and not 14 ns as the timing decks do.
RUN_TAIL = 10e-9


def run_starts(runs=RUNS):
    return [FIRST_SLOT - SETTLE_BITS + part * STRIDE for part in range(runs)]


def sent_bits(runs=RUNS):
    """The DQ's PRBS from slot 0 to the last slot that a run of the corner sends."""
    return numpy.array(prbs(15, run_starts(runs)[-1] + BITS_PER_RUN, SEEDS["dq"]), dtype=numpy.uint8)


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


def strobe_phases(t, waves, level, first, stop):
    """Rising crossings of strobe_out and strobe_outb over the compared slots, after the bit reference grid."""
    window = (t > deck.CLOCK_START + first * deck.UI) & (t < deck.CLOCK_START + stop * deck.UI)
    return [measure.crossing_times(t[window], waves[name][window], level, "rise") - deck.CLOCK_START
            for name in ("strobe_out", "strobe_outb")]


def measure_run(corner, folder, sent, vref_volts):
    """Bits, eye records and slicer instants of one run whose sent bits are SENT."""
    t, waves = measure.read_wrdata(folder / "lane.txt", [*deck.RECORDED, *deck.SUPPLIES])
    received, _ = received_stream(t, waves)
    offset, _ = measure.align(sent, received, MAX_OFFSET_BITS)
    first, stop = SETTLE_BITS, sent.size - TAIL_BITS
    compared, errors = measure.compare_slots(sent, received, offset, first, stop)

    # Every run's first bit is at CLOCK_START, so all runs share one phase.
    read = measure.Record(t, waves["ctle_diff"], deck.CLOCK_START, sent, first, stop)
    write = measure.Record(t, waves["far_pad"] - vref_volts, deck.CLOCK_START, sent, first, stop)
    strobe = strobe_phases(t, waves, 0.5 * corner.vdd, first, stop)
    return {"t": t, "waves": waves, "compared": compared, "errors": errors, "offset": offset, "read": read,
            "write": write, "strobe": strobe}


def settling(corner, earlier, later, stride=STRIDE):
    """Largest shift of LATER's strobe_out rising crossings over the last SETTLED_SLOTS slots before its
    first compared slot from EARLIER's at the same stream time, STRIDE slots later in EARLIER's record,
    and the largest change of the equaliser output sampled at those crossings."""
    level = 0.5 * corner.vdd
    shift = stride * deck.UI
    start = deck.CLOCK_START + (SETTLE_BITS - SETTLED_SLOTS) * deck.UI
    stop = deck.CLOCK_START + SETTLE_BITS * deck.UI
    late = measure.crossing_times(later["t"], later["waves"]["strobe_out"], level, "rise")
    late = late[(late >= start) & (late < stop)]
    early = measure.crossing_times(earlier["t"], earlier["waves"]["strobe_out"], level, "rise") - shift
    if late.size < SETTLED_SLOTS // 4 or early.size == 0:
        raise measure.MeasureError(f"strobe_out has {late.size} rising crossings before the first compared slot")
    matched = early[numpy.abs(early[None, :] - late[:, None]).argmin(axis=1)]
    if numpy.any(numpy.abs(matched - late) > deck.UI / 2):
        raise measure.MeasureError("a strobe_out crossing of the later run has none in the run before it")
    sampled = [measure.sample(later["t"], later["waves"]["ctle_diff"], late),
               measure.sample(earlier["t"], earlier["waves"]["ctle_diff"], matched + shift)]
    return float(numpy.max(numpy.abs(late - matched))), float(numpy.max(numpy.abs(sampled[0] - sampled[1])))


def run_energy(corner, result, delay_ui):
    """Energy of each compared slot, taken between the far pad's bit boundaries (DELAY_UI after the bit
    reference times): the data path's and the strobe path's."""
    read, t, waves = result["read"], result["t"], result["waves"]
    start = deck.CLOCK_START + (read.first + delay_ui) * deck.UI
    energies = {}
    for group in ("data", "strobe"):
        names = [name for name in deck.SUPPLIES if (name in deck.STROBE_SUPPLIES) == (group == "strobe")]
        supplies = {name: (corner.vddq if "vddq" in name else corner.vdd, waves[name]) for name in names}
        energies[group] = measure.slot_energies(t, supplies, start, deck.UI, read.stop - read.first)
    return energies


def transistor_margins(model, results, runs=RUNS):
    """The budget's margins on the lane's own equaliser output at its own slicer instants, over the
    compared slots of every run, with the model folder's slicer offset and Vref ladder."""
    from model import budget

    values = budget.read_values(model / "values.txt")
    ladder = budget.read_rows(model / "vref.txt", 2, block="vref", rows=budget.VREF_CODES)
    period_ps = 2e12 * deck.UI
    phases = [1e12 * measure.circular_phase(numpy.concatenate([result["strobe"][side] for result in results]),
                                            2 * deck.UI) for side in (0, 1)]
    records = []
    for start, result in zip(run_starts(runs), results):
        read = result["read"]
        t_ps = 1e12 * (result["t"] - read.t_start + start * deck.UI)
        records.append((t_ps, 1e3 * read.v, numpy.arange(start + read.first, start + read.stop)))
    found = budget.union_margins(records, sent_bits(runs), phases, values, ladder)
    decided = sum(slicer.decided for slicer in found.slicers)
    expected = sum(record[2].size for record in records)
    parities = {(int(slicer.phase_ps // (1e12 * deck.UI)) - slicer.latency_ui) % 2 for slicer in found.slicers}
    if decided != expected or len(parities) != 2:
        raise measure.MeasureError(f"the two slicers decide {decided} bits of the {expected} compared, "
                                   f"of {len(parities)} parities")
    return found, [phase % period_ps for phase in phases]


def trained_codes(corner, jobs=None):
    """Codes that the logic found on the model filled at this corner: the train bench's own run."""
    from train import params, run as train_run

    figures, model, eye_tb = train_run.train(corner, train_run.FILL_JOBS if jobs is None else jobs)
    ladder = {int(code): volts for code, volts in params.read_table(model, "vref", corner.name)}
    found = deck.Codes(int(figures["pu_code"]), int(figures["pd_code"]), int(figures["vref_code"]),
                       int(figures["delay_code"]))
    return found, {**figures, "vref_v": ladder[found.vref]}, model, eye_tb


def model_eye(corner, model, eye_tb, lane_codes, runs=RUNS):
    """Read eye of the model at the lane's codes over exactly the slots that the lane compares, and the
    budget's margins there. The DQ then repeats its last word as the lane's serializer does."""
    from model import budget
    from train import icarus

    folder = corner.folder / "model_eye"
    folder.mkdir(parents=True, exist_ok=True)
    sent = sent_bits(runs)
    stream = numpy.concatenate([sent, numpy.tile(sent[-8:], MODEL_TAIL_BITS // 8)])
    neighbours = [prbs(15, stream.size, SEEDS[name]) for name in ("neighbour_a", "neighbour_b")]
    (folder / "bits.txt").write_text("".join(f"{a} {b} {c}\n" for a, b, c in zip(stream, *neighbours)))
    printed = icarus.simulate(eye_tb, folder, {"params": model, "vref_code": lane_codes.vref,
                                               "delay_code": lane_codes.delay, "bits_file": folder / "bits.txt"},
                              ("sample_even_ps", "sample_odd_ps"))
    try:
        table = numpy.loadtxt(folder / "eye.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the model's eye record is unreadable: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 100 or not numpy.all(numpy.isfinite(table)):
        raise spice.SimulationError("the model's eye record is not rows of time and level")

    first, stop = FIRST_SLOT, sent.size - TAIL_BITS
    found = measure.union_eye([measure.Record(1e-12 * table[:, 0], 1e-3 * table[:, 1], 0.0, sent, first, stop)],
                              deck.UI, max_latency=EYE_LATENCY_BITS)
    phases = [printed["sample_even_ps"], printed["sample_odd_ps"]]
    values = budget.read_values(model / "values.txt")
    ladder = budget.read_rows(model / "vref.txt", 2, block="vref", rows=budget.VREF_CODES)
    margins = budget.union_margins([(table[:, 0], table[:, 1], numpy.arange(first, stop))], sent, phases, values,
                                   ladder)
    return found, margins, phases


def model_write_eye(corner, model, vref_volts, runs=RUNS):
    """Far-pad eye of the model with its driver rebuilt from the corner's IBIS column, over exactly the
    slots that the lane compares and against the same vref. The DQ then repeats its last word as the
    lane's serializer does."""
    from model import write_path
    from train import params

    sent = sent_bits(runs)
    stream = numpy.concatenate([sent, numpy.tile(sent[-8:], WRITE_TAIL_BITS // 8)])
    neighbours = [prbs(15, stream.size, SEEDS[name]) for name in ("neighbour_a", "neighbour_b")]
    stop = deck.CLOCK_START + deck.WORD_OFFSET + sent.size * deck.UI + RUN_TAIL
    launch = 1e-12 * params.read_values(model, corner.name)["dq_launch_ps"]
    t, far_pad, _ = write_path.far_pad(corner.name, corner.vddq, launch, stream, neighbours, stop,
                                       corner.folder / "model_write")
    record = measure.Record(t, far_pad - vref_volts, deck.CLOCK_START, sent, FIRST_SLOT, sent.size - TAIL_BITS)
    return measure.union_eye([record], deck.UI, max_latency=EYE_LATENCY_BITS)


def write_comparison(corner, model, vref_volts, transistor_mv, runs=RUNS):
    """The model's write eye height against the transistors' TRANSISTOR_MV, and the CPU it took."""
    from model import write_path

    if transistor_mv <= 0:
        raise measure.MeasureError(f"the transistors' write eye is closed ({transistor_mv:.1f} mV), so the "
                                   "model has no height to match")
    started = write_path.cpu_seconds()
    modelled = model_write_eye(corner, model, vref_volts, runs)
    difference = 100 * (1e3 * modelled.height - transistor_mv) / transistor_mv
    return {"model_write_eye_height_mv": 1e3 * modelled.height, "write_eye_height_error_pct": abs(difference),
            "write_eye_height_model_minus_transistors_pct": difference,
            "model_write_cpu_seconds": write_path.cpu_seconds() - started}


def signed_offset_ps(model_ps, transistor_ps):
    """MODEL_PS - TRANSISTOR_PS within one strobe period, from -1 UI up to 1 UI."""
    period = 2e12 * deck.UI
    return (model_ps - transistor_ps + period / 2) % period - period / 2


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


def start_runs(corner, lane_codes, launch, runs=RUNS):
    """The lane's runs. The byte's other DQs launch with this one, so the neighbours' sources step at the
    DQ's launch time LAUNCH after each bit's reference time."""
    jobs = []
    for part, first in enumerate(run_starts(runs)):
        drive = dataclasses.replace(stimulus(corner, first, BITS_PER_RUN, RUN_TAIL), neighbour_delay=launch)
        jobs.append(spice.start(deck.lane(corner, lane_codes, drive), corner.folder / f"lane{part}", "lane"))
    return jobs


def lane_results(corner, vref_volts, runs=RUNS):
    sent = sent_bits(runs)
    return [measure_run(corner, corner.folder / f"lane{part}", sent[first:first + BITS_PER_RUN], vref_volts)
            for part, first in enumerate(run_starts(runs))]


def lane_figures(corner, lane_codes, found, model, eye_tb, runs=RUNS):
    results = lane_results(corner, found["vref_v"], runs)

    # SETTLING
    if len(results) < 2:
        raise measure.MeasureError("the settling check needs two runs")
    strobe_shift, sampled_change = numpy.max([settling(corner, earlier, later)
                                              for earlier, later in zip(results, results[1:])], axis=0)
    if strobe_shift > SETTLED_SHIFT or sampled_change > SETTLED_CHANGE:
        raise measure.MeasureError(f"a run had not settled by its first compared slot: strobe_out "
                                   f"{1e12 * strobe_shift:.2f} ps and the sampled equaliser output "
                                   f"{1e3 * sampled_change:.2f} mV from the run before it")

    # UNION EYES
    read = measure.union_eye([result["read"] for result in results], deck.UI, max_latency=EYE_LATENCY_BITS)
    write = measure.union_eye([result["write"] for result in results], deck.UI, max_latency=EYE_LATENCY_BITS)

    # ENERGY
    # The termination draws current on a zero alone, and the compared slots hold more zeros than ones, so the
    # slot energies of ones and of zeros are weighted equally, as a stream of half ones would.
    # The strobe path serves the whole byte, so a DQ of the byte carries an eighth of it.
    delay_ui = write.latency + write.phase_ui - 0.5
    energies = [run_energy(corner, result, delay_ui) for result in results]
    labels = numpy.concatenate([result["read"].bits[result["read"].first:result["read"].stop] for result in results])
    data, strobe = (numpy.concatenate([energy[group] for energy in energies]) for group in ("data", "strobe"))

    # MODEL AGAINST TRANSISTORS
    margins, phases = transistor_margins(model, results, runs)
    modelled, model_margins, model_phases = model_eye(corner, model, eye_tb, lane_codes, runs)

    return {
        **found,
        **{f"received_offset_bits_{part}": result["offset"] for part, result in enumerate(results)},
        "settle_strobe_ps": 1e12 * strobe_shift,
        "settle_sampled_mv": 1e3 * sampled_change,
        "bits_compared": sum(result["compared"] for result in results),
        "bit_errors": sum(result["errors"] for result in results),
        "read_eye_width_ui": read.width_ui,
        "read_eye_height_mv": 1e3 * read.height,
        "model_read_eye_width_ui": modelled.width_ui,
        "model_read_eye_height_mv": 1e3 * modelled.height,
        "read_eye_width_error_pct": 100 * abs(modelled.width_ui - read.width_ui) / read.width_ui,
        "read_eye_width_model_minus_transistors_pct": 100 * (modelled.width_ui - read.width_ui) / read.width_ui,
        "write_eye_height_mv": 1e3 * write.height,
        "transistor_margin_left_ui": margins.margin_left_ui,
        "transistor_margin_right_ui": margins.margin_right_ui,
        "model_margin_left_ui": model_margins.margin_left_ui,
        "model_margin_right_ui": model_margins.margin_right_ui,
        "aperture_ui": margins.aperture_ui,
        "receiver_duty_ui": margins.receiver_duty_ui,
        "transistor_sample_even_ps": phases[0],
        "transistor_sample_odd_ps": phases[1],
        "model_sample_offset_even_ps": signed_offset_ps(model_phases[0], phases[0]),
        "model_sample_offset_odd_ps": signed_offset_ps(model_phases[1], phases[1]),
        "energy_pj_per_bit": 1e12 * measure.balanced_energy_per_bit(data + strobe, labels),
        "energy_byte_pj_per_bit": 1e12 * measure.balanced_energy_per_bit(data + strobe / DQ_PER_STROBE, labels),
        "zeros_pct": 100 * (1 - labels.mean()),
    }


def margin_agreement(figures):
    """The model's margins against the transistors', each side."""
    found = {}
    for side in ("left", "right"):
        difference = figures[f"model_margin_{side}_ui"] - figures[f"transistor_margin_{side}_ui"]
        found[f"margin_model_minus_transistors_{side}_ui"] = difference
        found[f"margin_agreement_{side}_ui"] = abs(difference)
    return found


def main():
    from model import write_path
    from train import params

    corner = spice.Corner.from_environment()
    # The IBIS file is read before the fill, so that a missing or garbled file stops the lane at once.
    write_path.corner_pins(corner.name, corner.vddq)
    lane_codes, found, model, eye_tb = trained_codes(corner)
    launch = 1e-12 * params.read_values(model, corner.name)["dq_launch_ps"]

    # LANE RUNS
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime, time.monotonic()
    finish_lane(start_runs(corner, lane_codes, launch))
    runs_cpu, runs_wall = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, time.monotonic() - started
    figures = lane_figures(corner, lane_codes, found, model, eye_tb)
    figures.update(margin_agreement(figures))
    figures.update(write_comparison(corner, model, found["vref_v"], figures["write_eye_height_mv"]))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["cpu_seconds"] = cpu
    figures["runs_cpu_seconds"] = runs_cpu
    figures["runs_wall_seconds"] = runs_wall
    figures["cpu_seconds_per_bit"] = cpu / figures["bits_compared"]
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
