import numpy as np
from scipy.linalg import expm

from channel import build

DIE_PAD = 200e-15                 # F
REFERENCE = 50.0                  # ohm
DQ_LINES = ("a", "dq", "b")
DQ_NEIGHBOURS = (("a", "dq"), ("dq", "b"))


def coupling_matrix(lines, neighbours, self_value, mutual_value):
    matrix = np.eye(len(lines)) * self_value
    for first, second in neighbours:
        i, j = lines.index(first), lines.index(second)
        matrix[i, j] = matrix[j, i] = mutual_value
    return matrix


def series(impedance):
    size = len(impedance)
    return np.block([[np.eye(size), -impedance], [np.zeros((size, size)), np.eye(size)]])


def shunt(admittance):
    size = len(admittance)
    return np.block([[np.eye(size), np.zeros((size, size))], [-admittance, np.eye(size)]])


def line(trace, length, frequency, lines, neighbours):
    """Chain matrix of a uniform coupled line, [V; I] at the far end from [V; I] at the near end."""
    omega = 2 * np.pi * frequency
    count = len(lines)
    mutual_count = np.array([sum(name in pair for pair in neighbours) for name in lines])
    impedance = (np.eye(count) * (build.series_impedance(trace, frequency) - 1j * omega * trace.inductance)
                 + 1j * omega * coupling_matrix(lines, neighbours, trace.inductance, trace.mutual_inductance))
    grounded = trace.capacitance - trace.mutual_capacitance * mutual_count
    admittance = (np.diag(grounded) * build.shunt_admittance(trace, frequency)
                  + 1j * omega * trace.mutual_capacitance
                  * (np.diag(mutual_count) - coupling_matrix(lines, neighbours, 0.0, 1.0)))
    generator = np.block([[np.zeros((count, count)), -impedance], [-admittance, np.zeros((count, count))]])
    return expm(generator * length)


def bond(package, frequency, lines, neighbours):
    omega = 2 * np.pi * frequency
    inductance = coupling_matrix(lines, neighbours, package.bond_inductance,
                                 package.bond_coupling * package.bond_inductance)
    return series(np.eye(len(lines)) * package.bond_resistance + 1j * omega * inductance)


def capacitance(value, frequency, count):
    return shunt(np.eye(count) * 2j * np.pi * frequency * value)


def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = matrix @ result
    return result


def load_admittance(chain, admittance):
    """Input admittance of a chain whose far end sees `admittance`."""
    count = len(admittance)
    a, b = chain[:count, :count], chain[:count, count:]
    c, d = chain[count:, :count], chain[count:, count:]
    return np.linalg.solve(d - admittance @ b, admittance @ a - c)


def channel_chain(frequency, lines=DQ_LINES, neighbours=DQ_NEIGHBOURS, board=None):
    """Chain matrix of the channel subckt from the near ports to the far ports, die pads excluded."""
    board = board or build.BOARD
    count = len(lines)

    def package_in(package):
        return cascade(bond(package, frequency, lines, neighbours),
                       line(build.PACKAGE, package.trace_length, frequency, lines, neighbours),
                       capacitance(package.pin_capacitance, frequency, count))

    def package_out(package):
        return cascade(capacitance(package.pin_capacitance, frequency, count),
                       line(build.PACKAGE, package.trace_length, frequency, lines, neighbours),
                       bond(package, frequency, lines, neighbours))

    omega = 2 * np.pi * frequency
    connector = cascade(
        capacitance(build.CONNECTOR_CAPACITANCE / 2, frequency, count),
        series(np.eye(count) * build.CONNECTOR_RESISTANCE + 1j * omega * coupling_matrix(
            lines, neighbours, build.CONNECTOR_INDUCTANCE, build.CONNECTOR_COUPLING * build.CONNECTOR_INDUCTANCE)),
        capacitance(build.CONNECTOR_CAPACITANCE / 2, frequency, count))
    stub = cascade(line(board, build.STUB_LENGTH, frequency, lines, neighbours), package_out(build.DRAM))
    stub_admittance = load_admittance(stub, np.eye(count) * 1j * omega * build.DIE_CAPACITANCE)

    return cascade(package_in(build.CONTROLLER),
                   line(board, build.BOARD_LENGTH, frequency, lines, neighbours),
                   connector,
                   line(board, build.DIMM_LENGTH, frequency, lines, neighbours),
                   shunt(stub_admittance),
                   package_out(build.DRAM))


def port_voltages(chain, frequency, sources):
    """Near and far voltages with 50 ohm and a die pad at every port."""
    count = len(sources)
    pad = capacitance(DIE_PAD, frequency, count)
    total = cascade(pad, chain, pad)
    a, b = total[:count, :count], total[:count, count:]
    c, d = total[count:, :count], total[count:, count:]
    # Near end: I = (Vs - V) / R. Far end: I = V / R into the load.
    r = REFERENCE
    near = np.linalg.solve(c - d / r - a / r + b / r ** 2, (b / r ** 2 - d / r) @ sources)
    far = a @ near + b @ (sources - near) / r
    return near, far


def s_parameters(frequencies):
    """S21 of the DQ, NEXT and FEXT from neighbour a, from the per-unit-length model."""
    result = {key: np.zeros(len(frequencies), dtype=complex) for key in ("s21", "next", "fext")}
    for index, frequency in enumerate(frequencies):
        frequency = max(frequency, 1.0)
        chain = channel_chain(frequency)
        _, far = port_voltages(chain, frequency, np.array([0, 1, 0], dtype=complex))
        result["s21"][index] = 2 * far[1]
        near, far = port_voltages(chain, frequency, np.array([1, 0, 0], dtype=complex))
        result["next"][index] = 2 * near[1]
        result["fext"][index] = 2 * far[1]
    return result
