from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import nnls


# Z = resistance + skin * sqrt(f) * (1 + j) + j * omega * inductance
# Y = j * omega * capacitance * (1 - j * loss_tangent)
@dataclass(frozen=True)
class Trace:
    inductance: float
    capacitance: float
    mutual_inductance: float
    mutual_capacitance: float
    resistance: float
    skin: float
    loss_tangent: float


@dataclass(frozen=True)
class Package:
    bond_inductance: float
    bond_resistance: float
    bond_coupling: float
    trace_length: float
    pin_capacitance: float


# BOARD STRIPLINE
# A 4-mil, half-ounce trace in FR4 (er 4.2). L and C are those of a 44.7 ohm line because
# the internal inductance of the skin branches brings it to 50 ohm at 800 MHz.
# The skin coefficient is 10 times that of smooth copper (1.3e-3) and carries most of the
# 7 dB at 800 MHz. With smooth copper the channel loses 2.2 dB there, and 3.1 dB with
# 2.5 times for roughness and edge crowding.
BOARD = Trace(
    inductance=305.9e-9,          # H/m
    capacitance=152.8e-12,        # F/m
    mutual_inductance=18.35e-9,   # H/m, k = 0.06
    mutual_capacitance=9.17e-12,  # F/m, k = 0.06
    resistance=9.7,               # ohm/m
    skin=12.85e-3,                # ohm/m/sqrt(Hz)
    loss_tangent=0.025,
)

# The strobe pair is routed tighter than the DQ lines
BOARD_PAIR = Trace(
    inductance=305.9e-9,          # H/m
    capacitance=152.8e-12,        # F/m
    mutual_inductance=36.7e-9,    # H/m, k = 0.12
    mutual_capacitance=18.34e-12, # F/m, k = 0.12
    resistance=9.7,               # ohm/m
    skin=12.85e-3,                # ohm/m/sqrt(Hz)
    loss_tangent=0.025,
)

BOARD_LENGTH = 0.12               # m
DIMM_LENGTH = 0.04                # m
STUB_LENGTH = 8e-3                # m, via and branch to the second rank

# PACKAGE SUBSTRATE TRACE
# A 20 um trace, 50 ohm at 800 MHz like the board. Narrow traces over a near plane couple
# more by inductance than by capacitance, which is where most of the far-end crosstalk
# comes from.
PACKAGE = Trace(
    inductance=301.7e-9,          # H/m
    capacitance=143.8e-12,        # F/m
    mutual_inductance=30.2e-9,    # H/m, k = 0.10
    mutual_capacitance=7.19e-12,  # F/m, k = 0.05
    resistance=57.0,              # ohm/m
    skin=9.8e-3,                  # ohm/m/sqrt(Hz)
    loss_tangent=0.015,
)

CONTROLLER = Package(
    bond_inductance=3.0e-9,       # H
    bond_resistance=0.2,          # ohm
    bond_coupling=0.2,
    trace_length=12e-3,           # m
    pin_capacitance=0.5e-12,      # F
)

DRAM = Package(
    bond_inductance=1.5e-9,       # H
    bond_resistance=0.1,          # ohm
    bond_coupling=0.2,
    trace_length=4e-3,            # m
    pin_capacitance=0.4e-12,      # F
)

# DIMM CONNECTOR
CONNECTOR_INDUCTANCE = 1.5e-9     # H
CONNECTOR_CAPACITANCE = 0.6e-12   # F, split over both sides
CONNECTOR_COUPLING = 0.12
CONNECTOR_RESISTANCE = 0.05       # ohm

DIE_CAPACITANCE = 200e-15         # F, second-rank die pad only

# LADDER
SECTION_DELAY = 25e-12            # s
LOSS_SPACING = 2                  # sections
SKIN_POLES = (60e6, 600e6, 6e9)   # Hz
DEBYE_POLES = (60e6, 600e6, 6e9)  # Hz
FIT_BAND = (30e6, 6e9)            # Hz
REFERENCE_FREQUENCY = 800e6       # Hz, where C is the trace capacitance

OUTPUT = Path(__file__).with_name("channel.spice")


# FITS
@lru_cache
def skin_branches(trace):
    """Parallel R-L blocks in series whose impedance follows skin*sqrt(f)*(1+j)."""
    frequency = np.geomspace(*FIT_BAND, 300)
    target = trace.skin * np.sqrt(frequency) * (1 + 1j)
    basis = np.array([1j * frequency / pole / (1 + 1j * frequency / pole) for pole in SKIN_POLES]).T
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    vector = np.concatenate([(target * weight).real, (target * weight).imag])
    resistances, _ = nnls(matrix, vector)
    return [(r, r / (2 * np.pi * pole)) for r, pole in zip(resistances, SKIN_POLES) if r > 0]


