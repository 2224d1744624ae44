import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from lane import deck, measure  # noqa: E402
from lane.run import BITS_PER_RUN, EYE_LATENCY_BITS, SETTLE_BITS, TAIL_BITS, run_starts, sent_bits  # noqa: E402

IMAGES = Path(__file__).resolve().parent.parent / "doc" / "img"


def read_eye(folder, corner):
    """Eye diagram of the equaliser output over the compared slots of every run, two UI wide, folded on the
    centre of the eye that the runs make together."""
    sent = sent_bits()
    records = []
    for part, first in enumerate(run_starts()):
        t, waves = measure.read_wrdata(folder / f"lane{part}" / "lane.txt", ["ctle_diff"])
        records.append(measure.Record(t, waves["ctle_diff"], deck.CLOCK_START, sent[first:first + BITS_PER_RUN],
                                      SETTLE_BITS, BITS_PER_RUN - TAIL_BITS))
    found = measure.union_eye(records, deck.UI, max_latency=EYE_LATENCY_BITS)
    centre = (found.latency + found.phase_ui) * deck.UI

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for record in records:
        grid = numpy.arange(record.t_start + record.first * deck.UI + centre - deck.UI / 2,
                            record.t_start + record.stop * deck.UI + centre - deck.UI / 2, 2e-12)
        volts = measure.sample(record.t, record.v, grid)
        phase = (grid - record.t_start - centre + deck.UI) % (2 * deck.UI)
        axes.plot(1e12 * phase, 1e3 * volts, ",", color="tab:blue", alpha=0.4)
    axes.axvline(1e12 * deck.UI, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time within two UI (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Read eye at the equaliser output, {corner}, schematic with the extracted strobe line, {len(records)} runs", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / f"read_eye_{corner}.png")
    return found


def delay_curve(folder, corner):
    table = numpy.loadtxt(folder / "delay_table.txt", skiprows=1, max_rows=256, ndmin=2)
    delay = 0.5 * (table[:, 1] + table[:, 2])
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(table[:, 0], delay - delay[0], color="tab:blue")
    top.set_ylabel("added delay (ps)")
    top.set_title(f"Strobe delay line against code, {corner}, extracted layout")
    bottom.plot(table[1:, 0], numpy.diff(table[:, 1]), label="rising edge", color="tab:green")
    bottom.plot(table[1:, 0], numpy.diff(table[:, 2]), label="falling edge", color="tab:red")
    bottom.axhline(15, color="black", linestyle=":", label="step limit")
    bottom.set_ylabel("step (ps)")
    bottom.set_xlabel("code")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / f"delay_code_{corner}.png")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m lane.plots LANE_RUN_FOLDER CORNER DELAY_RUN_FOLDER")
    folder, corner, delay_folder = Path(arguments[0]), arguments[1], Path(arguments[2])
    read_eye(folder, corner)
    delay_curve(delay_folder, corner)


if __name__ == "__main__":
    main(sys.argv[1:])
