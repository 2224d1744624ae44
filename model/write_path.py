import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy

from ibis import check
from lane import deck, measure, spice

IBIS_FILE = spice.ROOT / "ibis" / "burlap_strobe.ibs"
DRIVER_MODEL = "dq_driver"
ODT_MODEL = "dq_odt"
CHANNEL = "channel/channel.spice"
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
POSITIONS = {"typ": 0, "min": 1, "max": 2}

# C_comp's minimum and maximum columns hold the smallest and largest value of the three corners, not the
# slow and fast corners' own. The slow corner takes the largest and the fast corner the smallest.
C_COMP_COLUMNS = {"tt": "typ", "ss": "max", "ff": "min"}

DRIVER_TYPES = {"i/o", "output", "3-state"}
INPUT_TYPES = {"input", "i/o"}
DRIVER_TABLES = ("pullup", "pulldown", "gnd clamp", "power clamp")
INPUT_TABLES = ("gnd clamp", "power clamp")
EDGES = ("rising waveform", "falling waveform")
MODEL_KEYWORDS = {"temperature range", "voltage range", "ramp", *DRIVER_TABLES, *EDGES}
UNSUPPORTED = {"pullup reference", "pulldown reference", "power clamp reference", "gnd clamp reference",
               "composite current", "driver schedule", "submodel", "add submodel"}
FIXTURE_KEYS = {"r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max", "l_fixture", "c_fixture", "r_dut",
                "l_dut", "c_dut"}
KEYWORD = re.compile(r"^\[([^\]]+)\]\s*(.*)$")

VDDQ_TOLERANCE = 1e-3       # V, between the column's [Voltage Range] and the corner
SWITCH_TOLERANCE = 0.05     # coefficient at either end of an edge, before it is scaled to 0 and 1
SETTLED = 1e-6              # coefficient change that counts as none
LAUNCH_DELAY = 2e-9         # first edge of the launch deck
LAUNCH_STOP = 12.8e-9       # after that edge, as long as the fill's step deck runs after its step
STEP = 7e-12


class IbisError(ValueError):
    pass


@dataclass
class Waveform:
    times: numpy.ndarray
    volts: numpy.ndarray
    r_fixture: float
    v_fixture: float


@dataclass
class Pin:
    """One column of one IBIS model: currents into the pin on their own axes, and its waveforms."""
    name: str
    column: str
    vddq: float
    c_comp: float
    tables: dict
    waveforms: dict


# IBIS FILE

def number(token, where):
    try:
        return check.ibis_number(token)
    except check.TableError as error:
        raise IbisError(f"{where}: {error}") from None


def numbers(tokens, count, where):
    if len(tokens) != count:
        raise IbisError(f"{where}: {len(tokens)} values where {count} are expected")
    return [number(token, where) for token in tokens]