@lru_cache
def debye_branches(trace):
    """Series R-C branches per farad of line capacitance, with conductance omega*C*tan(delta)."""
    frequency = np.geomspace(*FIT_BAND, 300)
    target = 2 * np.pi * frequency * trace.loss_tangent
    basis = np.array([(frequency / pole) ** 2 / (1 + (frequency / pole) ** 2) for pole in DEBYE_POLES]).T
    weight = 1 / target
    conductances, _ = nnls(basis * weight[:, None], target * weight)
    branches = [(1 / g, g / (2 * np.pi * pole)) for g, pole in zip(conductances, DEBYE_POLES) if g > 0]

    # Debye branches add capacitance below their poles, so the ideal part is trimmed to keep C at 800 MHz
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    added = sum((1 / (1 + 1j * omega * r * c) * c).real for r, c in branches)
    return 1 - added, branches


def series_impedance(trace, frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    skin = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in skin_branches(trace))
    return trace.resistance + skin + 1j * omega * trace.inductance


def shunt_admittance(trace, frequency):
    """Admittance to ground per farad of capacitance."""
    omega = 2 * np.pi * np.asarray(frequency)
    ideal, branches = debye_branches(trace)
    return 1j * omega * ideal + sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in branches)


def section_count(trace, length):
    delay = length * np.sqrt(trace.inductance * trace.capacitance)
    return max(1, int(round(delay / SECTION_DELAY)))


# NETLIST
class Writer:
    def __init__(self, lines, neighbours):
        self.lines = lines
        self.neighbours = neighbours
        self.text = []

    def add(self, *fields):
        self.text.append(" ".join(str(f) if isinstance(f, str) else f"{f:.6g}" for f in fields))

    def shunt(self, node, line, trace, length, lossy, tag):
        # Only the capacitance to ground carries dielectric loss, the mutual part is kept lossless
        grounded = trace.capacitance - trace.mutual_capacitance * sum(line in pair for pair in self.neighbours)
        ideal, branches = debye_branches(trace)
        self.add(f"c_{tag}", node, "0", grounded * (length - (1 - ideal) * lossy))
        if lossy == 0:
            return
        for index, (r, c) in enumerate(branches, 1):
            self.add(f"r_{tag}_d{index}", node, f"{tag}_d{index}", r / (grounded * lossy))
            self.add(f"c_{tag}_d{index}", f"{tag}_d{index}", "0", c * grounded * lossy)

    def trace(self, name, trace, length, start, end):
        count = section_count(trace, length)
        step = length / count
        skin = skin_branches(trace)
        coupling = trace.mutual_inductance / trace.inductance

        def node(line, index):
            if index == 0:
                return start[line]
            if index == count:
                return end[line]
            return f"{line}_{name}{index}"

        # Loss branches are lumped on every second section and node to save elements. The lumps
        # sit 50 ps apart, so the ripple they cause stays near 10 GHz.
        shunt_weight = [0.5 if index in (0, count) else 1.0 for index in range(count + 1)]
        anchors = sorted(set(range(0, count + 1, LOSS_SPACING)) | {count})
        loss_weight = dict.fromkeys(anchors, 0.0)
        for index, weight in enumerate(shunt_weight):
            loss_weight[min(anchors, key=lambda anchor: abs(anchor - index))] += weight
        series_weight = {index: min(LOSS_SPACING, count - index) for index in range(0, count, LOSS_SPACING)}

        for index in range(count + 1):
            for line in self.lines:
                self.shunt(node(line, index), line, trace, shunt_weight[index] * step,
                           loss_weight.get(index, 0.0) * step, f"{line}_{name}{index}")
            for first, second in self.neighbours:
                self.add(f"c_{first}_{second}_{name}{index}", node(first, index), node(second, index),
                         shunt_weight[index] * step * trace.mutual_capacitance)

        for index in range(count):
            for line in self.lines:
                tag = f"{line}_{name}{index}"
                if index not in series_weight:
                    self.add(f"l_{tag}", node(line, index), node(line, index + 1), trace.inductance * step)
                    continue
                lossy = series_weight[index] * step
                self.add(f"r_{tag}", node(line, index), f"{tag}_r", trace.resistance * lossy)
                inner = f"{tag}_s0"
                self.add(f"l_{tag}", f"{tag}_r", inner, trace.inductance * step)
                for block, (r, l) in enumerate(skin, 1):
                    outer = f"{tag}_s{block}" if block < len(skin) else node(line, index + 1)
                    self.add(f"r_{tag}_s{block}", inner, outer, r * lossy)
                    self.add(f"l_{tag}_s{block}", inner, outer, l * lossy)
                    inner = outer
            for first, second in self.neighbours:
                self.add(f"k_{first}_{second}_{name}{index}", f"l_{first}_{name}{index}",
                         f"l_{second}_{name}{index}", coupling)

    def inductor(self, name, inductance, resistance, coupling, start, end):
        for line in self.lines:
            self.add(f"r_{line}_{name}", start[line], f"{line}_{name}_r", resistance)
            self.add(f"l_{line}_{name}", f"{line}_{name}_r", end[line], inductance)
        for first, second in self.neighbours:
            self.add(f"k_{first}_{second}_{name}", f"l_{first}_{name}", f"l_{second}_{name}", coupling)

    def capacitor(self, name, capacitance, nodes):
        for line in self.lines:
            self.add(f"c_{line}_{name}", nodes[line], "0", capacitance)

    def package(self, name, package, die, pin):
        bond = {line: f"{line}_{name}_bond" for line in self.lines}
        self.inductor(f"{name}_bond", package.bond_inductance, package.bond_resistance,
                      package.bond_coupling, die, bond)
        self.trace(f"{name}_trace", PACKAGE, package.trace_length, bond, pin)
        self.capacitor(f"{name}_pin", package.pin_capacitance, pin)


