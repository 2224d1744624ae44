import shutil
import subprocess
from pathlib import Path

import numpy as np

from channel import build
from channel.model import DIE_PAD, DQ_LINES, REFERENCE

NETLIST = build.OUTPUT


class SimulationError(RuntimeError):
    pass


# NGSPICE
def run_ngspice(deck, folder, name, timeout=600):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH, so the channel cannot be simulated")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice did not finish {path} in {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or any(text in line.lower() for text in ("singular matrix", "timestep too small", "aborted"))]
    if result.returncode != 0 or failed:
        tail = "\n".join(log.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}):\n{tail}")
    return log


def read_wrdata(path, complex_values):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} does not parse: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape} values for the columns {names}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    scale = data[:, 0]
    columns = {}
    step = 2 if complex_values else 1
    for index in range(1, len(names), step):
        value = data[:, index]
        if complex_values:
            value = value + 1j * data[:, index + 1]
        columns[names[index]] = value
    return scale, columns


def deck(title, body, control):
    return "\n".join([title, f".include {NETLIST}", *body, ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


# FIXTURES
def port(node, source, source_value):
    """A 50 ohm port with the die pad, driven or quiet."""
    lines = [f"c_{node} {node} 0 {DIE_PAD:g}"]
    if source_value is None:
        lines.append(f"r_{node} {node} 0 {REFERENCE:g}")
    else:
        lines.append(f"v_{node} {source}_{node} 0 {source_value}")
        lines.append(f"r_{node} {source}_{node} {node} {REFERENCE:g}")
    return lines


def dq_instance(tag, driven, source_value):
    body = [f"x{tag} " + " ".join(f"{tag}_near_{line}" for line in DQ_LINES) + " "
            + " ".join(f"{tag}_far_{line}" for line in DQ_LINES) + " channel_dq"]
    for line in DQ_LINES:
        body += port(f"{tag}_near_{line}", "src", source_value if line == driven else None)
        body += port(f"{tag}_far_{line}", "src", None)
    return body


def dqs_instance(tag, true_value, complement_value):
    body = [f"x{tag} {tag}_near_t {tag}_near_c {tag}_far_t {tag}_far_c channel_dqs"]
    body += port(f"{tag}_near_t", "src", true_value)
    body += port(f"{tag}_near_c", "src", complement_value)
    body += port(f"{tag}_far_t", "src", None)
    body += port(f"{tag}_far_c", "src", None)
    return body


# S-PARAMETERS
def s_parameters(folder, step=10e6, stop=4e9):
    """S21 of the DQ, NEXT and FEXT from neighbour a into the DQ, and Sdd21 of the strobe pair.

    Every port is 50 ohm with the 200 fF die pad, and the pair is referred to 100 ohm.
    """
    body = dq_instance("thru", "dq", "dc 0 ac 1")
    body += dq_instance("xtalk", "a", "dc 0 ac 1")
    body += dqs_instance("pair", "dc 0 ac 0.5", "dc 0 ac 0.5 180")
    points = int(round(stop / step)) + 1
    probes = ["thru_far_dq", "xtalk_near_dq", "xtalk_far_dq", "pair_far_t", "pair_far_c"]
    control = [f"ac lin {points} 0 {stop:g}",
               "wrdata s_parameters.txt " + " ".join(f"v({node})" for node in probes)]
    run_ngspice(deck("channel s-parameters", body, control), folder, "s_parameters")
    frequency, values = read_wrdata(Path(folder) / "s_parameters.txt", complex_values=True)
    voltage = {node: values[f"v({node})"] for node in probes}
    if len(frequency) != points:
        raise SimulationError(f"expected {points} frequencies, read {len(frequency)}")
    return frequency, {
        "s21": 2 * voltage["thru_far_dq"],
        "next": 2 * voltage["xtalk_near_dq"],
        "fext": 2 * voltage["xtalk_far_dq"],
        "sdd21": 2 * (voltage["pair_far_t"] - voltage["pair_far_c"]),
    }


def at(frequency, values, point):
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-6 * point:
        raise ValueError(f"{point:g} Hz is not on the sweep")
    return values[index]


def decibel(value):
    return 20 * np.log10(np.abs(value))


# PULSE RESPONSE
def trapezoid(time, start, width, edge):
    """Unit pulse with linear edges, `width` between the 50 % points."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


def trapezoid_spectrum(frequency, start, width, edge):
    centre = start + edge / 2 + width / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_transfer(frequency, transfer, start, width, edge, step):
    """Inverse FFT of transfer times the pulse spectrum, on a grid of `step` seconds.

    The sweep must start at 0 Hz with a uniform spacing. It is zero-padded up to 1/(2 step).
    """
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6):
        raise ValueError("the sweep must be uniform from 0 Hz")
    count = int(round(1 / (spacing * step)))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    if len(frequency) > len(spectrum):
        raise ValueError("the time step is too coarse for the sweep")
    spectrum[:len(frequency)] = transfer * trapezoid_spectrum(frequency, start, width, edge)
    response = np.fft.irfft(spectrum, count) / step
    return np.arange(count) * step, response


def pulse_transient(folder, start, width, edge, stop, step):
    """Pulse response of channel_dq from ngspice: 1 V into the 50 ohm source, far-end die pad."""
    corners = [0.0, start, start + edge, start + width, start + width + edge, stop]
    levels = [0, 0, 1, 1, 0, 0]
    pwl = " ".join(f"{t:.6g} {v:g}" for t, v in zip(corners, levels))
    body = dq_instance("pulse", "dq", f"pwl({pwl})")
    control = [f"tran {step:g} {stop:g} 0 {step:g}",
               "linearize v(pulse_far_dq)",
               "wrdata pulse.txt v(pulse_far_dq)"]
    run_ngspice(deck("channel pulse response", body, control), folder, "pulse")
    time, values = read_wrdata(Path(folder) / "pulse.txt", complex_values=False)
    return time, values["v(pulse_far_dq)"]


def compare_pulses(time, response, reference):
    """Peak ratio and peak time shift of `response` against `reference` on the same grid."""
    peak = int(np.argmax(reference))
    ratio = response.max() / reference[peak]
    shift = time[int(np.argmax(response))] - time[peak]
    error = np.sqrt(np.mean((response - reference) ** 2)) / reference[peak]
    return ratio, shift, error
