import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from lane.measure import MeasureError, as_array, as_bits, as_number, as_time

BER_TARGET = 1e-12
RANDOM_JITTER_PS = 4.0  # rms
DQ_SKEW_PS = 25.0  # either way across the byte
APERTURE_PS = 15.0  # slicer aperture and setup spread
RECEIVER_DUTY_PS = 5.0  # half the strobe receiver's duty-cycle distortion
SUPPLY_STEP = 0.01  # of VDD, between trainings
VREF_CODES = 64
DELAY_CODES = 256
LATENCY_UI_MAX = 32  # furthest bit behind a slicer instant that the search tries
BATHTUB_FLOOR = 1e-30

VALUE_KEYS = (
    "vdd", "vddq", "ui_ps", "vhalf_v", "zq_offset_mv", "slicer_offset_mv", "slicer_offset_3sigma_mv",
    "ctle_zero_mv", "vref_step_v", "ctle_vref_gain", "strobe_rise_ps", "strobe_riseb_ps", "dq_launch_ps",
    "strobe_supply_ps_per_mv_code0", "strobe_supply_ps_per_mv_code255", "vref_step_mv",
)


class BudgetError(MeasureError):
    pass


@dataclass(frozen=True)
class SlicerEye:
    phase_ps: float  # slicer instant after a bit reference time
    latency_ui: int  # bits between the decided bit's reference time and the instant
    left_ps: float  # opening before the instant, worse of the two thresholds
    right_ps: float
    margin_left_ui: float
    margin_right_ui: float
    bathtub_phase_ps: np.ndarray
    bathtub_ber: np.ndarray
    decided: int = 0  # bits behind the opening


@dataclass(frozen=True)
class Budget:
    ui_ps: float
    margin_left_ui: float
    margin_right_ui: float
    aperture_ui: float  # taken from each side, as is receiver_duty_ui
    receiver_duty_ui: float
    threshold_mv: float  # nominal slicer threshold at ctle_diff
    threshold_shift_mv: float  # applied both ways around it
    vref_error_mv: float  # at ctle_diff
    slicers: tuple


def q_factor(ber=BER_TARGET):
    return float(norm.isf(ber))


# INPUT CHECKS

def value(values, key):
    if key not in values:
        raise BudgetError(f"values hold no {key}")
    return as_number(values[key], key)


def vref_error_mv(values, vref_table):
    """Half the largest step of the ladder, carried to ctle_diff through the equaliser's vref gain."""
    table = np.asarray(vref_table, dtype=float)
    if table.shape != (VREF_CODES, 2) or not np.all(np.isfinite(table)):
        raise BudgetError(f"vref table must hold {VREF_CODES} finite rows of code and volts")
    if not np.array_equal(table[:, 0], np.arange(VREF_CODES)):
        raise BudgetError(f"vref table codes are not 0 to {VREF_CODES - 1} in order")
    steps = np.diff(table[:, 1])
    if np.any(steps <= 0):
        raise BudgetError(f"vref table does not rise at code {np.flatnonzero(steps <= 0)[0] + 1}")
    return 0.5 * 1000 * steps.max() * abs(value(values, "ctle_vref_gain"))


def slicer_phases(sample_phases_ps, ui_ps):
    phases = as_array(np.atleast_1d(sample_phases_ps), "sample phases")
    outside = (phases < 0) | (phases >= 2 * ui_ps)
    if outside.any():
        raise BudgetError(f"sample phase {phases[outside][0]:g} ps is outside [0, {2 * ui_ps:g}) ps")
    return phases


# EYE AROUND ONE SLICER
# A record is (t, y, slots): a waveform in ps on the bits' own time axis (bit k's reference time at
# k UI) and the slots of the bits that it decides. Several records make one eye over all their slots.

def decided_bits(bits, parity):
    index = np.arange(parity, bits.size, 2)
    return index, bits[index]