def channel(name, lines, neighbours, board):
    writer = Writer(lines, neighbours)
    near = {line: f"near_{line}" for line in lines}
    far = {line: f"far_{line}" for line in lines}
    nodes = {key: {line: f"{line}_{key}" for line in lines}
             for key in ("pin", "connector_in", "connector_out", "tee", "rank2_pin", "rank2_die")}

    writer.add(f".subckt {name}", *[near[line] for line in lines], *[far[line] for line in lines])
    writer.add("* CONTROLLER PACKAGE")
    writer.package("controller", CONTROLLER, near, nodes["pin"])

    writer.add("* MOTHERBOARD")
    writer.trace("board", board, BOARD_LENGTH, nodes["pin"], nodes["connector_in"])

    writer.add("* DIMM CONNECTOR")
    writer.capacitor("connector_in", CONNECTOR_CAPACITANCE / 2, nodes["connector_in"])
    writer.inductor("connector", CONNECTOR_INDUCTANCE, CONNECTOR_RESISTANCE, CONNECTOR_COUPLING,
                    nodes["connector_in"], nodes["connector_out"])
    writer.capacitor("connector_out", CONNECTOR_CAPACITANCE / 2, nodes["connector_out"])

    writer.add("* DIMM")
    writer.trace("dimm", board, DIMM_LENGTH, nodes["connector_out"], nodes["tee"])

    writer.add("* FIRST RANK")
    writer.package("rank1", DRAM, far, nodes["tee"])

    writer.add("* SECOND RANK STUB")
    writer.trace("stub", board, STUB_LENGTH, nodes["tee"], nodes["rank2_pin"])
    writer.package("rank2", DRAM, nodes["rank2_die"], nodes["rank2_pin"])
    writer.capacitor("rank2_pad", DIE_CAPACITANCE, nodes["rank2_die"])

    writer.add(f".ends {name}")
    return writer.text


def netlist():
    text = ["* Generated by channel/build.py, do not edit by hand.", ""]
    text += channel("channel_dq", ["a", "dq", "b"], [("a", "dq"), ("dq", "b")], BOARD)
    text += [""]
    text += channel("channel_dqs", ["t", "c"], [("t", "c")], BOARD_PAIR)
    return "\n".join(text) + "\n"


def element_count(text, subckt):
    inside = False
    count = 0
    for line in text.splitlines():
        if line.startswith(f".subckt {subckt} "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line[:1] and line[0] in "rlck":
            count += 1
    return count


def main():
    text = netlist()
    OUTPUT.write_text(text)
    for subckt in ("channel_dq", "channel_dqs"):
        print(f"{subckt}: {element_count(text, subckt)} elements")


if __name__ == "__main__":
    main()
