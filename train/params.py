import dataclasses
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lane import codes, deck, measure, spice, stimulus

TARGET_OHM = 240.0
STEP_BIT = 8                # the falling step's bit, the first of the second word
# Stream, bit and direction (1 rises, -1 falls) of each step of a deck, in time order. The DQ steps on
# the first bit of a word in both decks, so its edge takes the same serializer path.
RISING_STEPS = (("nbr_a", 2, 1), ("nbr_b", 13, 1), ("dq", 24, 1))
FALLING_STEPS = (("dq", STEP_BIT, -1),)
STEP_FIRST_PS = -200
STEP_LAST_PS = 12800
STEP_GRID_PS = 5
STEP_STOP_PS = 12800        # the step decks stop here; rows after it hold the settled level
SETTLE_WINDOW_PS = 2500     # two strobe periods at the end of a step record
SETTLE_MV = 1.0             # movement before the step, and drift of a stopped step carried on to its last row
QUIET_PS = 1250             # one strobe period, ending two bits before the step, gives the level before it
STROBE_FROM = 12.75e-9      # the strobe phases are averaged over the rising edges from here to the stop
STROBE_STOP = 20.95e-9
VREF_SPAN = 4               # codes each side of the step deck's vref code for the equaliser gain
EDGE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)   # vref codes of the DQ's rising and falling steps
REPLAY_TOLERANCE_MV = 10.0  # replayed step against the whole deck's, at the step deck's own vref code
REPLAY_LEAD = 2.75e-9       # of the pad record replayed before each step: two bits, REPLAY_QUIET_PS and 1.25 ns
REPLAY_QUIET_PS = 250       # the replay starts at its operating point, so a short window shows its level
SLICER_3SIGMA_MV = 20.0
ARRIVAL_NODES = 32          # a0, b0 .. a15, b15 of the delay line
ARRIVAL_STATES = ("full", "empty", "paired", "straddled")
# Stage nodes loaded in each state of the structure deck, by node index modulo 4. Each partial state
# loads an a node and a b node side by side, so it keeps the strobe's duty as a real code does.
STATE_PHASES = {"full": (0, 1, 2, 3), "empty": (), "paired": (0, 1), "straddled": (1, 2)}
REACH = 2                   # a loaded node slows its own stage and the two after it
UNITS_PER_PAIR = 16
ZQ_PIN_OHM = 240.0
ZQ_SEARCH_STEPS = 10        # 0.07 mV at the pin, well inside a code
ZQ_SEARCH_SPAN = 0.075      # volts each side of 0 for the return level of the ZQ resistor
ZQ_SETTLE_NS = 160          # the logic's settling count between firings
ZQ_DECISION_NS = 1.5        # after the clock's rising edge
ZQ_RECOVERY_MV = 0.05       # input difference at the second firing against the operating point
ZQ_IDLE_STEP = "1n"         # maximum step of the recovery run, which idles between its two firings
REAP_POLL = 0.2             # seconds between looks for a finished ngspice

VALUE_KEYS = ("vdd", "vddq", "ui_ps", "vhalf_v", "zq_offset_mv", "slicer_offset_mv", "slicer_offset_3sigma_mv",
              "ctle_zero_mv", "vref_step_v", "ctle_vref_gain", "strobe_rise_ps", "strobe_riseb_ps", "dq_launch_ps",
              "strobe_supply_ps_per_mv_code0", "strobe_supply_ps_per_mv_code255", "vref_step_mv")
CHANNEL_KEYS = ("ctle_zero_mv", "vref_step_v", "ctle_vref_gain", "strobe_rise_ps", "strobe_riseb_ps", "dq_launch_ps")
STEP_ROWS = (STEP_LAST_PS - STEP_FIRST_PS) // STEP_GRID_PS + 1
TABLES = {"leg_pu": (64, 2), "leg_pd": (64, 2), "vref": (64, 2), "delay": (256, 3), "step": (STEP_ROWS, 3),
          "edges": (STEP_ROWS, 1 + 2 * len(EDGE_CODES)), "levels": (len(EDGE_CODES), 4)}


class ParameterError(ValueError):
    pass


# FILES

