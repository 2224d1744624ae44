import dataclasses
import sys

import numpy

from lane import deck, measure, spice
from lane.run import finish_lane, trained_codes
from lane.stimulus import TIMING_SETTLE, stimulus

TIMING_FIRST = 640          # a busy stretch of the PRBS: 18 transitions after the settling time
TIMING_BITS = 48

REFERENCE_OPTIONS = ".options klu vntol=1e-4 abstol=1e-9 reltol=1e-4"
REFERENCE_STEP = 5e-12


def crossings(t, waves, name, level):
    late = t > TIMING_SETTLE
    return measure.crossing_times(t[late], waves[name][late], level, "both")


def worst_shift(lane_times, reference_times):
    """Largest distance from a reference crossing to the nearest lane crossing, with equal counts."""
    if lane_times.size != reference_times.size:
        raise measure.MeasureError(f"{lane_times.size} crossings against {reference_times.size} in the reference")
    return float(numpy.max(numpy.abs(lane_times - reference_times)))


def main():
    corner = spice.Corner.from_environment()
    codes, found, _, _ = trained_codes(corner)
    drive = stimulus(corner, TIMING_FIRST, TIMING_BITS)
    reference = dataclasses.replace(drive, step=REFERENCE_STEP)
    finish_lane([spice.start(deck.lane(corner, codes, drive), corner.folder / "step_lane", "lane"),
                 spice.start(deck.lane(corner, codes, reference, options=REFERENCE_OPTIONS),
                             corner.folder / "step_reference", "lane")])

    names = ["far_pad", "ctle_diff", "strobe_out"]
    levels = {"far_pad": found["vref_v"], "ctle_diff": 0.0, "strobe_out": 0.5 * corner.vdd}
    records = [measure.read_wrdata(corner.folder / folder / "lane.txt", names) for folder in ("step_lane", "step_reference")]
    figures = {f"step_error_{name}_ps": 1e12 * worst_shift(*(crossings(t, waves, name, levels[name]) for t, waves in records))
               for name in names}

    # The equaliser output where the even slicer decides
    edges = [measure.crossing_times(t[t > TIMING_SETTLE], waves["strobe_out"][t > TIMING_SETTLE], levels["strobe_out"], "rise")
             for t, waves in records]
    sampled = [measure.sample(t, waves["ctle_diff"], edge) for (t, waves), edge in zip(records, edges)]
    if sampled[0].size != sampled[1].size:
        raise measure.MeasureError("the two runs have different strobe edge counts")
    figures["step_error_sampled_mv"] = 1e3 * float(numpy.max(numpy.abs(sampled[0] - sampled[1])))
    figures["lane_step_ps"] = 1e12 * drive.step
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
