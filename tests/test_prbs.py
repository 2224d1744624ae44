import numpy as np
import pytest

from lane.measure import MeasureError
from lane.prbs import from_words, prbs, to_words

TAPS = {7: 6, 15: 14, 31: 28}


def register(order, count, seed):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (TAPS[order] - 1))) & 1
        state = ((state << 1) | bit) & (2**order - 1)
        bits.append(bit)
    return bits


def longest_run(bits):
    doubled = np.concatenate([bits, bits])
    changes = np.flatnonzero(np.diff(doubled)) + 1
    return int(np.diff(np.concatenate([[0], changes, [doubled.size]])).max())


# SEQUENCE

@pytest.mark.parametrize("order, seed", [(7, 1), (7, 0x5A), (15, 1), (31, 1), (31, 2**31 - 1)])
def test_prbs_matches_shift_register(order, seed):
    assert prbs(order, 300, seed=seed).tolist() == register(order, 300, seed)


def test_prbs_first_bits():
    assert prbs(7, 8, seed=1).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]
    assert prbs(7, 8, seed=0x7F).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("order, factors", [(7, [127]), (15, [7, 31, 151])])
def test_prbs_period_balance_and_runs(order, factors):
    period = 2**order - 1
    bits = prbs(order, 2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    for factor in factors:
        assert not np.array_equal(bits[:period - period // factor], bits[period // factor:period])
    assert bits[:period].sum() == 2**(order - 1)
    assert longest_run(bits[:period]) == order


def test_prbs_seed_shifts_sequence():
    reference = prbs(7, 254)
    for seed in (2, 0x41, 0x7F):
        shifted = prbs(7, 127, seed=seed)
        offsets = [offset for offset in range(127) if np.array_equal(reference[offset:offset + 127], shifted)]
        assert len(offsets) == 1 and offsets[0] != 0


@pytest.mark.parametrize("order, count, seed", [
    (7, 10, 0), (7, 10, 128), (9, 10, 1), (7, 0, 1), (7, 10, 1.5), (7.0, 10, 1), (True, 10, 1),
])
def test_prbs_bad_arguments(order, count, seed):
    with pytest.raises(MeasureError):
        prbs(order, count, seed=seed)


# SERIALIZER WORDS

def test_words_put_bit_zero_first():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0])
    words = to_words(bits)
    assert words == [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 0]]
    assert from_words(words).tolist() == bits.tolist()
    assert to_words(bits, width=4)[1] == [0, 0, 0, 0]


@pytest.mark.parametrize("call", [
    lambda: to_words(np.ones(12)),
    lambda: to_words([0, 1, 2, 0, 0, 0, 0, 0]),
    lambda: to_words([]),
    lambda: from_words([]),
    lambda: from_words([[0, 1], [1]]),
    lambda: from_words([[0, np.nan]]),
    lambda: from_words([3, 4]),
])
def test_words_bad_input(call):
    with pytest.raises(MeasureError):
        call()
