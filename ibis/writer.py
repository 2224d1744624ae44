import textwrap

import numpy as np

from channel import build as channel
from ibis import characterise
from ibis.check import RUN_MARK

COLUMNS = ("typ", "min", "max")
COMPONENT = "burlap_strobe"
DRIVER_MODEL = "dq_driver"
ODT_MODEL = "dq_odt"
SELECTOR = "dq"
RAMP_LOW, RAMP_HIGH = 0.2, 0.8
LINE_WIDTH = 78

# The receiver thresholds are the trained reference of a POD pin (0.7 VDDQ at typical) plus and
# minus 100 mV. They are not characterised here and only satisfy the keywords of an input.
VREF_FRACTION = 0.7
THRESHOLD_V = 0.1


class WriterError(ValueError):
    pass


def listed(words):
    return f"{', '.join(words[:-1])} and {words[-1]}"


def columns_of(tables, field):
    return [np.asarray(getattr(tables[column], field), dtype=float) for column in COLUMNS]


def triple(values, unit="", digits=4):
    return "  ".join(f"{value:.{digits}g}{unit}" for value in values)


def table_lines(header, axis, columns, axis_format="{:8.3f}"):
    lines = [f"| {header}"]
    for index, value in enumerate(axis):
        lines.append(axis_format.format(value) + "".join(f"  {column[index]: .5e}" for column in columns))
    return lines


def c_comp_columns(values, corners):
    """C_comp as IBIS reads it: the typical column's value, then the smallest and the largest of all
    columns. VALUES and CORNERS are keyed by column. Returns the three values and the corner of each."""
    ordered = sorted(COLUMNS, key=lambda column: values[column])
    chosen = (COLUMNS[0], ordered[0], ordered[-1])
    return [values[column] for column in chosen], [corners[column] for column in chosen]


def controller_package():
    """Lumped series R and L and shunt C of the controller package that the channel model builds: bond
    wire, package trace and pin. R is the DC resistance, without the trace's skin branches."""
    package, trace = channel.CONTROLLER, channel.PACKAGE
    return {"R_pkg": package.bond_resistance + trace.resistance * package.trace_length,
            "L_pkg": package.bond_inductance + trace.inductance * package.trace_length,
            "C_pkg": trace.capacitance * package.trace_length + package.pin_capacitance}


def ramp(wave, times):
    """dV and dt between 20 % and 80 % of the swing of one V-t table."""
    start, end = wave[0], wave[-1]
    swing = end - start
    if abs(swing) < 1e-3:
        raise WriterError("a V-t table has no swing, so its ramp is undefined")
    crossings = []
    for fraction in (RAMP_LOW, RAMP_HIGH):
        level = start + fraction * swing
        beyond = np.nonzero((wave - level) * np.sign(swing) >= 0)[0]
        index = int(beyond[0])
        if index == 0:
            raise WriterError("a V-t table starts past 20 % of its swing")
        t0, t1, v0, v1 = times[index - 1], times[index], wave[index - 1], wave[index]
        crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return abs(RAMP_HIGH - RAMP_LOW) * abs(swing), crossings[1] - crossings[0]


def check(tables):
    missing = [column for column in COLUMNS if column not in tables]
    if missing:
        raise WriterError(f"no corner is given for the {', '.join(missing)} column")
    for column in COLUMNS:
        for field in ("pulldown", "pullup", "gnd_clamp", "power_clamp", "odt_power_clamp", "rising", "falling"):
            values = np.asarray(getattr(tables[column], field), dtype=float)
            if not np.all(np.isfinite(values)):
                raise WriterError(f"the {column} {field} table holds a value that is not finite")


def model_lines(name, model_type, tables, iv, clamp_iv, c_comp, volts, times):
    vddq = [tables[column].vddq for column in COLUMNS]
    temps = [tables[column].temp for column in COLUMNS]
    vref = VREF_FRACTION * vddq[0]
    lines = ["", f"[Model] {name}", f"Model_type {model_type}"]
    if model_type != "Input":
        lines += ["Polarity Non-Inverting", "Enable Active-High"]
    lines += [f"Vinl = {vref - THRESHOLD_V:.3f}", f"Vinh = {vref + THRESHOLD_V:.3f}",
              f"C_comp  {triple(c_comp, 'p', 4)}",
              "", f"[Temperature Range]  {triple(temps)}", f"[Voltage Range]  {triple(vddq)}"]

    if iv:
        lines += ["", "[Pulldown]"] + table_lines("voltage  I(typ)  I(min)  I(max)", volts, iv["pulldown"])
        lines += ["", "[Pullup]"] + table_lines("voltage  I(typ)  I(min)  I(max)", volts, iv["pullup"])
    lines += ["", "[GND Clamp]"] + table_lines("voltage  I(typ)  I(min)  I(max)", volts, clamp_iv["gnd_clamp"])
    lines += ["", "[POWER Clamp]"] + table_lines("voltage  I(typ)  I(min)  I(max)", volts, clamp_iv["power_clamp"])
    if not iv:
        return lines

    # RAMP AND WAVEFORMS
    fixture = characterise.FIXTURE_OHM
    rises = [ramp(wave, times) for wave in iv["rising"]]
    falls = [ramp(wave, times) for wave in iv["falling"]]
    lines += ["", "[Ramp]", "| variable  typ  min  max",
              "dV/dt_r  " + "  ".join(f"{dv:.4f}/{1e12 * dt:.2f}p" for dv, dt in rises),
              "dV/dt_f  " + "  ".join(f"{dv:.4f}/{1e12 * dt:.2f}p" for dv, dt in falls),
              f"R_load = {fixture}"]
    for keyword, waves in (("Rising Waveform", iv["rising"]), ("Falling Waveform", iv["falling"])):
        lines += ["", f"[{keyword}]", f"R_fixture = {fixture}", f"V_fixture = {vddq[0]:g}",
                  f"V_fixture_min = {vddq[1]:g}", f"V_fixture_max = {vddq[2]:g}"]
        lines += table_lines("time  V(typ)  V(min)  V(max)", 1e9 * times, waves, "{:8.4f}n")
    return lines


