import io
import math
import warnings
from pathlib import Path
from typing import NamedTuple

import numpy as np

MIN_COMPARED = 64  # bits behind any error count or eye


class MeasureError(ValueError):
    pass


class Eye(NamedTuple):
    width_ui: float
    height: float  # V, inner opening
    phase_ui: float
    latency: int  # UI


# INPUT CHECKS

def as_array(values, what, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} must be a non-empty one-dimensional array")
    if size is not None and array.size != size:
        raise MeasureError(f"{what} has {array.size} points, the time axis has {size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def as_bits(values, what):
    array = as_array(values, what)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{what} holds values other than 0 and 1")
    return array.astype(np.uint8)


def as_time(values):
    time = as_array(values, "time")
    if time.size < 2:
        raise MeasureError("time needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time


def as_number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def as_integer(value, what, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{what} must be an integer")
    if value < minimum:
        raise MeasureError(f"{what} is {value}, below {minimum}")
    return int(value)


# NGSPICE WRDATA

def read_wrdata(path, names):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no vector names requested")

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty or no header line")

    # Header
    header = [name.lower() for name in lines[0].split()]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not vector names; write it with wr_vecnames set")
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]}, not time")
    if "time" in header[1:]:
        raise MeasureError(f"{path}: time column repeats, so the file was written without wr_singlescale; set wr_singlescale")
    columns = {}
    for name in names:
        matches = [index for index, column in enumerate(header) if column == str(name).lower()]
        if not matches:
            raise MeasureError(f"{path}: no column {name} (header: {' '.join(header)})")
        if len(matches) > 1:
            raise MeasureError(f"{path}: column {name} appears {len(matches)} times")
        columns[name] = matches[0]

    # Data rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO("\n".join(lines[1:])), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data ({error})") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} data columns under a header of {len(header)} names")

    used = [0] + list(columns.values())
    bad = ~np.all(np.isfinite(data[:, used]), axis=1)
    if bad.any():
        raise MeasureError(f"{path}: NaN or infinite value in data row {np.flatnonzero(bad)[0] + 1}")
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise MeasureError(f"{path}: time does not increase at data row {backward[0] + 2}")
    return time, {name: data[:, index].copy() for name, index in columns.items()}


# WAVEFORM SAMPLING

def sample(t, v, times):
    t = as_time(t)
    v = as_array(v, "waveform", t.size)
    times = as_array(np.atleast_1d(times), "sample times")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        raise MeasureError(f"{np.count_nonzero(outside)} sample times lie outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, v)


def crossing_times(t, v, level, edge="rise"):
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t = as_time(t)
    v = as_array(v, "waveform", t.size)
    level = as_number(level, "level")

    # A sample exactly at the level counts as above it, so rises and falls alternate.
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} in the record")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def circular_phase(times, period):
    """Mean phase of event times within one period, in seconds."""
    angles = 2 * math.pi * (np.asarray(times) % period) / period
    mean = math.atan2(np.sin(angles).mean(), np.cos(angles).mean())
    return (mean % (2 * math.pi)) * period / (2 * math.pi)


# BIT COMPARISON
# An offset k pairs received bit j with sent bit j + k. A record that starts after the first
# sent bit has k > 0; one that starts early (idle bits ahead of the stream) has k < 0.

def overlap(sent_size, received_size, offset):
    """First sent index, first received index and count of bits paired at OFFSET."""
    first_sent, first_received = max(offset, 0), max(-offset, 0)
    count = min(sent_size - first_sent, received_size - first_received)
    return first_sent, first_received, max(count, 0)


def compare(sent, received, offset):
    sent = as_bits(sent, "sent bits")
    received = as_bits(received, "received bits")
    if isinstance(offset, (bool, np.bool_)) or not isinstance(offset, (int, np.integer)):
        raise MeasureError("offset must be an integer")
    first_sent, first_received, count = overlap(sent.size, received.size, int(offset))
    if count < MIN_COMPARED:
        raise MeasureError(f"only {count} bits overlap at offset {offset}, need {MIN_COMPARED}")
    errors = np.count_nonzero(received[first_received:first_received + count] != sent[first_sent:first_sent + count])
    return count, int(errors)


def align(sent, received, max_offset):
    """Offset in -MAX_OFFSET..MAX_OFFSET with the lowest error ratio, and its errors. Ties go to
    the longer overlap, then to the smaller offset in magnitude, then to the negative one."""
    max_offset = as_integer(max_offset, "max_offset", 0)
    sent = as_bits(sent, "sent bits")
    received = as_bits(received, "received bits")

    # Offsets that leave too short an overlap are not candidates.
    candidates = [offset for offset in range(-max_offset, max_offset + 1)
                  if overlap(sent.size, received.size, offset)[2] >= MIN_COMPARED]
    if not candidates:
        raise MeasureError(f"no offset within +-{max_offset} pairs {MIN_COMPARED} bits")
    results = {offset: compare(sent, received, offset) for offset in candidates}
    best = min(candidates, key=lambda offset: (results[offset][1] / results[offset][0], -results[offset][0],
                                               abs(offset), offset))
    return best, results[best][1]


def compare_slots(sent, received, offset, first, stop):
    """Errors over sent bits FIRST to STOP - 1 alone, each paired with its received bit at OFFSET."""
    sent = as_bits(sent, "sent bits")
    received = as_bits(received, "received bits")
    if isinstance(offset, (bool, np.bool_)) or not isinstance(offset, (int, np.integer)):
        raise MeasureError("offset must be an integer")
    first = as_integer(first, "first slot", 0)
    stop = as_integer(stop, "stop slot", first + 1)
    if stop > sent.size:
        raise MeasureError(f"compared slots end at {stop}, past the {sent.size} bits sent")
    if first - offset < 0 or stop - offset > received.size:
        raise MeasureError(f"received bits {first - offset} to {stop - offset - 1} are needed at offset {offset}, "
                           f"the record holds 0 to {received.size - 1}")
    errors = np.count_nonzero(received[first - offset:stop - offset] != sent[first:stop])
    return stop - first, int(errors)


# EYE

class Record(NamedTuple):
    t: object
    v: object
    t_start: float  # reference time of slot 0
    bits: object  # sent bits, slot 0 first
    first: int  # compared slots are first to stop - 1
    stop: int


def _runs(flags):
    edges = np.diff(np.concatenate(([0], flags.astype(np.int8), [0])))
    return zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1))


