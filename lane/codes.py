import re

from lane import spice

LEG_TARGET_OHM = 240.0
VREF_STEPS = 64


def bits(code, width):
    """Logic nets for a code, highest bit first, as the cells take their buses."""
    return " ".join("vdd" if code >> index & 1 else "0" for index in reversed(range(width)))


def zq_codes(corner):
    """Pull-up and pull-down codes nearest 240 ohm at VDDQ/2, from one operating point of all 64 codes of each leg."""
    lines = ["* leg sweep at vddq/2", spice.includes(corner),
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}"]
    for code in range(64):
        lines.append(f"vu{code} u{code} 0 {corner.vddq / 2}")
        lines.append(f"xu{code} u{code} vdd {bits(code, 6)} vddq 0 pod_leg_pu")
        lines.append(f"vd{code} d{code} 0 {corner.vddq / 2}")
        lines.append(f"xd{code} d{code} vdd {bits(code, 6)} vddq 0 pod_leg_pd")
    lines += [".control", "set num_threads=1", "op"]
    for code in range(64):
        lines.append(f"echo leg {code} $&i(vu{code}) $&i(vd{code})")
    lines += [".endc", ".end"]
    text = spice.run("\n".join(lines), corner.folder / "codes", "legs")

    pullup, pulldown = {}, {}
    for code, up, down in re.findall(rf"(?m)^leg (\d+) ({spice.NUMBER}) ({spice.NUMBER})\s*$", text):
        # ngspice counts a source's current from its + node through it, so the pull-up leg reads positive
        pullup[int(code)] = (corner.vddq / 2) / float(up)
        pulldown[int(code)] = (corner.vddq / 2) / -float(down)
    if len(pullup) != 64:
        raise spice.SimulationError(f"the leg sweep gave {len(pullup)} of 64 codes")
    for table, name in ((pullup, "pull-up"), (pulldown, "pull-down")):
        if any(not 0 < ohm < 1e5 for ohm in table.values()):
            raise spice.SimulationError(f"the {name} leg sweep gave a resistance out of any sane range")
    return pullup, pulldown


def nearest(table, target):
    return min(table, key=lambda code: (abs(table[code] - target), code))


def vref_table(corner):
    """Reference voltage of every ladder code, one operating point of 64 ladders."""
    lines = ["* vref ladder sweep", spice.includes(corner), f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}"]
    for code in range(VREF_STEPS):
        lines.append(f"xl{code} {bits(code, 6)} r{code} h{code} vddq 0 vref_ladder")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo ladder {code} $&v(r{code})" for code in range(VREF_STEPS)]
    lines += [".endc", ".end"]
    text = spice.run("\n".join(lines), corner.folder / "codes", "ladder")
    table = {int(code): float(volts) for code, volts in re.findall(rf"(?m)^ladder (\d+) ({spice.NUMBER})\s*$", text)}
    if len(table) != VREF_STEPS:
        raise spice.SimulationError(f"the ladder sweep gave {len(table)} of {VREF_STEPS} codes")
    return table
