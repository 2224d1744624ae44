from dataclasses import dataclass

import numpy as np

from lane import deck, spice

PARENTS = ("circuits/pod_driver.spice", "circuits/dq_io.spice")
BOOST_CODE = 7

# Common voltage and time axes of the three corners. Every I-V table, the clamps included, spans -VDDQ
# to 2 VDDQ of the fast corner, so the typical and slow columns need no extrapolation.
SWEEP_START, SWEEP_STOP, SWEEP_STEP = -1.9, 3.8, 0.1
# The static tables come from a slow ramp, 0.1 V a microsecond, through which about 1.5 pF of pin
# capacitance draws 0.15 uA.
RAMP_STEP_TIME = 1e-6
WAVE_POINTS, WAVE_STEP = 100, 15e-12

# Driver input edges of the waveform deck and the fixture of the V-t tables
RISE_AT, FALL_AT, WAVE_STOP = 1e-9, 4e-9, 7e-9
FIXTURE_OHM = 50
CAP_FREQUENCY = 100e6


@dataclass
class Tables:
    vddq: float
    temp: float
    pullup_code: int
    pulldown_code: int
    pulldown: np.ndarray        # on sweep_volts(), ground referenced
    pullup: np.ndarray          # on sweep_volts(), VDDQ referenced
    gnd_clamp: np.ndarray       # on sweep_volts()
    power_clamp: np.ndarray     # on sweep_volts(), VDDQ referenced
    odt_power_clamp: np.ndarray
    rising: np.ndarray          # on wave_times()
    falling: np.ndarray
    c_comp: float
    c_comp_odt: float


def sweep_volts():
    return np.round(np.arange(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1) * SWEEP_STEP + SWEEP_START, 6)


def wave_times():
    return np.arange(WAVE_POINTS) * WAVE_STEP


# DECKS

def pin(name, d, oe, odt_en, codes, ibias="0"):
    """One DQ I/O as the lane places it, with its receiver held off unless IBIAS is given."""
    pu, pd = deck.bus(codes[0], 6, "vdd"), deck.bus(codes[1], 6, "vdd")
    return (f"x{name} {d} {oe} {odt_en} {pu} {pd} vddq {deck.bus(BOOST_CODE, 3, 'vdd')} {ibias} outp_{name} "
            f"outn_{name} pad_{name} vdd vddq 0 dq_io")


STATES = {"low": ("0", "vdd", "0", "ground"), "off_ground": ("0", "0", "0", "ground"),
          "high": ("vdd", "vdd", "0", "vddq"), "off_vddq": ("0", "0", "0", "vddq"), "odt": ("0", "0", "vdd", "vddq")}


def ramp_times():
    return np.arange(sweep_volts().size) * RAMP_STEP_TIME


