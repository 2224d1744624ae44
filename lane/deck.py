from dataclasses import dataclass

from lane import spice
from lane.codes import bits
from lane.prbs import prbs

UI = 625e-12
WORD = 8 * UI
CLOCK_EDGE = 60e-12
SOURCE_OHM = 50
NEIGHBOUR_OHM = 40
NEIGHBOUR_EDGE = 100e-12
DQS_OHM = 34
DQS_EDGE = 100e-12
PARENTS = ("circuits/serializer.spice", "circuits/pod_driver.spice", "circuits/dq_io.spice",
           "circuits/dqs_io.spice", "channel/channel.spice")


@dataclass
class Codes:
    pullup: int
    pulldown: int
    vref: int
    delay: int
    boost: int = 7


@dataclass
class Stimulus:
    bits: list          # bits on the DQ, first bit first
    start: float        # time of the first bit at the serializer's word inputs
    neighbour_a: list
    neighbour_b: list
    reset_release: float
    stop: float


def thermometer(code):
    """sel255 .. sel0 with the first CODE units switched in."""
    return " ".join("vdd_f" if index < code else "0" for index in reversed(range(256)))


def clock(name, period, delay, node, low, high, invert=False):
    width = period / 2 - CLOCK_EDGE
    start, stop = (high, low) if invert else (low, high)
    return [f"v{name} {node}_src 0 pulse({start} {stop} {delay:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {period:.6g})",
            f"r{name} {node}_src {node} {SOURCE_OHM}"]