def record_samples(record, ui, steps, max_latency):
    """Labels of the compared slots, their samples at every slot and phase, and which lie in the record."""
    t = as_time(record.t)
    v = as_array(record.v, "waveform", t.size)
    t_start = as_number(record.t_start, "t_start")
    bits = as_bits(record.bits, "bits")
    first = as_integer(record.first, "first slot", 0)
    stop = as_integer(record.stop, "stop slot", first + 1)
    if stop > bits.size:
        raise MeasureError(f"compared slots end at {stop}, past the {bits.size} bits sent")

    slots = np.arange(first, stop + max_latency)
    phases = np.arange(steps) / steps
    inside = (t_start + slots * ui >= t[0]) & (t_start + (slots + phases[-1]) * ui <= t[-1])
    samples = np.interp(t_start + (slots[None, :] + phases[:, None]) * ui, t, v)
    return bits[first:stop], samples, inside


def union_eye(records, ui, threshold=0.0, steps=64, max_latency=8):
    """One eye over the compared slots of every record, at a latency and phase common to all. A latency
    counts only where every compared slot lies inside its record."""
    ui = as_number(ui, "ui")
    if ui <= 0:
        raise MeasureError("ui must be positive")
    threshold = as_number(threshold, "threshold")
    steps = as_integer(steps, "steps", 2)
    max_latency = as_integer(max_latency, "max_latency", 0)
    if not records:
        raise MeasureError("no records given")
    prepared = [record_samples(record, ui, steps, max_latency) for record in records]
    total = sum(labels.size for labels, _, _ in prepared)
    if total < MIN_COMPARED:
        raise MeasureError(f"{total} slots compared, need {MIN_COMPARED}")

    # Opening per latency and phase
    opening = np.full((max_latency + 1, steps), np.nan)
    is_open = np.zeros((max_latency + 1, steps), dtype=bool)
    for latency in range(max_latency + 1):
        labels, blocks = [], []
        for bits, samples, inside in prepared:
            if not inside[latency:latency + bits.size].all():
                break
            labels.append(bits)
            blocks.append(samples[:, latency:latency + bits.size])
        else:
            labels = np.concatenate(labels)
            if labels.all() or not labels.any():
                continue
            block = np.concatenate(blocks, axis=1)
            lowest_one = block[:, labels == 1].min(axis=1)
            highest_zero = block[:, labels == 0].max(axis=1)
            opening[latency] = lowest_one - highest_zero
            is_open[latency] = (lowest_one > threshold) & (highest_zero < threshold)
    if np.all(np.isnan(opening)):
        raise MeasureError(f"no latency up to {max_latency} UI has {MIN_COMPARED} bits of both values inside the record")

    # Latency and phase form one delay axis, so an eye that straddles a UI boundary
    # of the sampling grid stays one run instead of being split between two latencies.
    opening = opening.ravel()
    is_open = is_open.ravel()
    best = None
    for start, stop in _runs(is_open):
        key = (stop - start, opening[start:stop].max())
        if best is None or key > best[0]:
            best = (key, start, stop)

    # Closed eye
    if best is None:
        index = int(np.nanargmax(opening))
        return Eye(0.0, float(opening[index]), (index % steps) / steps, int(index // steps))

    (length, height), start, stop = best
    centre = (start + stop - 1) / 2 / steps
    latency = int(np.floor(centre))
    return Eye(float(min(length, steps) / steps), float(height), float(centre - latency), latency)


# SUPPLY ENERGY

def slot_energies(t, supplies, t_first, ui, count):
    """Supply energy in each of COUNT consecutive slots of UI seconds from T_FIRST."""
    t = as_time(t)
    t_first = as_number(t_first, "t_first")
    ui = as_number(ui, "ui")
    if ui <= 0:
        raise MeasureError("ui must be positive")
    count = as_integer(count, "count", 1)
    boundaries = t_first + ui * np.arange(count + 1)
    if not t[0] <= boundaries[0] or not boundaries[-1] <= t[-1]:
        raise MeasureError(f"slots {boundaries[0]:.6g} to {boundaries[-1]:.6g} s lie outside the record "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")
    if not supplies:
        raise MeasureError("no supplies given")

    power = np.zeros(t.size)
    for name, entry in supplies.items():
        try:
            volts, current = entry
        except (TypeError, ValueError) as error:
            raise MeasureError(f"supply {name} must be given as (volts, current)") from error
        volts = as_number(volts, f"supply {name} voltage")
        if volts <= 0:
            raise MeasureError(f"supply {name} voltage is {volts:g} V, not positive")
        power -= volts * as_array(current, f"supply {name} current", t.size)

    # Energy at each boundary from the trapezoid rule, with the boundary points inserted
    grid = np.union1d(t, boundaries)
    level = np.interp(grid, t, power)
    energy = np.concatenate(([0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))))
    return np.diff(np.interp(boundaries, grid, energy))


def balanced_energy_per_bit(energies, bits):
    """Energy a bit with ones and zeros weighted equally: the mean of the slot energies of each value."""
    energies = as_array(energies, "slot energies")
    bits = as_bits(bits, "bits")
    if bits.size != energies.size:
        raise MeasureError(f"{bits.size} bits against {energies.size} slot energies")
    if bits.all() or not bits.any():
        raise MeasureError("the slots hold one bit value only")
    total = 0.5 * (energies[bits == 1].mean() + energies[bits == 0].mean())
    if total <= 0:
        raise MeasureError(f"net supply energy is {total:.4g} J a bit, not positive; "
                           "check the sign of each supply current")
    return float(total)