def inner_levels(t, y, index, levels, offsets_ps, ui_ps):
    """Lowest level of the ones and highest of the zeros at each offset after the bits' reference times."""
    return union_levels([(t, y, index)], levels, offsets_ps, ui_ps)


def union_levels(chosen, levels, offsets_ps, ui_ps):
    waves = np.concatenate([np.interp(index[None, :] * ui_ps + offsets_ps[:, None], t, y) for t, y, index in chosen],
                           axis=1)
    ones = levels == 1
    return waves[:, ones].min(axis=1), waves[:, ~ones].max(axis=1)


def usable(index, offset_ps, window_ps, t, ui_ps):
    start = index * ui_ps + offset_ps
    return (start - window_ps >= t[0]) & (start + window_ps <= t[-1])


def edge(offsets, opening, centre, step):
    """Distance from the centre to where the opening first falls to zero, interpolated."""
    closed = np.flatnonzero(opening[centre::step] <= 0)
    if closed.size == 0:
        raise BudgetError("the eye does not close within one UI of the slicer instant")
    outside = centre + step * closed[0]
    inside = outside - step
    fraction = opening[inside] / (opening[inside] - opening[outside])
    crossing = offsets[inside] + fraction * (offsets[outside] - offsets[inside])
    return abs(crossing - offsets[centre])


