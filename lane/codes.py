import re

from lane import spice

LEG_TARGET_OHM = 240.0
VREF_STEPS = 64


def sweep_control(corner, probes, label, count=64):
    """Control lines that step a 6-bit code on sources vc5..vc0 and print PROBES at each operating point."""
    lines = [".control", "set num_threads=1"]
    for code in range(count):
        lines += [f"alter vc{index} dc={corner.vdd if code >> index & 1 else 0}" for index in range(6)]
        lines += ["op", f"echo {label} {code} " + " ".join(f"$&{probe}" for probe in probes) + f" >> {label}.txt"]
    return lines + [".endc", ".end"]


def code_sources():
    return [f"vc{index} c{index} 0 0" for index in range(6)]


def read_sweep(folder, label, columns, count=64):
    path = folder / f"{label}.txt"
    text = path.read_text() if path.is_file() else ""
    rows = re.findall(rf"(?m)^{label} (\d+)" + rf" ({spice.NUMBER})" * columns + r"\s*$", text)
    table = {int(row[0]): [float(value) for value in row[1:]] for row in rows}
    if sorted(table) != list(range(count)):
        raise spice.SimulationError(f"the {label} sweep gave {len(table)} of {count} codes")
    return table


def zq_codes(corner):
    """Leg resistance at VDDQ/2 against code, for the pull-up and the pull-down leg."""
    lines = ["* leg sweep at vddq/2", spice.includes(corner), f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}",
             *code_sources(),
             f"vup up 0 {corner.vddq / 2}", "xup up vdd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu",
             f"vdown down 0 {corner.vddq / 2}", "xdown down vdd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd"]
    lines += sweep_control(corner, ["i(vup)", "i(vdown)"], "leg")
    spice.run("\n".join(lines), corner.folder / "codes", "legs")
    table = read_sweep(corner.folder / "codes", "leg", 2)

    # ngspice counts a source's current from its + node through it, so the pull-up leg reads positive
    pullup = {code: (corner.vddq / 2) / up for code, (up, _) in table.items() if up > 0}
    pulldown = {code: (corner.vddq / 2) / -down for code, (_, down) in table.items() if down < 0}
    if len(pullup) != 64 or len(pulldown) != 64:
        raise spice.SimulationError("a leg drew current the wrong way at some code")
    return pullup, pulldown


def nearest(table, target):
    return min(table, key=lambda code: (abs(table[code] - target), code))


def vref_table(corner):
    """Reference voltage against ladder code."""
    lines = ["* vref ladder sweep", spice.includes(corner), f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}",
             *code_sources(), "xladder c5 c4 c3 c2 c1 c0 vref vhalf vddq 0 vref_ladder"]
    lines += sweep_control(corner, ["v(vref)"], "ladder", VREF_STEPS)
    spice.run("\n".join(lines), corner.folder / "codes", "ladder")
    table = read_sweep(corner.folder / "codes", "ladder", 1, VREF_STEPS)
    return {code: row[0] for code, row in table.items()}