def write_file(folder, block, corner_name, rows):
    """Write BLOCK.txt with its title line. The file appears whole, because a model may read the folder
    while the other blocks are still running."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# burlap-strobe {block} {corner_name}"] + [" ".join(str(item) for item in row) for row in rows]
    partial = folder / f".{block}.txt.partial"
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, folder / f"{block}.txt")


def read_lines(folder, block, corner_name):
    path = Path(folder) / f"{block}.txt"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot read ({error})") from None
    title = f"# burlap-strobe {block} {corner_name}"
    if not lines or lines[0].strip() != title:
        raise ParameterError(f"{path}: the first line is not '{title}'")
    return path, [line.split() for line in lines[1:] if line.strip()]


def read_table(folder, block, corner_name):
    """Rows of a table file as a float array, checked for its row and column count."""
    path, rows = read_lines(folder, block, corner_name)
    count, columns = TABLES[block]
    if len(rows) != count:
        raise ParameterError(f"{path}: {len(rows)} rows, {count} expected")
    try:
        table = numpy.array([[float(item) for item in row] for row in rows if len(row) == columns])
    except ValueError:
        raise ParameterError(f"{path}: a row holds something that is not a number") from None
    if table.shape != (count, columns) or not numpy.all(numpy.isfinite(table)):
        raise ParameterError(f"{path}: every row must hold {columns} finite numbers")
    return table


def read_values(folder, corner_name):
    path, rows = read_lines(folder, "values", corner_name)
    found = {}
    for row in rows:
        if len(row) != 2 or row[0] not in VALUE_KEYS or row[0] in found:
            raise ParameterError(f"{path}: unexpected row '{' '.join(row)}'")
        try:
            found[row[0]] = float(row[1])
        except ValueError:
            raise ParameterError(f"{path}: {row[0]} is not a number") from None
    missing = [key for key in VALUE_KEYS if key not in found]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return found


def write_values(folder, corner_name, values):
    missing = [key for key in VALUE_KEYS if key not in values]
    if missing:
        raise ParameterError(f"values.txt would lack {', '.join(missing)}")
    write_file(folder, "values", corner_name, [(key, f"{values[key]:.6g}") for key in VALUE_KEYS])


def code_rows(table, digits):
    return [(code, f"{table[code]:.{digits}f}") for code in sorted(table)]


# RUNS

class Runner:
    """Starts block simulations on threads while at most JOBS ngspice processes run at once, and keeps
    the CPU seconds of each one."""

    def __init__(self, jobs):
        if jobs < 1:
            raise ValueError("jobs must be at least 1")
        self.gate = threading.Semaphore(jobs)
        self.reaping = threading.Lock()
        self.pool = ThreadPoolExecutor(max_workers=16)
        self.cpu = {}

    def launch(self, label, start):
        """Start one ngspice run with START and return its log, counting the CPU of its own process."""
        with self.gate:
            job = start()
            self.cpu[label] = self.reap(job)
            return spice.finish(job)

    def reap(self, job):
        """Wait for the ngspice process of JOB and return its CPU seconds; spice.finish then reads the exit
        code. The wait polls under the reaping lock, which call() holds while it counts."""
        process = job[0]
        while True:
            with self.reaping:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    process.returncode = os.waitstatus_to_exitcode(status)
                    return usage.ru_utime + usage.ru_stime
            time.sleep(REAP_POLL)

    def deck(self, name, deck_text, folder):
        return self.launch(f"{folder.name}/{name}", lambda: spice.start(deck_text, folder, name))

    def call(self, label, function, *arguments):
        """Run a lane helper that starts and reaps its own ngspice, and count the CPU of the children
        reaped meanwhile. No other run is reaped while it runs, so that CPU is the helper's alone."""
        with self.gate, self.reaping:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = function(*arguments)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[label] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            return result

    def submit(self, function, *arguments):
        return self.pool.submit(function, *arguments)


def far_levels(runner, corner, pullup, pulldown):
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
    runner.deck("levels", "\n".join(lines), corner.folder / "levels")
    try:
        found = [float(value) for value in (corner.folder / "levels" / "levels.txt").read_text().split()]
    except (OSError, ValueError):
        found = []
    if len(found) != 2 or not found[0] > found[1] > 0:
        raise spice.SimulationError(f"the far pad levels are not a one above a zero: {found}")
    return found[0], found[1]

def start_delay_table(corner, supply_steps=False, structure=True):
    """Run the delay bench's own deck at this corner, with or without its supply steps. With STRUCTURE
    the deck skips its sweep and leaves the arrivals of its four load states in arrivals.txt."""
    body = (spice.ROOT / "benches" / "delay.sp").read_text().split("\n", 1)[1]
    for switch in (".csparam supply_steps=1", ".csparam delay_structure=0"):
        if switch not in body:
            raise spice.SimulationError(f"the delay bench has no '{switch}' line")
    if not supply_steps:
        body = body.replace(".csparam supply_steps=1", ".csparam supply_steps=0")
    if structure:
        body = body.replace(".csparam delay_structure=0", ".csparam delay_structure=1")
    return spice.start("* delay against code\n" + spice.includes(corner) + "\n" + body, corner.folder / "delay", "delay")


