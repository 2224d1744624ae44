from lane import deck
from lane.prbs import prbs

SEEDS = {"dq": 1, "neighbour_a": 0x2A5, "neighbour_b": 0x5A3}
DQS_DELAY = 0.0
RESET_RELEASE = 14e-9
TIMING_SETTLE = 12e-9       # data through the channel and strobe through the line at every corner
TAIL = 14e-9                # past the last sent bit


def stimulus(corner, first, count, tail=TAIL):
    """Sent bits FIRST to FIRST + COUNT of the DQ's PRBS, with the neighbours' streams over the same slots,
    simulated to TAIL seconds after the last bit."""
    stream = prbs(15, first + count, SEEDS["dq"])[first:]
    neighbour_a = prbs(15, first + count + 16, SEEDS["neighbour_a"])[first:]
    neighbour_b = prbs(15, first + count + 16, SEEDS["neighbour_b"])[first:]
    stop = deck.CLOCK_START + deck.WORD_OFFSET + count * deck.UI + tail
    return deck.Stimulus(list(stream), list(neighbour_a), list(neighbour_b), DQS_DELAY, RESET_RELEASE, stop)