def union_slicer_eye(records, bits, phase_ps, thresholds_mv, nominal_mv, ui_ps, grid_ps):
    window = ui_ps + 2 * grid_ps

    # Decided bit
    # The slicer decides the bit that gives the widest vertical opening at its own instant.
    best = None
    for latency in range(LATENCY_UI_MAX + 1):
        offset = phase_ps % ui_ps + latency * ui_ps
        parity = (int(phase_ps // ui_ps) - latency) % 2
        chosen = []
        for t, y, slots in records:
            index = slots[slots % 2 == parity]
            chosen.append((t, y, index[usable(index, offset, window, t, ui_ps)]))
        levels = bits[np.concatenate([index for _, _, index in chosen])]
        if levels.size == 0 or np.all(levels == levels[0]):
            continue
        low, high = union_levels(chosen, levels, np.array([offset]), ui_ps)
        opening = min(low[0] - nominal_mv, nominal_mv - high[0])
        if best is None or opening > best[0]:
            best = (opening, latency, offset, chosen, levels)
    if best is None:
        raise BudgetError(f"the slicer at {phase_ps:g} ps finds no bits of both values a UI inside the record")
    _, latency, offset, chosen, levels = best

    # Edges at each threshold
    count = int(np.ceil(window / grid_ps))
    offsets = offset + grid_ps * np.arange(-count, count + 1)
    low, high = union_levels(chosen, levels, offsets, ui_ps)
    lefts, rights = [], []
    for threshold in thresholds_mv:
        opening = np.minimum(low - threshold, threshold - high)
        if opening[count] <= 0:
            lefts.append(0.0)
            rights.append(0.0)
            continue
        lefts.append(edge(offsets, opening, count, -1))
        rights.append(edge(offsets, opening, count, 1))
    return latency, min(lefts), min(rights), offsets - offset, levels.size


def slicer_eye(t, y, bits, phase_ps, thresholds_mv, nominal_mv, ui_ps, grid_ps):
    records = [(t, y, np.arange(bits.size))]
    return union_slicer_eye(records, bits, phase_ps, thresholds_mv, nominal_mv, ui_ps, grid_ps)[:4]


# MARGINS

# Neither the model nor the lane has a slicer aperture or the receiver's mismatch, so the read budget's
# figures for both are taken from every side as fixed losses, like the DQ skew.
FIXED_LOSS_PS = DQ_SKEW_PS + APERTURE_PS + RECEIVER_DUTY_PS


def margin_ui(opening_ps, ui_ps):
    return (opening_ps - FIXED_LOSS_PS - q_factor() * RANDOM_JITTER_PS) / ui_ps


def bathtub(relative_ps, left_ps, right_ps):
    early = norm.sf((relative_ps + left_ps - FIXED_LOSS_PS) / RANDOM_JITTER_PS)
    late = norm.sf((right_ps - FIXED_LOSS_PS - relative_ps) / RANDOM_JITTER_PS)
    return np.clip(early + late, BATHTUB_FLOOR, 0.5)


def margins(eye_t_ps, eye_y_mv, bits, sample_phases_ps, values, vref_table):
    bits = as_bits(bits, "bits")
    return union_margins([(eye_t_ps, eye_y_mv, np.arange(bits.size))], bits, sample_phases_ps, values, vref_table)


def union_margins(records, bits, sample_phases_ps, values, vref_table):
    """Margins of both slicers over the slots of every record, each record given as (t_ps, y_mv, slots)."""
    bits = as_bits(bits, "bits")
    if np.all(bits == bits[0]):
        raise BudgetError("the bits sent are all one value")
    if not records:
        raise BudgetError("no records given")
    checked = []
    for t, y, slots in records:
        t = as_time(t)
        y = as_array(y, "eye waveform", t.size)
        slots = np.asarray(slots)
        if slots.ndim != 1 or slots.size == 0 or not np.issubdtype(slots.dtype, np.integer):
            raise BudgetError("the slots of a record must be a non-empty array of bit indices")
        if slots.min() < 0 or slots.max() >= bits.size:
            raise BudgetError(f"slots {slots.min()} to {slots.max()} lie outside the {bits.size} bits")
        checked.append((t, y, slots))
    ui_ps = value(values, "ui_ps")
    if ui_ps <= 0:
        raise BudgetError(f"ui_ps is {ui_ps:g}")
    phases = slicer_phases(sample_phases_ps, ui_ps)
    grid_ps = float(np.median(np.concatenate([np.diff(t) for t, _, _ in checked])))

    # Slicer threshold
    # The 3-sigma offset and half a Vref step apply both ways, because the shared Vref is trained
    # on the byte while each DQ's slicer has its own offset.
    vref_error = vref_error_mv(values, vref_table)
    shift = value(values, "slicer_offset_3sigma_mv") + vref_error
    if shift < 0:
        raise BudgetError(f"threshold shift is negative ({shift:g} mV)")
    nominal = value(values, "slicer_offset_mv")
    thresholds = (nominal - shift, nominal + shift)

    slicers = []
    for phase in phases:
        latency, left, right, relative, decided = union_slicer_eye(checked, bits, phase, thresholds, nominal, ui_ps,
                                                                   grid_ps)
        slicers.append(SlicerEye(
            phase_ps=float(phase), latency_ui=latency, left_ps=left, right_ps=right,
            margin_left_ui=margin_ui(left, ui_ps), margin_right_ui=margin_ui(right, ui_ps),
            bathtub_phase_ps=phase + relative, bathtub_ber=bathtub(relative, left, right), decided=decided))
    return Budget(
        ui_ps=ui_ps, margin_left_ui=min(slicer.margin_left_ui for slicer in slicers),
        margin_right_ui=min(slicer.margin_right_ui for slicer in slicers),
        aperture_ui=APERTURE_PS / ui_ps, receiver_duty_ui=RECEIVER_DUTY_PS / ui_ps,
        threshold_mv=nominal, threshold_shift_mv=shift, vref_error_mv=vref_error, slicers=tuple(slicers))


# SUPPLY COST
# Printed beside the margins and never folded into them. The margin rows take the read budget's jitter,
# skew, aperture and receiver duty, and the strobe line's supply sensitivity is an open item of its own.

def supply_cost_ui(values, delay_code):
    if isinstance(delay_code, (bool, np.bool_)) or not isinstance(delay_code, (int, np.integer)):
        raise BudgetError("delay code must be an integer")
    if not 0 <= delay_code < DELAY_CODES:
        raise BudgetError(f"delay code {delay_code} is outside 0 to {DELAY_CODES - 1}")
    low = value(values, "strobe_supply_ps_per_mv_code0")
    high = value(values, "strobe_supply_ps_per_mv_code255")
    sensitivity = low + (high - low) * delay_code / (DELAY_CODES - 1)
    step_mv = 1000 * SUPPLY_STEP * value(values, "vdd")
    return abs(sensitivity) * step_mv / value(values, "ui_ps")


# FILES

def read_rows(path, columns, block=None, rows=None):
    """Numeric rows of a text file. With BLOCK, line 1 must be the parameter header of that block."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read ({error})") from error
    if block is not None:
        words = lines[0].split() if lines else []
        if len(words) != 4 or words[:3] != ["#", "burlap-strobe", block]:
            raise BudgetError(f"{path}: line 1 is not '# burlap-strobe {block} CORNER'")
        lines = lines[1:]
    data = []
    for number, line in enumerate(lines, start=2 if block else 1):
        if not line.strip() or (block is None and line.lstrip().startswith("#")):
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != columns or not np.all(np.isfinite(row)):
            raise BudgetError(f"{path}: line {number} is not {columns} finite numbers")
        data.append(row)
    if not data:
        raise BudgetError(f"{path}: no data rows")
    if rows is not None and len(data) != rows:
        raise BudgetError(f"{path}: {len(data)} rows, expected {rows}")
    return np.array(data)


def read_values(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read ({error})") from error
    words = lines[0].split() if lines else []
    if len(words) != 4 or words[:3] != ["#", "burlap-strobe", "values"]:
        raise BudgetError(f"{path}: line 1 is not '# burlap-strobe values CORNER'")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2 or words[0] not in VALUE_KEYS or words[0] in values:
            raise BudgetError(f"{path}: line {number} is not a new key of values.txt and its value")
        try:
            values[words[0]] = as_number(words[1], words[0])
        except MeasureError as error:
            raise BudgetError(f"{path}: line {number}: {error}") from error
    missing = sorted(set(VALUE_KEYS) - set(values))
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return values


def read_printout(path, names):
    """Values of `name = value` lines that a testbench printed; every name must be there."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read ({error})") from error
    found = {}
    for line in lines:
        name, equals, text = line.partition(" = ")
        if equals and name in names:
            found[name] = as_number(text.strip(), f"{path}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{path}: no line for {', '.join(missing)}")
    return found


# RUN FOLDER
# values.txt and vref.txt of the corner, the eye_tb run at the trained codes (eye.txt, bits.txt,
# eye_tb.log) and the byte_tb printout (byte_tb.log).

def folder_budget(folder):
    folder = Path(folder)
    values = read_values(folder / "values.txt")
    vref_table = read_rows(folder / "vref.txt", 2, block="vref", rows=VREF_CODES)
    eye = read_rows(folder / "eye.txt", 2)
    bits = read_rows(folder / "bits.txt", 3)[:, 0]
    phases = read_printout(folder / "eye_tb.log", ["sample_even_ps", "sample_odd_ps"])
    trained = read_printout(folder / "byte_tb.log", ["vref_code", "delay_code"])
    delay_code = trained["delay_code"]
    if delay_code != int(delay_code):
        raise BudgetError(f"{folder / 'byte_tb.log'}: delay_code {delay_code:g} is not a whole code")
    budget = margins(eye[:, 0], eye[:, 1], bits, [phases["sample_even_ps"], phases["sample_odd_ps"]],
                     values, vref_table)
    return budget, supply_cost_ui(values, int(delay_code)), trained


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m model.budget RUN_FOLDER")
    budget, supply_cost, _ = folder_budget(arguments[0])
    print(f"margin_left_ui = {budget.margin_left_ui:.4f}")
    print(f"margin_right_ui = {budget.margin_right_ui:.4f}")
    print(f"aperture_ui = {budget.aperture_ui:.4f}")
    print(f"receiver_duty_ui = {budget.receiver_duty_ui:.4f}")
    print(f"threshold_shift_mv = {budget.threshold_shift_mv:.2f}")
    print(f"supply_cost_ui = {supply_cost:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