def read_models(path):
    """Every [Model] of the file with its Model_type, C_comp, [Voltage Range], table rows and fixtures."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise IbisError(f"{path}: cannot read ({error})") from None

    models, model, table, kind, started = {}, None, None, None, False
    for index, raw in enumerate(text.splitlines(), 1):
        where = f"{path.name} line {index}"
        line = raw.split("|", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            keyword = KEYWORD.match(line)
            if not keyword:
                raise IbisError(f"{where}: {line!r} is not a keyword")
            name, rest = keyword.group(1).strip().lower(), keyword.group(2).split()
            if not started and name != "ibis ver":
                raise IbisError(f"{path}: the first keyword is not [IBIS Ver]")
            started, table = True, None
            if name == "model":
                if not rest or rest[0] in models:
                    raise IbisError(f"{where}: a [Model] has no name or a repeated one")
                model = models[rest[0]] = {"type": None, "c_comp": None, "vddq": None, "tables": {}, "fixtures": {}}
            elif model is not None and name in UNSUPPORTED:
                raise IbisError(f"{where}: [{keyword.group(1)}] is not supported by the rebuilt driver")
            elif model is not None and name in MODEL_KEYWORDS:
                if name in model["tables"]:
                    raise IbisError(f"{where}: model has a second [{keyword.group(1)}]")
                if name == "voltage range":
                    model["vddq"] = numbers(rest, 3, where)
                elif name in (*DRIVER_TABLES, *EDGES):
                    table = model["tables"][name] = []
                    kind = name
                    model["fixtures"][name] = {}
            else:
                model = None
            continue
        if model is None:
            continue

        words = line.split()
        key = words[0].lower()
        if key == "model_type":
            model["type"] = words[1].lower() if len(words) > 1 else None
        elif key == "c_comp":
            model["c_comp"] = numbers(words[1:], 3, where)
        elif table is not None and "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            if name.lower() not in FIXTURE_KEYS:
                raise IbisError(f"{where}: unknown fixture entry {name}")
            model["fixtures"][kind][name.lower()] = number(value, where)
        elif table is not None:
            table.append(numbers(words, 4, where))
    return models


def column_of(rows, position, what):
    """Axis and one column of a table, with the axis rising."""
    if len(rows) < 2:
        raise IbisError(f"{what} has fewer than two rows")
    if any(row[0] is None or row[1 + position] is None for row in rows):
        raise IbisError(f"{what} has no value in a row of its column")
    axis = numpy.array([row[0] for row in rows])
    values = numpy.array([row[1 + position] for row in rows])
    if numpy.any(numpy.diff(axis) <= 0):
        raise IbisError(f"{what}'s axis does not rise")
    return axis, values


def pin(models, name, corner_name, types, kinds, edges=()):
    if corner_name not in COLUMNS:
        raise IbisError(f"no IBIS column for corner {corner_name}")
    column = COLUMNS[corner_name]
    position = POSITIONS[column]
    if name not in models:
        raise IbisError(f"the file has no model {name}")
    model = models[name]
    if model["type"] not in types:
        raise IbisError(f"model {name} has Model_type {model['type']}, not one of {', '.join(sorted(types))}")
    missing = [kind for kind in (*kinds, *edges) if kind not in model["tables"]]
    if missing:
        raise IbisError(f"model {name} has no {', '.join(missing)} table")
    for field, what in (("vddq", "[Voltage Range]"), ("c_comp", "C_comp")):
        if model[field] is None:
            raise IbisError(f"model {name} has no {what}")
    vddq = model["vddq"][position]
    c_comp = model["c_comp"][POSITIONS[C_COMP_COLUMNS[corner_name]]]
    if vddq is None or c_comp is None:
        raise IbisError(f"model {name} has no {column} [Voltage Range] or C_comp")

    tables = {kind: column_of(model["tables"][kind], position, f"{name} {column} [{kind}]") for kind in kinds}
    waveforms = {}
    for kind in edges:
        fixture = model["fixtures"][kind]
        if any(fixture.get(key, 0.0) for key in ("l_fixture", "c_fixture", "l_dut", "c_dut", "r_dut")):
            raise IbisError(f"{name} [{kind}] has a fixture with reactance or a DUT network, which is not supported")
        v_fixture = fixture.get("v_fixture" if column == "typ" else f"v_fixture_{column}", fixture.get("v_fixture"))
        if fixture.get("r_fixture") is None or v_fixture is None:
            raise IbisError(f"{name} [{kind}] has no R_fixture or V_fixture")
        times, volts = column_of(model["tables"][kind], position, f"{name} {column} [{kind}]")
        waveforms[kind] = Waveform(times, volts, fixture["r_fixture"], v_fixture)
    return Pin(name, column, vddq, c_comp, tables, waveforms)


def corner_pins(corner_name, vddq, path=None):
    """The driver and the termination of the corner's column, checked against the corner's VDDQ."""
    models = read_models(IBIS_FILE if path is None else path)
    driver = pin(models, DRIVER_MODEL, corner_name, DRIVER_TYPES, DRIVER_TABLES, EDGES)
    termination = pin(models, ODT_MODEL, corner_name, INPUT_TYPES, INPUT_TABLES)
    for found in (driver, termination):
        if abs(found.vddq - vddq) > VDDQ_TOLERANCE:
            raise IbisError(f"{found.name}'s {found.column} column is for VDDQ {found.vddq:g} V and the corner "
                            f"runs at {vddq:g} V")
    return driver, termination


# SWITCHING COEFFICIENTS

def current(found, kind, volts):
    axis, values = found.tables[kind]
    return numpy.interp(volts, axis, values)


def switching(driver, kind):
    """Pull-up coefficient Ku of one edge on its table's time axis. The file holds one fixture for each
    edge, so the pull-down coefficient is taken as 1 - Ku and each table gives Ku alone. The coefficient
    is then scaled to run exactly from one static state to the other, which the I-V tables set."""
    wave = driver.waveforms[kind]
    volts, vddq = wave.volts, driver.vddq
    slope = numpy.gradient(volts, wave.times)
    into_pin = ((wave.v_fixture - volts) / wave.r_fixture - driver.c_comp * slope
                - current(driver, "gnd clamp", volts) - current(driver, "power clamp", vddq - volts))
    pullup, pulldown = current(driver, "pullup", vddq - volts), current(driver, "pulldown", volts)
    spread = pullup - pulldown
    if numpy.any(numpy.abs(spread) < 1e-6):
        raise IbisError(f"{kind}: the pull-up and pull-down tables cross inside the waveform's range")
    ku = (into_pin - pulldown) / spread

    start, end = (0.0, 1.0) if kind == "rising waveform" else (1.0, 0.0)
    if abs(ku[0] - start) > SWITCH_TOLERANCE or abs(ku[-1] - end) > SWITCH_TOLERANCE:
        raise IbisError(f"{kind}: the coefficient runs from {ku[0]:.3f} to {ku[-1]:.3f}, so the V-t table "
                        f"does not match the I-V tables")
    return wave.times, start + (ku - ku[0]) * (end - start) / (ku[-1] - ku[0])


def edge_points(times, values):
    """The part of an edge between its last unmoved point and its first settled one."""
    moved = numpy.flatnonzero(numpy.abs(values - values[0]) > SETTLED)
    unsettled = numpy.flatnonzero(numpy.abs(values - values[-1]) > SETTLED)
    if moved.size == 0:
        return times[:1], values[:1]
    first, last = max(moved[0] - 1, 0), min(unsettled[-1] + 1, times.size - 1)
    return times[first:last + 1], values[first:last + 1]


def stream_points(bits, origins, edges):
    """Points (time, Ku) over a bit stream. Each change of bit starts its edge's table at its origin.

    The tables carry the pre-driver's delay, which at ss puts the middle of an edge 690 ps after its
    origin, later than the next bit's origin. An edge therefore runs on until the next edge leaves its
    first value, not until the next origin."""
    rising, falling = (edge_points(*edge) for edge in edges)
    points = [(0.0, float(bits[0]))]
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    for index, following in zip(changes, [*changes[1:], None]):
        times, values = rising if bits[index] else falling
        at = origins[index] + times
        if following is not None:
            keep = at < origins[following] + (rising if bits[following] else falling)[0][0]
            at, values = at[keep], values[keep]
        points += list(zip(at.tolist(), values.tolist()))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise IbisError("the edges of the stream overlap in time; an edge starts before time zero or the "
                        "bits are closer than the table's step")
    return points


# DECK

def table_call(argument, axis, values):
    return "pwl(" + ", ".join([argument, *(f"{x:.6g}, {y:.6e}" for x, y in zip(axis, values))]) + ")"


def wrapped(head, expression, width=200):
    """A B source whose long expression is carried on continuation lines."""
    lines, line = [], head
    for word in expression.split(" "):
        if len(line) > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return lines + [line.rstrip()]


def clamp_terms(found, node):
    return [table_call(f"v({node})", *found.tables["gnd clamp"]),
            table_call(f"v(vddq_m)-v({node})", *found.tables["power clamp"])]


def driver_lines(driver, points, node):
    """The rebuilt driver at NODE, with VDDQ at node vddq_m and its pull-up coefficient at node ku."""
    terms = [f"v(ku)*{table_call(f'v(vddq_m)-v({node})', *driver.tables['pullup'])}",
             f"(1-v(ku))*{table_call(f'v({node})', *driver.tables['pulldown'])}", *clamp_terms(driver, node)]
    return [f"bswitch ku 0 {spice.pwl(points)}", *wrapped(f"bdriver {node} 0 i=", " + ".join(terms)),
            f"ccomp_driver {node} 0 {driver.c_comp:.6g}"]


def termination_lines(termination, node):
    return [*wrapped(f"btermination {node} 0 i=", " + ".join(clamp_terms(termination, node))),
            f"ccomp_termination {node} 0 {termination.c_comp:.6g}"]


def write_deck(driver, termination, points, neighbours, stop, vddq, name, step=STEP, neighbour_delay=0.0):
    """The rebuilt driver at the near pad of channel_dq, the termination model at the far pad, and the
    neighbours driven and terminated as the lane does, NEIGHBOUR_DELAY after the bit reference times. The
    file's [Package] is left out, because channel_dq begins at the controller's die pad and holds the
    package itself."""
    lines = ["* burlap-strobe write path, driver rebuilt from the IBIS tables", f".include {spice.ROOT / CHANNEL}",
             "", "* SUPPLIES", f"vddq_model vddq_m 0 {driver.vddq}", f"vddq_bench vddq_bench 0 {vddq}"]

    lines += ["", "* REBUILT DRIVER", *driver_lines(driver, points, "near_pad")]

    lines += ["", "* CHANNEL", "xchannel nbr_a_n near_pad nbr_b_n nbr_a_f far_pad nbr_b_f channel_dq"]

    lines += ["", "* NEIGHBOURS"]
    for side, pattern in zip("ab", neighbours):
        lines += deck.nrz(f"nbr_{side}", f"nbr_{side}_n", pattern, deck.UI, deck.CLOCK_START + neighbour_delay, 0,
                          vddq, deck.NEIGHBOUR_OHM, deck.NEIGHBOUR_EDGE)
        lines += [f"cpad_nbr_{side}_n nbr_{side}_n 0 {deck.DIE_PAD}",
                  f"cpad_nbr_{side}_f nbr_{side}_f 0 {deck.DIE_PAD}",
                  f"rterm_nbr_{side} nbr_{side}_f vddq_bench {deck.NEIGHBOUR_TERMINATION_OHM}"]

    # The far DQ pad's own capacitance is part of the termination model's C_comp, so none is added.
    lines += ["", "* TERMINATION", *termination_lines(termination, "far_pad")]

    lines += ["", deck.OPTIONS, ".save v(near_pad) v(far_pad)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.3g} {stop:.6g}", "let near_pad = v(near_pad)", "let far_pad = v(far_pad)",
              f"wrdata {name}.txt near_pad far_pad", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(driver, termination, points, neighbours, stop, vddq, folder, name, neighbour_delay=0.0):
    spice.run(write_deck(driver, termination, points, neighbours, stop, vddq, name, neighbour_delay=neighbour_delay),
              folder, name)
    return measure.read_wrdata(folder / f"{name}.txt", ["near_pad", "far_pad"])


# LAUNCH TIME

def launch_origin(driver, termination, vddq, launch, folder):
    """Delay from a bit's reference time to its edge's table origin, such that the rebuilt driver's near
    pad crosses half its step LAUNCH after the reference time, as the model's own launch time has it."""
    edges = (switching(driver, "rising waveform"), switching(driver, "falling waveform"))
    points = stream_points([0, 1], [0.0, LAUNCH_DELAY], edges)
    t, waves = simulate(driver, termination, points, ([0, 0], [0, 0]), LAUNCH_DELAY + LAUNCH_STOP, vddq,
                        folder, "launch")
    near = waves["near_pad"]
    low, high = float(near[t < LAUNCH_DELAY].mean()), float(near[-1])
    crossing = measure.crossing_times(t[t >= LAUNCH_DELAY], near[t >= LAUNCH_DELAY], (low + high) / 2, "rise")[0]
    return launch - (crossing - LAUNCH_DELAY)


# WRITE EYE

def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def far_pad(corner_name, vddq, launch, stream, neighbours, stop, folder, path=None):
    """Far pad of the rebuilt driver over STREAM, with bit k's reference time at CLOCK_START + k UI. The
    neighbours step LAUNCH after their reference times, as the lane's do."""
    folder = Path(folder)
    driver, termination = corner_pins(corner_name, vddq, path)
    origin = launch_origin(driver, termination, vddq, launch, folder)
    edges = (switching(driver, "rising waveform"), switching(driver, "falling waveform"))
    origins = deck.CLOCK_START + origin + deck.UI * numpy.arange(len(stream))
    t, waves = simulate(driver, termination, stream_points(list(stream), origins, edges), neighbours, stop, vddq,
                        folder, "write", neighbour_delay=launch)
    return t, waves["far_pad"], origin