def read_delay_table(corner):
    try:
        table = numpy.loadtxt(corner.folder / "delay" / "delay_table.txt", skiprows=1, max_rows=256, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the delay table is unreadable: {error}") from None
    if table.shape != (256, 3) or not numpy.all(numpy.isfinite(table)) or list(table[:, 0]) != list(range(256)):
        raise spice.SimulationError("the delay table does not hold codes 0 to 255 with two finite delays each")
    return 0.5 * (table[:, 1] + table[:, 2]) * 1e-12


def read_arrivals(path):
    """Arrival times in ps after the strobe edge at the line's input, as {(state, edge): (nodes, out)}
    with the stage nodes a0, b0, a1 .. b15 in line order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise spice.SimulationError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split() != ["state", "edge", "node", "arrival_ps"]:
        raise spice.SimulationError(f"{path}: the first line is not the arrivals header")
    found = {}
    for line in lines[1:]:
        match = re.fullmatch(rf"\s*({'|'.join(ARRIVAL_STATES)}) (rise|fall) (out|\d+) ({spice.NUMBER})\s*", line)
        if not match:
            raise spice.SimulationError(f"{path}: unexpected line '{line}'")
        state, edge, node, value = match.groups()
        key = (state, edge, node if node == "out" else int(node))
        if key in found or (node != "out" and int(node) >= ARRIVAL_NODES):
            raise spice.SimulationError(f"{path}: unexpected line '{line}'")
        found[key] = float(value)
    arrivals = {}
    for state in ARRIVAL_STATES:
        for edge in ("rise", "fall"):
            keys = [(state, edge, node) for node in range(ARRIVAL_NODES)] + [(state, edge, "out")]
            missing = [key for key in keys if key not in found]
            if missing:
                raise spice.SimulationError(f"{path}: no arrival for {' '.join(map(str, missing[0]))}")
            times = numpy.array([found[key] for key in keys])
            if not numpy.all(numpy.isfinite(times)) or numpy.any(numpy.diff(numpy.concatenate(([0.0], times))) <= 0):
                raise spice.SimulationError(f"{path}: the {state} {edge} arrivals do not rise along the line")
            arrivals[(state, edge)] = (times[:-1], times[-1])
    return arrivals


def units_on(code):
    """Units switched on at each stage node for CODE: unit u loads pair u // 16, node a for even u."""
    counts = numpy.zeros(ARRIVAL_NODES)
    for pair in range(ARRIVAL_NODES // 2):
        used = min(max(code - UNITS_PER_PAIR * pair, 0), UNITS_PER_PAIR)
        counts[2 * pair] = (used + 1) // 2
        counts[2 * pair + 1] = used // 2
    return counts


def unit_node(unit):
    return 2 * (unit // UNITS_PER_PAIR) + unit % 2


def state_loads(state):
    """1 for each stage node whose units are all on in STATE, else 0."""
    return numpy.array([1.0 if node % 4 in STATE_PHASES[state] else 0.0 for node in range(ARRIVAL_NODES)])


def state_units(state):
    """Units switched on in STATE, in unit order."""
    loads = state_loads(state)
    return [unit for unit in range(UNITS_PER_PAIR * ARRIVAL_NODES // 2) if loads[unit_node(unit)] > 0]


def stage_steps(arrivals, state, edge):
    """Delay of each stage a0 .. b15 and of the output tail in STATE."""
    nodes, out = arrivals[(state, edge)]
    return numpy.diff(numpy.concatenate(([0.0], nodes, [out])))


def node_weights(arrivals, edge):
    """Delay in ps that all units on one stage node add to the line. A stage slows with the load on its
    own node and on the two nodes before it. Their three parts are solved from the stage's step in the
    all-on state and in each partial state that adds an independent equation, so the all-on and all-off
    delays are met exactly."""
    empty = stage_steps(arrivals, "empty", edge)
    weights = numpy.zeros(ARRIVAL_NODES)
    for stage in range(ARRIVAL_NODES + 1):
        nodes = [node for node in range(stage - REACH, stage + 1) if 0 <= node < ARRIVAL_NODES]
        rows, extra = [], []
        for state in ("full", "paired", "straddled"):
            row = state_loads(state)[nodes]
            if numpy.linalg.matrix_rank(numpy.array(rows + [row])) > len(rows):
                rows.append(row)
                extra.append(stage_steps(arrivals, state, edge)[stage] - empty[stage])
        if len(rows) < len(nodes):
            raise spice.SimulationError(f"the load states do not separate the nodes of stage {stage}")
        weights[nodes] += numpy.linalg.solve(numpy.array(rows), numpy.array(extra))
    return weights


def structural_delay(arrivals):
    """Rise and fall delay in ps at codes 0 to 255, each unit adding an eighth of its node's weight to
    the all-off delay."""
    counts = numpy.array([units_on(code) for code in range(256)]) / (UNITS_PER_PAIR // 2)
    return tuple(arrivals[("empty", edge)][1] + counts @ node_weights(arrivals, edge) for edge in ("rise", "fall"))


def delay_table(runner, corner):
    text = runner.launch("delay/delay", lambda: start_delay_table(corner, supply_steps=True))
    found = spice.values(text)
    missing = [name for name in ("supply_code0_ps_per_mv", "supply_code255_ps_per_mv") if name not in found]
    if missing:
        raise spice.SimulationError(f"the delay bench printed no {', '.join(missing)}")
    rise, fall = structural_delay(read_arrivals(corner.folder / "delay" / "arrivals.txt"))
    return (rise, fall), found["supply_code0_ps_per_mv"], found["supply_code255_ps_per_mv"]


def delay_rows(rise, fall):
    """Rows of delay.txt: code, rise and fall delay in ps."""
    return [(code, f"{rise[code]:.3f}", f"{fall[code]:.3f}") for code in range(256)]


def slicer_offset(runner, corner):
    """The slicer bench's own deck at this corner, nominal sample."""
    body = (spice.ROOT / "benches" / "slicer.sp").read_text().split("\n", 1)[1]
    body = body.replace("$ROOT", str(spice.ROOT))
    text = runner.deck("slicer", "* slicer offset\n" + spice.includes(corner) + "\n" + body, corner.folder / "slicer")
    return spice.value(text, "offset_mv")


def zq_offset_deck(corner, code):
    """Binary search of the comparator's threshold in zq_replica, with the ZQ pin selected and both swap
    settings. The off-chip resistor returns to a bench level that the search moves. Each step fires the
    comparator once from the operating point, and a last run at the first trip point fires it again
    after the logic's settling count to show that its inputs return to that operating point."""
    pu = deck.bus(code, 6, "vdd")
    decision = f"{2 + ZQ_DECISION_NS:g}n"
    second = f"{2 + ZQ_SETTLE_NS + ZQ_DECISION_NS:g}n"
    lines = ["* zq comparator offset", spice.includes(corner, ("circuits/zq_replica.spice",)),
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}",
             "xladder 0 0 0 0 0 0 vref vhalf vddq 0 vref_ladder",
             "cw_vref vref 0 15f",
             "cw_vhalf vhalf 0 15f $ ~100 um from the ladder",
             "vsel sel_source 0 0", "rsel sel_source sel 50",
             "vswap swap_source 0 0", "rswap swap_source swap 50",
             f"vclock clock_source 0 pulse(0 {corner.vdd} 2n 60p 60p 9.94n {ZQ_SETTLE_NS}n)",
             "rclock clock_source clock 50",
             "vreturn zq_return 0 0", f"rzq zq zq_return {ZQ_PIN_OHM}",
             f"xzq zq sel swap clock {pu} {pu} vhalf cmp vdd vddq 0 zq_replica",
             ".options klu",
             ".control", "set num_threads=1",
             f"let supply = {corner.vdd}",
             "let side = 0",
             "while side lt 2",
             f"  alter vswap dc = $&side*{corner.vdd}",
             f"  let low = -{ZQ_SEARCH_SPAN}",
             f"  let high = {ZQ_SEARCH_SPAN}",
             "  let step = 0",
             "  let undecided = 0",
             f"  while step lt {ZQ_SEARCH_STEPS}",
             "    let middle = (low + high) / 2",
             "    alter vreturn dc = $&middle",
             "    destroy all",
             f"    tran 20p {decision} 0 100p",
             "    let last = v(cmp)[length(v(cmp)) - 1]",
             "    if abs(last - supply / 2) lt 0.4 * supply",
             "      let undecided = undecided + 1",
             "    end",
             # cmp high means inp above inn. With swap low inp is the pin, so a high cmp asks for a lower pin.
             "    let pin_high = (last gt supply / 2) eq (side lt 0.5)",
             "    if pin_high gt 0",
             "      let high = middle",
             "    else",
             "      let low = middle",
             "    end",
             "    let step = step + 1",
             "  end",
             "  let middle = (low + high) / 2",
             "  alter vreturn dc = $&middle",
             "  destroy all",
             "  op",
             "  let difference = v(zq) - v(vhalf)",
             "  let half = v(vhalf)",
             "  echo \"zq $&side $&difference $&half $&undecided $&middle\" >> zq_offset.txt",
             "",
             # The swap only exchanges the comparator's inputs, so one setting shows the recovery of both.
             "  * RECOVERY",
             "  if side lt 0.5",
             "    destroy all",
             f"    tran 20p {second} 0 {ZQ_IDLE_STEP}",
             *(f"    meas tran {name} find v(xzq.{node}) at={at} >> measures.log"
               for name, node, at in (("before_p", "inp", "1.9n"), ("before_n", "inn", "1.9n"),
                                      ("again_p", "inp", f"{ZQ_SETTLE_NS + 1.9:g}n"),
                                      ("again_n", "inn", f"{ZQ_SETTLE_NS + 1.9:g}n"))),
             "    let recovery = (again_p - again_n) - (before_p - before_n)",
             "    echo \"recovery $&recovery\" >> zq_offset.txt",
             "  end",
             "  let side = side + 1",
             "end",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_offset(trip_swap_low, trip_swap_high):
    """Offset (cmp = inp - inn + offset > 0) and path error from the pin's trip points against the tap
    (pin - vhalf, volts) with swap low and high. The offset changes sign with the swap; an error on
    either path (kickback into unequal source impedances) does not, so it moves the reference instead."""
    return (trip_swap_high - trip_swap_low) / 2, (trip_swap_high + trip_swap_low) / 2


def check_search(middles):
    """Fail when a search ended against its bracket, where the trip point may lie outside it."""
    final_step = 2 * ZQ_SEARCH_SPAN / 2 ** ZQ_SEARCH_STEPS
    for middle in middles:
        if abs(middle) > ZQ_SEARCH_SPAN - final_step:
            raise spice.SimulationError(f"the zq offset search ended at {1e3 * middle:.2f} mV, against its "
                                        f"bracket of ±{1e3 * ZQ_SEARCH_SPAN:g} mV")


def zq_offset(runner, corner, code):
    """Comparator offset in mV and the reference that the sensed node meets, in volts."""
    folder = corner.folder / "zq_offset"
    runner.deck("zq_offset", zq_offset_deck(corner, code), folder)
    path = folder / "zq_offset.txt"
    text = path.read_text() if path.is_file() else ""
    rows = re.findall(rf"(?m)^zq ([01]) ({spice.NUMBER}) ({spice.NUMBER}) (\d+) ({spice.NUMBER})\s*$", text)
    recoveries = re.findall(rf"(?m)^recovery ({spice.NUMBER})\s*$", text)
    if sorted(row[0] for row in rows) != ["0", "1"] or len(recoveries) != 1:
        raise spice.SimulationError(f"the zq offset search gave {len(rows)} result rows and {len(recoveries)} "
                                    "recovery rows, not one for each swap setting and one recovery")
    by_swap = {int(row[0]): (float(row[1]), float(row[2]), int(row[3])) for row in rows}
    if any(undecided for _, _, undecided in by_swap.values()):
        raise spice.SimulationError("the zq comparator left a decision unresolved in the offset search")
    check_search(float(row[4]) for row in rows)
    recovery_mv = 1e3 * abs(float(recoveries[0]))
    if recovery_mv > ZQ_RECOVERY_MV:
        raise spice.SimulationError(f"the zq comparator's inputs were {recovery_mv:.3f} mV from their operating "
                                    f"point at the second firing, more than {ZQ_RECOVERY_MV} mV")
    offset, path_error = comparator_offset(by_swap[0][0], by_swap[1][0])
    return {"offset_mv": 1e3 * offset, "path_error_mv": 1e3 * path_error, "tap_v": by_swap[0][1],
            "reference_v": by_swap[0][1] + path_error}


def gain_deck(corner, pullup, pulldown, ladder_codes, pad_volts):
    """Far-end receivers with the pad held at PAD_VOLTS, one for each vref code."""
    pu, pd = deck.bus(pullup, 6, "vdd"), deck.bus(pulldown, 6, "vdd")
    boost = deck.bus(deck.Codes.boost, 3, "vdd")
    lines = ["* equaliser against vref", spice.includes(corner, deck.PARENTS), f".include {spice.ROOT / deck.BIAS_TABLE}",
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}"]
    for index, code in enumerate(ladder_codes):
        lines += [f"vpad{index} pad{index} 0 {pad_volts}",
                  f"xfar{index} 0 0 vdd {pu} {pd} vref{index} {boost} ibias{index} outp{index} outn{index} pad{index}"
                  " vdd vddq 0 dq_io",
                  f"xladder{index} {deck.bus(code, 6, 'vdd')} vref{index} vhalf{index} vddq 0 vref_ladder",
                  f"ibias{index} vdd ibias{index} {{ctle_bias}}"]
    echo = " ".join(f"$&v(vref{index}) $&v(outp{index}) $&v(outn{index})" for index in range(len(ladder_codes)))
    lines += [".control", "set num_threads=1", "op", f"echo {echo} > gain.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_gain(runner, corner, pullup, pulldown, ladder, vref_code, pad_volts):
    """d(ctle_diff)/d(vref) from codes VREF_SPAN either side of the step deck's code."""
    low, high = max(0, vref_code - VREF_SPAN), min(63, vref_code + VREF_SPAN)
    folder = corner.folder / "gain"
    runner.deck("gain", gain_deck(corner, pullup, pulldown, (low, high), pad_volts), folder)
    found = spice.numbers(folder / "gain.txt", 6, "the equaliser gain deck")
    vref = found[0::3]
    difference = [p - n for p, n in zip(found[1::3], found[2::3])]
    if vref[1] - vref[0] < 0.5 * (ladder[high] - ladder[low]):
        raise spice.SimulationError("the vref codes of the gain deck gave no spread of vref")
    return (difference[1] - difference[0]) / (vref[1] - vref[0])


def step_stimulus(steps):
    """Each stream of STEPS, (stream, bit, direction) triples, steps at its bit, from zero to one or from
    one to zero; the streams not named stay zero. The deck stops STEP_STOP_PS after the last step."""
    names = [name for name, _, _ in steps]
    if (not steps or len(set(names)) != len(names) or set(names) - {"dq", "nbr_a", "nbr_b"}
            or any(bit < 1 or direction not in (1, -1) for _, bit, direction in steps)):
        raise ValueError(f"steps must name dq, nbr_a or nbr_b once each, at bit 1 or later, rising or falling: {steps}")
    stop = deck.CLOCK_START + max(bit for _, bit, _ in steps) * deck.UI + (STEP_STOP_PS + 20) * 1e-12
    count = 8 * int(numpy.ceil(((stop - deck.CLOCK_START) / deck.UI + 8) / 8))
    streams = {name: [0] * count for name in ("dq", "nbr_a", "nbr_b")}
    for name, bit, direction in steps:
        first, second = (0, 1) if direction > 0 else (1, 0)
        streams[name] = [first] * bit + [second] * (count - bit)
    return deck.Stimulus(streams["dq"], streams["nbr_a"], streams["nbr_b"], stimulus.DQS_DELAY,
                         stimulus.RESET_RELEASE, stop)


def step_references(steps):
    """Reference times of the steps of a deck by stream, checked to rise in time order."""
    references = [(name, deck.CLOCK_START + bit * deck.UI) for name, bit, _ in steps]
    if any(later <= earlier for (_, earlier), (_, later) in zip(references, references[1:])):
        raise ValueError(f"the steps of one deck must come in time order: {steps}")
    return references


def settled_level(t, wave_mv, last_row, what):
    """Level of the wave's last SETTLE_WINDOW_PS, which the rows after the record's end take, once the
    drift between the window's two halves, carried on to LAST_ROW, is within SETTLE_MV. Each half is
    one strobe period, so the serializer's clock ripple averages out."""
    half = 0.5 * SETTLE_WINDOW_PS * 1e-12
    end = t[-1]
    first = (t >= end - 2 * half) & (t < end - half)
    second = t >= end - half
    if first.sum() < 2 or second.sum() < 2 or t[0] > end - 2 * half:
        raise measure.MeasureError(f"{what}: too few samples in the last {SETTLE_WINDOW_PS} ps for a settled level")
    early, late = float(numpy.mean(wave_mv[first])), float(numpy.mean(wave_mv[second]))
    drift = abs(late - early) * (last_row - (end - half)) / half
    if drift > SETTLE_MV:
        raise measure.MeasureError(f"{what}: not settled when the record ends, {late - early:.3f} mV between the "
                                   f"halves of its last {SETTLE_WINDOW_PS} ps, {drift:.2f} mV carried on to the "
                                   f"last step row against {SETTLE_MV} mV")
    return late


def settled_column(t, wave, reference, what, end=None, quiet_ps=QUIET_PS):
    """WAVE on the step grid after its level before the step is taken off, in mV, with that level. Rows
    past the end of a record that stops early, or past END where the next step of the deck begins,
    hold its settled level."""
    # The near pad leaves its zero level about 0.2 ns before the reference time, so the quiet window
    # ends two bits early.
    quiet_end = reference - 2 * deck.UI
    quiet = (t >= quiet_end - quiet_ps * 1e-12) & (t <= quiet_end)
    if t[0] > quiet_end - quiet_ps * 1e-12 or quiet.sum() < 2:
        raise measure.MeasureError(f"{what}: no record of the {quiet_ps} ps before the step")
    before = float(numpy.mean(wave[quiet]))
    ripple = 1e3 * float(numpy.ptp(wave[quiet]))
    if ripple > SETTLE_MV:
        raise measure.MeasureError(f"{what}: the level before the step moves by {ripple:.2f} mV, more than {SETTLE_MV} mV")
    grid = reference + numpy.arange(STEP_FIRST_PS, STEP_LAST_PS + STEP_GRID_PS, STEP_GRID_PS) * 1e-12
    if end is None:
        if t[-1] < reference + STEP_STOP_PS * 1e-12:
            raise measure.MeasureError(f"{what}: the record ends before {STEP_STOP_PS} ps after the step")
    else:
        if end < reference + SETTLE_WINDOW_PS * 1e-12:
            raise measure.MeasureError(f"{what}: the next step comes less than {SETTLE_WINDOW_PS} ps after this one")
        t, wave = t[t <= end], wave[t <= end]
    column = 1e3 * (numpy.interp(grid, t, wave) - before)
    if t[-1] < grid[-1]:
        column[grid > t[-1]] = settled_level(t, 1e3 * (wave - before), grid[-1], what)
    return column, 1e3 * before, quiet


def step_columns(folder, references):
    """ctle_diff on the step grid for each (stream, reference time) of a deck, in time order, after the
    level before that step is taken off, in mV. Each column ends where the next step begins. Returns the
    columns and the levels by stream, and the record with the quiet window of each step."""
    t, waves = measure.read_wrdata(folder / "lane.txt", ["ctle_diff", "near_pad", "far_pad"])
    columns, zeros, quiets = {}, {}, {}
    for index, (name, reference) in enumerate(references):
        end = references[index + 1][1] if index + 1 < len(references) else None
        columns[name], zeros[name], quiets[name] = settled_column(t, waves["ctle_diff"], reference,
                                                                  f"{folder} {name}", end)
    return columns, zeros, (t, waves, quiets)


def crossing_pads(records, crosstalk, launch):
    """Each edge's pad record with each neighbour's far-pad crosstalk added, the neighbour launched
    LAUNCH after the DQ's reference time as the byte's own DQs are. Past its record the crosstalk holds
    its last value. The sum keeps the edge's own time points: on the union with the crosstalk's points
    the replay took more CPU in a development run at tt."""
    pads = {}
    for edge, (t, pad) in records.items():
        for name, (tau, wave) in crosstalk.items():
            added = numpy.interp(t, tau + REPLAY_LEAD + launch, wave, left=0.0, right=wave[-1])
            pads[f"{edge}_{name}"] = (t, pad + added)
    return pads


def replay_deck(corner, records, ladder, check_code, pads=None):
    """The far pad's recorded rising and falling steps replayed into one equaliser per edge and vref
    code, each loaded as in the lane, and one more on each edge at CHECK_CODE. The step at the pad
    does not depend on vref, so one whole deck per edge serves every code. Vref comes from a source at
    the ladder's voltage for the code, with the wire of the lane; against the ladder itself this moved the
    steps by at most 3.4 mV in a development run at ff, and the check replica bounds it in every run.
    PADS, named EDGE_NEIGHBOUR, are the edges with a neighbour's crosstalk added, each replayed at
    CHECK_CODE too."""
    pads = pads or {}
    boost = deck.bus(deck.Codes.boost, 3, "vdd")
    lines = ["* DQ edges against vref", spice.includes(corner, deck.PARENTS), f".include {spice.ROOT / deck.BIAS_TABLE}",
             f"vdd vdd 0 {corner.vdd}", "vclock clock 0 0 $ one slicer in reset and one evaluating, as in the step decks",
             f"vclockb clockb 0 pwl(0 0 {deck.HELD_CLOCK_RISE:.4g} 0 {deck.HELD_CLOCK_RISE + deck.BENCH_EDGE:.4g} "
             f"{corner.vdd})"]
    replicas = ([(edge, code, edge) for edge in ("rise", "fall") for code in EDGE_CODES]
                + [("rise", check_code, "rise"), ("fall", check_code, "fall")]
                + [(source.split("_")[0], check_code, source) for source in pads])
    for source, (t, pad) in {**records, **pads}.items():
        lines.append(f"b{source} pad_{source} 0 {spice.pwl(list(zip(t, pad)))}")
    for index, (edge, code, source) in enumerate(replicas):
        name = f"{edge}{index}"
        lines += [f"xequaliser_{name} pad_{source} vref_{name} {boost} ibias_{name} outp_{name} outn_{name} vdd 0 ctle",
                  f"ibias_{name} vdd ibias_{name} {{ctle_bias}}",
                  f"vref_{name} vref_{name} 0 {ladder[code]:.6f}",
                  f"cw_vref_{name} vref_{name} 0 15f $ ~100 um to the equaliser",
                  f"cw_outp_{name} outp_{name} 0 7.5f $ ~50 um to both slicers",
                  f"cw_outn_{name} outn_{name} 0 7.5f $ ~50 um to both slicers",
                  f"xslicer_even_{name} outp_{name} outn_{name} clock qe_{name} qeb_{name} vdd 0 strongarm",
                  f"xslicer_odd_{name} outp_{name} outn_{name} clockb qo_{name} qob_{name} vdd 0 strongarm"]
    names = [f"{edge}{index}" for index, (edge, _, _) in enumerate(replicas)]
    stop = min(t[-1] for t, _ in records.values())
    lines += ["", deck.OPTIONS, f".save {' '.join(f'v(outp_{name}) v(outn_{name})' for name in names)}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 7p {stop:.6g}",
              *(f"let {name} = v(outp_{name}) - v(outn_{name})" for name in names),
              f"wrdata replay.txt {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", replicas, names


def replay_record(path, reference):
    """The far pad of a step deck from REPLAY_LEAD before its step on, with its time starting at 0."""
    t, waves = measure.read_wrdata(path, ["far_pad"])
    start = reference - REPLAY_LEAD
    if t[0] > start:
        raise measure.MeasureError(f"{path}: the record starts after {REPLAY_LEAD * 1e9:g} ns before the step")
    kept = t > start
    return (numpy.concatenate(([0.0], t[kept] - start)),
            numpy.concatenate(([numpy.interp(start, t, waves["far_pad"])], waves["far_pad"][kept])))


def dq_edges(runner, corner, folder, ladder, check_code, direct, sources, crosstalk, launch):
    """Rising and falling DQ steps at every code of EDGE_CODES from the far pads of the step decks that
    SOURCES names ({edge: (folder name, reference time)}), and the neighbours' responses at the DQ's own
    crossings. Writes edges.txt, levels.txt and step.txt. DIRECT is the rising step deck's own column at
    CHECK_CODE, which the replay must meet within REPLAY_TOLERANCE_MV. Each pad is replayed from
    REPLAY_LEAD before its step, because the equalisers start at their operating point and the record
    before that is flat. CROSSTALK holds each neighbour's far-pad crosstalk against its own reference
    time, and LAUNCH is the DQ's launch time."""
    records = {edge: replay_record(corner.folder / sources[edge][0] / "lane.txt", sources[edge][1])
               for edge in ("rise", "fall")}
    pads = crossing_pads(records, crosstalk, launch)
    text, replicas, names = replay_deck(corner, records, ladder, check_code, pads)
    runner.deck("replay", text, corner.folder / "replay")
    t, waves = measure.read_wrdata(corner.folder / "replay" / "replay.txt", names)
    columns, levels = [], []
    for name in names:
        column, before, _ = settled_column(t, waves[name], REPLAY_LEAD, f"replay {name}", quiet_ps=REPLAY_QUIET_PS)
        columns.append(column)
        levels.append(before)
    count = len(EDGE_CODES)
    checked = {edge: columns[2 * count + index] for index, edge in enumerate(("rise", "fall"))}
    error = float(numpy.max(numpy.abs(checked["rise"] - direct)))
    if error > REPLAY_TOLERANCE_MV:
        raise spice.SimulationError(f"the replayed rising step at vref code {check_code} is {error:.1f} mV from "
                                    f"the whole deck's, more than {REPLAY_TOLERANCE_MV} mV")

    # NEIGHBOURS AT THE DQ'S CROSSINGS
    # The same equaliser with and without the crosstalk on its pad, so the difference is the neighbour's
    # response where the DQ's edge is decided. Both DQ edges are equally common, so their mean is taken.
    responses = {name: [] for name in crosstalk}
    for column, (edge, _, source) in zip(columns, replicas):
        if source in pads:
            responses[source.split("_", 1)[1]].append(column - checked[edge])
    neighbours = {name: numpy.mean(found, axis=0) for name, found in responses.items()}

    grid = numpy.arange(STEP_FIRST_PS, STEP_LAST_PS + STEP_GRID_PS, STEP_GRID_PS)
    write_file(folder, "edges", corner.name,
               [(int(t_ps), *(f"{columns[edge * count + index][row]:.4f}" for index in range(count) for edge in (0, 1)))
                for row, t_ps in enumerate(grid)])
    write_file(folder, "levels", corner.name,
               [(code, f"{ladder[code]:.6f}", f"{levels[index]:.4f}", f"{levels[count + index]:.4f}")
                for index, code in enumerate(EDGE_CODES)])
    write_file(folder, "step", corner.name,
               [(int(t_ps), *(f"{neighbours[name][row]:.4f}" for name in ("nbr_a", "nbr_b")))
                for row, t_ps in enumerate(grid)])
    return error, neighbours


def far_crosstalk(record, references):
    """Far-pad crosstalk of each neighbour of REFERENCES from the DQ's rising step deck, in volts against
    its reference time, from two bits before its step to the next step of the deck."""
    t, waves, _ = record
    found = {}
    for index, (name, reference) in enumerate(references):
        if name == "dq":
            continue
        end = references[index + 1][1]
        quiet_end = reference - 2 * deck.UI
        quiet = (t >= quiet_end - QUIET_PS * 1e-12) & (t <= quiet_end)
        if t[0] > quiet_end - QUIET_PS * 1e-12 or quiet.sum() < 2:
            raise measure.MeasureError(f"step_rise {name}: no record of the {QUIET_PS} ps before the step")
        kept = (t > quiet_end) & (t <= end)
        found[name] = (t[kept] - reference, waves["far_pad"][kept] - float(numpy.mean(waves["far_pad"][quiet])))
    return found


def launch_time(record, reference):
    """From the stepping bit's reference time to the 50 % crossing of the near pad."""
    t, waves, quiet = record
    low = float(numpy.mean(waves["near_pad"][quiet]))
    high = float(waves["near_pad"][-1])
    after = t > reference - 2 * deck.UI
    return measure.crossing_times(t[after], waves["near_pad"][after], (low + high) / 2, "rise")[0] - reference


def strobe_stimulus(corner):
    """The strobe deck's source, one period early so that the line settles sooner. The phases against
    the bit grid are taken modulo the period, so the shift leaves them as they are."""
    return dataclasses.replace(stimulus.stimulus(corner, 0, 16), dqs_delay=stimulus.DQS_DELAY - deck.STROBE_PERIOD,
                               stop=STROBE_STOP)


def strobe_phases(folder):
    """Rising edges of strobe_out and strobe_outb against the bit reference grid, modulo one strobe period."""
    t, waves = measure.read_wrdata(folder / "lane.txt", ["strobe_out", "strobe_outb"])
    if t[-1] < STROBE_STOP - 2 * deck.STROBE_PERIOD:
        raise measure.MeasureError(f"{folder}: the strobe record ends at {t[-1] * 1e9:.2f} ns, before "
                                   f"{(STROBE_STOP - 2 * deck.STROBE_PERIOD) * 1e9:.2f} ns")
    late = t > STROBE_FROM
    phases = []
    for name in ("strobe_out", "strobe_outb"):
        wave = waves[name][late]
        edges = measure.crossing_times(t[late], wave, 0.5 * (wave.max() + wave.min()), "rise")
        phases.append(measure.circular_phase(edges - deck.CLOCK_START, deck.STROBE_PERIOD))
    return phases


def codes_nearest(pullup_table, pulldown_table):
    return codes.nearest(pullup_table, TARGET_OHM), codes.nearest(pulldown_table, TARGET_OHM)


def codes_expected(pullup_table, pulldown_table):
    """The codes that ZQ calibration should find. The successive approximation settles on the highest
    code whose leg is still at or above its target: 240 ohm for the pull-up, and the replica pull-up at
    that code for the pull-down. The step responses start at these codes, and run again only where the
    logic finds others."""
    pullup = max([code for code, ohm in pullup_table.items() if ohm >= TARGET_OHM], default=0)
    target = pullup_table[pullup]
    return pullup, max([code for code, ohm in pulldown_table.items() if ohm >= target], default=0)


def channel_parameters(runner, corner, folder, pullup, pulldown, ladder):
    """Step responses, equaliser zero level and gain, strobe phases and launch time at the ZQ codes given.
    Writes step.txt and returns the values of CHANNEL_KEYS."""
    high, low = far_levels(runner, corner, pullup, pulldown)
    vref_code = codes.nearest(ladder, 0.5 * (high + low))

    def lane_deck(label, stimulus, parts, delay=0):
        lane_codes = deck.Codes(pullup, pulldown, vref_code, delay)
        return runner.deck("lane", deck.lane(corner, lane_codes, stimulus, parts), corner.folder / label)

    # The neighbours step up first in the rising deck, eleven bits apart, with the DQ at its zero level. Only their crosstalk at the far pad is kept, and the replay adds it to the DQ's own
    # edges, because the equaliser's gain at the zero level is not its gain where the DQ crosses.
    rising = runner.submit(lane_deck, "step_rise", step_stimulus(RISING_STEPS), ("write",))
    falling = runner.submit(lane_deck, "step_dq_fall", step_stimulus(FALLING_STEPS), ("write",))
    strobe = runner.submit(lane_deck, "strobe", strobe_stimulus(corner), ("strobe",))
    # The slicer decides where the equaliser is balanced, so the gain to vref is taken with the pad
    # between its two levels. At the zero level the DQ side is starved and the gain is a third as large.
    gain = runner.submit(vref_gain, runner, corner, pullup, pulldown, ladder, vref_code, 0.5 * (high + low))

    # The neighbours' own columns at the zero level are not taken, so their slicer's start and slow
    # settling there need not be quiet.
    references = step_references(RISING_STEPS)
    rising.result()
    columns, zeros, (t, waves, quiets) = step_columns(corner.folder / "step_rise",
                                                      [step for step in references if step[0] == "dq"])
    reference = dict(references)["dq"]
    launch = launch_time((t, waves, quiets["dq"]), reference)
    crosstalk = far_crosstalk((t, waves, quiets), references)
    falling.result()
    sources = {"rise": ("step_rise", reference), "fall": ("step_dq_fall", step_references(FALLING_STEPS)[0][1])}
    replay_error, crossing = dq_edges(runner, corner, folder, ladder, vref_code, columns["dq"], sources, crosstalk,
                                      launch)

    strobe.result()
    rise, riseb = strobe_phases(corner.folder / "strobe")
    gain_value = gain.result()
    return {"ctle_zero_mv": zeros["dq"], "vref_step_v": ladder[vref_code], "ctle_vref_gain": gain_value,
            "strobe_rise_ps": 1e12 * rise, "strobe_riseb_ps": 1e12 * riseb, "dq_launch_ps": 1e12 * launch,
            "vref_code": vref_code, "far_high_v": high, "far_low_v": low,
            "replay_error_mv": replay_error,
            **{f"{name}_peak_crossing_mv": float(numpy.max(numpy.abs(found))) for name, found in crossing.items()}}


def write_parameters(corner, folder, zq_codes=None, jobs=2):
    """Run the block simulations at CORNER and write every parameter file into FOLDER. The step
    responses run at ZQ_CODES (pull-up, pull-down) when given, else at the codes that calibration should find.
    Returns the codes used, the figures beside the files and the CPU seconds of each simulation."""
    folder = Path(folder)
    runner = Runner(jobs)
    try:
        delay = runner.submit(delay_table, runner, corner)
        slicer = runner.submit(slicer_offset, runner, corner)

        pullup_table, pulldown_table = runner.call("codes/legs", codes.zq_codes, corner)
        write_file(folder, "leg_pu", corner.name, code_rows(pullup_table, 4))
        write_file(folder, "leg_pd", corner.name, code_rows(pulldown_table, 4))
        nearest = codes_nearest(pullup_table, pulldown_table)
        pullup, pulldown = zq_codes if zq_codes is not None else codes_expected(pullup_table, pulldown_table)
        zq = runner.submit(zq_offset, runner, corner, nearest[0])

        ladder = runner.call("codes/ladder", codes.vref_table, corner)
        write_file(folder, "vref", corner.name, code_rows(ladder, 6))

        channel = channel_parameters(runner, corner, folder, pullup, pulldown, ladder)

        delays, supply_code0, supply_code255 = delay.result()
        write_file(folder, "delay", corner.name, delay_rows(*delays))
        comparator = zq.result()
        slicer_mv = slicer.result()
    finally:
        runner.pool.shutdown(wait=True, cancel_futures=True)

    # vhalf_v is the level that the sensed node must cross with the offset taken out, so the model's
    # comparator also carries the kickback error that the swap does not cancel.
    values = {"vdd": corner.vdd, "vddq": corner.vddq, "ui_ps": 1e12 * deck.UI, "vhalf_v": comparator["reference_v"],
              "zq_offset_mv": comparator["offset_mv"], "slicer_offset_mv": slicer_mv,
              "slicer_offset_3sigma_mv": SLICER_3SIGMA_MV,
              "strobe_supply_ps_per_mv_code0": supply_code0, "strobe_supply_ps_per_mv_code255": supply_code255,
              "vref_step_mv": 1e3 * (ladder[63] - ladder[0]) / 63,
              **{key: channel[key] for key in CHANNEL_KEYS}}
    write_values(folder, corner.name, values)
    return {"pullup": pullup, "pulldown": pulldown, "nearest_pullup": nearest[0], "nearest_pulldown": nearest[1],
            "values": values, "channel": channel, "comparator": comparator, "cpu_seconds": dict(runner.cpu)}


def rewrite_channel(corner, folder, zq_codes, jobs=2):
    """Step responses and the values that hang on the ZQ codes, again at ZQ_CODES, into a folder that
    write_parameters filled."""
    values = read_values(folder, corner.name)
    vref = read_table(folder, "vref", corner.name)
    ladder = {int(code): volts for code, volts in vref}
    runner = Runner(jobs)
    try:
        channel = channel_parameters(runner, corner, Path(folder), *zq_codes, ladder)
    finally:
        runner.pool.shutdown(wait=True, cancel_futures=True)
    values.update({key: channel[key] for key in CHANNEL_KEYS})
    write_values(folder, corner.name, values)
    return {"values": values, "channel": channel, "cpu_seconds": dict(runner.cpu)}


def main(arguments):
    """python3 -m train.params CORNER FOLDER WORK [JOBS]: the corner's files in FOLDER, outside sign-off,
    with the simulations run in WORK."""
    from train import corners

    if len(arguments) not in (3, 4):
        print("usage: python3 -m train.params CORNER FOLDER WORK [JOBS]", file=sys.stderr)
        return 2
    name, folder, work = arguments[0], Path(arguments[1]).resolve(), Path(arguments[2]).resolve()
    jobs = int(arguments[3]) if len(arguments) == 4 else 2
    corner = corners.prepare(work, [name])[name]
    result = write_parameters(corner, folder, jobs=jobs)
    for key, number in {"pullup_code": result["pullup"], "pulldown_code": result["pulldown"],
                        **result["values"], "vref_code": result["channel"]["vref_code"],
                        "zq_path_error_mv": result["comparator"]["path_error_mv"],
                        "vhalf_tap_v": result["comparator"]["tap_v"],
                        **{key: number for key, number in result["channel"].items() if "_peak_" in key}}.items():
        print(f"{key} = {number:.6g}")
    for label, seconds in sorted(result["cpu_seconds"].items()):
        print(f"cpu_seconds {label} {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