def ibis_text(tables, corners, generator, run):
    """The IBIS file of the pin from TABLES, a characterise.Tables for each of typ, min and max, whose
    corners CORNERS names. GENERATOR and RUN go into the header comment."""
    check(tables)
    volts, times = characterise.sweep_volts(), characterise.wave_times()
    codes = ", ".join(f"{column} {tables[column].pullup_code} and {tables[column].pulldown_code}" for column in COLUMNS)
    driver_c, driver_corners = c_comp_columns({column: tables[column].c_comp for column in COLUMNS}, corners)
    odt_c, odt_corners = c_comp_columns({column: tables[column].c_comp_odt for column in COLUMNS}, corners)
    package = controller_package()

    notes = (f"One DQ pin of the burlap-strobe slice. The I-V and V-t tables hold the "
             f"{listed([corners[column] for column in COLUMNS])} corners as typical, minimum and maximum, the "
             "weak and strong corners that IBIS asks for there, each at the pull-up and pull-down codes that ZQ "
             f"calibration finds at that corner ({codes}). C_comp holds the typical corner's value and the "
             "smallest and largest of the three corners' values, here the "
             f"{listed(driver_corners)} values for {DRIVER_MODEL} and the {listed(odt_corners)} values for "
             f"{ODT_MODEL} (typical, minimum, maximum). The V-t tables start at the input edge of the pre-driver. "
             "The package values are the wire-bond controller package of the project's channel model, lumped, "
             "with its DC resistance. That channel model holds the same package, so a simulation with this "
             "file and the project's channel must not add the package a second time. The receiver thresholds "
             "are placeholders at the trained reference plus and minus 100 mV.")
    lines = [*textwrap.wrap(f"Generated by {generator} from ngspice runs of the schematic. Generate it "
                            "again rather than editing it.", LINE_WIDTH - 2, initial_indent="| ",
                            subsequent_indent="| "),
             f"{RUN_MARK} {run}",
             "[IBIS Ver]  5.0", f"[File Name]  {COMPONENT}.ibs", "[File Rev]  1.0",
             "[Source]  ngspice runs of the schematic on the SKY130 PDK",
             *textwrap.wrap(f"[Notes]  {notes}", LINE_WIDTH),
             "", f"[Component]  {COMPONENT}", "[Manufacturer]  burlap-strobe",
             "[Package]", "| variable  typ  min  max", f"R_pkg  {package['R_pkg']:.4g}  NA  NA",
             f"L_pkg  {1e9 * package['L_pkg']:.4g}nH  NA  NA", f"C_pkg  {1e12 * package['C_pkg']:.4g}pF  NA  NA",
             "", "[Pin]  signal_name  model_name", f"DQ    dq    {SELECTOR}", "VDDQ  vddq  POWER", "VSS   vss   GND",
             "", f"[Model Selector]  {SELECTOR}", f"{DRIVER_MODEL}  driver at the ZQ codes",
             f"{ODT_MODEL}  60 ohm termination at the ZQ pull-up code"]

    iv = {field: columns_of(tables, field) for field in ("pulldown", "pullup", "rising", "falling")}
    driver_clamps = {field: columns_of(tables, field) for field in ("gnd_clamp", "power_clamp")}
    odt_clamps = {"gnd_clamp": driver_clamps["gnd_clamp"], "power_clamp": columns_of(tables, "odt_power_clamp")}
    lines += model_lines(DRIVER_MODEL, "I/O", tables, iv, driver_clamps, [1e12 * value for value in driver_c],
                         volts, times)
    lines += model_lines(ODT_MODEL, "Input", tables, None, odt_clamps, [1e12 * value for value in odt_c], volts, times)
    lines += ["", "[End]"]
    return "\n".join(lines) + "\n"
