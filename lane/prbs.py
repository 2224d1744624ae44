import numpy as np

from .measure import MeasureError, as_bits, as_integer

TAPS = {7: 6, 15: 14, 31: 28}  # x^order + x^tap + 1


def prbs(order, count, seed=1):
    order = as_integer(order, "order", 1)
    if order not in TAPS:
        raise MeasureError(f"PRBS order {order} is not one of {sorted(TAPS)}")
    count = as_integer(count, "count", 1)
    seed = as_integer(seed, "seed", 1)
    if seed >= 2**order:
        raise MeasureError(f"seed {seed} does not fit a {order}-bit register")
    tap = TAPS[order]

    # Fibonacci register with bit 0 the newest. Each step shifts in stage order xor
    # stage tap and sends that bit out, so the first bit is seed bit order-1 xor seed bit tap-1.
    sequence = np.zeros(order + count, dtype=np.uint8)
    sequence[:order] = [(seed >> (order - 1 - position)) & 1 for position in range(order)]

    # Blocks of tap bits depend only on bits already made
    for start in range(order, order + count, tap):
        stop = min(start + tap, order + count)
        sequence[start:stop] = sequence[start - order:stop - order] ^ sequence[start - tap:stop - tap]
    return sequence[order:]


# SERIALIZER WORDS

def to_words(bits, width=8):
    width = as_integer(width, "width", 1)
    bits = as_bits(bits, "bits")
    if bits.size % width:
        raise MeasureError(f"{bits.size} bits do not fill whole {width}-bit words")
    return [[int(bit) for bit in word] for word in bits.reshape(-1, width)]


def from_words(words):
    try:
        words = [list(word) for word in words]
    except TypeError as error:
        raise MeasureError("words must be a list of bit lists") from error
    widths = {len(word) for word in words}
    if len(widths) != 1 or 0 in widths:
        raise MeasureError(f"words are missing, empty or differ in width (widths {sorted(widths)})")
    return as_bits([bit for word in words for bit in word], "words")