def static_deck(corner, codes, state):
    """One state of the pin against a swept source, ground-referenced or at VDDQ minus the sweep. The
    current into the pin is read in a zero-volt source.

    The sweep is a transient ramp with a corner at every table voltage, so each one is a time point. A
    DC sweep fell back to gmin stepping at every point at ff (about 100 CPU s a state). In the ramp only
    the operating point at its start needs it."""
    d, oe, odt_en, reference = STATES[state]
    control = "sweep 0" if reference == "ground" else "vddq sweep"
    ramp = " ".join(f"{time:g} {volts:g}" for time, volts in zip(ramp_times(), sweep_volts()))
    stop = ramp_times()[-1]
    lines = [f"* ibis static table, {state}", spice.includes(corner, PARENTS),
             f".include {spice.ROOT / deck.BIAS_TABLE}",
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}", f"vsweep sweep 0 pwl({ramp})",
             pin(state, d, oe, odt_en, codes, "ibias" if state == "odt" else "0"),
             f"e{state} source 0 {control} 1", f"v{state} source pad_{state} 0"]
    if state == "odt":
        lines.append("ictle vdd ibias {ctle_bias}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {RAMP_STEP_TIME / 4:g} {stop:g} 0 {RAMP_STEP_TIME / 2:g}",
              f"wrdata static.txt v(sweep) i(v{state})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(corner, codes):
    """The pin off and with its termination on, each at VDDQ/2 with an AC source."""
    lines = ["* ibis pin capacitance", spice.includes(corner, PARENTS), f".include {spice.ROOT / deck.BIAS_TABLE}",
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}",
             pin("cap", "0", "0", "0", codes), f"vcap pad_cap 0 dc {corner.vddq / 2:g} ac 1",
             pin("cap_odt", "0", "0", "vdd", codes, "ibias"), "ictle vdd ibias {ctle_bias}",
             f"vcap_odt pad_cap_odt 0 dc {corner.vddq / 2:g} ac 1",
             ".control", "set num_threads=1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
             f"let c_driver = -imag(i(vcap)) / (2 * pi * {CAP_FREQUENCY:g})",
             f"let c_odt = -imag(i(vcap_odt)) / (2 * pi * {CAP_FREQUENCY:g})",
             "echo $&c_driver $&c_odt > capacitance.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_deck(corner, codes):
    """The driver into the fixture, one rising and one falling input edge from a bench source."""
    edge = deck.BENCH_EDGE
    points = [(0, 0), (RISE_AT, 0), (RISE_AT + edge, corner.vdd), (FALL_AT, corner.vdd), (FALL_AT + edge, 0)]
    lines = ["* ibis waveforms", spice.includes(corner, PARENTS),
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}",
             f"vd d_src 0 pwl({' '.join(f'{t:g} {v:g}' for t, v in points)})", f"rd d_src d {deck.SOURCE_OHM}",
             pin("wave", "d", "vdd", "0", codes), f"rfixture pad_wave vddq {FIXTURE_OHM}",
             ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"tran 2p {WAVE_STOP:g} 0 5p", "wrdata wave.txt v(pad_wave)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# TABLES

def read_columns(path, columns, what):
    try:
        table = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{what} is unreadable: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{what} does not hold {columns} finite columns")
    return table


def split_static(volts, vddq, low, off_ground, high, off_vddq, odt):
    """Pull-up, pull-down and clamp tables from the currents into the pin (A) of every state, each on
    VOLTS (ground-referenced for low and off_ground, VDDQ minus the pad for the rest). The ground clamp
    carries the off-state current up to VDDQ and the power clamp what it adds above, so the clamps sum
    to the off state. The driver tables have the off state taken out."""
    volts = np.asarray(volts, dtype=float)
    off_ground = np.asarray(off_ground, dtype=float)
    off_at_vddq = np.interp(vddq, volts, off_ground)

    # Ground clamp
    gnd_clamp = np.where(volts <= vddq, off_ground, off_at_vddq)

    # Power clamp
    power_clamp = np.where(volts < 0, np.asarray(off_vddq) - off_at_vddq, 0.0)

    # Termination above the ground clamp
    # Near 2 VDDQ the pad falls below the start of the ground-referenced axis (down to -2.09 V at ss).
    # The ground part follows the last segment of the off-state table there, as a simulator extends the
    # ground clamp, so that the termination keeps its slope instead of taking up the diode current.
    pad = np.minimum(vddq - volts, vddq)
    slope = (off_ground[1] - off_ground[0]) / (volts[1] - volts[0])
    ground_part = np.where(pad < volts[0], off_ground[0] + slope * (pad - volts[0]), np.interp(pad, volts, off_ground))
    odt_power_clamp = np.asarray(odt) - ground_part

    return {"pulldown": np.asarray(low) - off_ground, "pullup": np.asarray(high) - np.asarray(off_vddq),
            "gnd_clamp": gnd_clamp, "power_clamp": power_clamp, "odt_power_clamp": odt_power_clamp}


def ramp_currents(ramp, what):
    """The current column of a ramp record (time, sweep, current) at the table voltages. Every table
    voltage must be a time point of its own, because the ramp has a corner there."""
    rows = np.searchsorted(ramp[:, 0], ramp_times() - 1e-3 * RAMP_STEP_TIME)
    rows = np.minimum(rows, ramp.shape[0] - 1)
    if np.any(np.abs(ramp[rows, 0] - ramp_times()) > 1e-3 * RAMP_STEP_TIME):
        raise spice.SimulationError(f"{what} has no time point at some table voltage")
    if np.any(np.abs(ramp[rows, 1] - sweep_volts()) > 1e-6):
        raise spice.SimulationError(f"{what}'s sweep is not the table axis")
    return ramp[rows, 2]


def edge_window(times, volts, start):
    """The pad voltage on the V-t grid, with time zero at START."""
    grid = start + wave_times()
    if grid[-1] > times[-1]:
        raise spice.SimulationError("the waveform deck stopped before the end of the V-t window")
    return np.interp(grid, times, volts)


def characterise(corner, codes, folder):
    """Tables of CORNER's pin at CODES (pull-up, pull-down) from its ngspice runs under FOLDER."""
    currents = []
    for state in STATES:
        spice.run(static_deck(corner, codes, state), folder / state, "static")
        ramp = read_columns(folder / state / "static.txt", 3, f"the {state} deck's currents")
        currents.append(ramp_currents(ramp, f"the {state} deck"))
    # A source's current runs from its + node to its - node, which is into the pin here.
    tables = split_static(sweep_volts(), corner.vddq, *currents)
    spice.run(capacitance_deck(corner, codes), folder / "capacitance", "capacitance")
    c_driver, c_odt = spice.numbers(folder / "capacitance" / "capacitance.txt", 2, "the capacitance deck")

    spice.run(wave_deck(corner, codes), folder / "wave", "wave")
    wave = read_columns(folder / "wave" / "wave.txt", 2, "the waveform deck")
    return Tables(vddq=corner.vddq, temp=corner.temp, pullup_code=codes[0], pulldown_code=codes[1],
                  rising=edge_window(wave[:, 0], wave[:, 1], RISE_AT),
                  falling=edge_window(wave[:, 0], wave[:, 1], FALL_AT),
                  c_comp=c_driver, c_comp_odt=c_odt, **tables)
