import numpy as np
import pytest

from lowstack.model import prbs


def test_first_words_by_hand():
    # y[0..5] = 0 and y[6] = 1 from the all-ones seed
    assert list(prbs.prbs7(14)) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs.words(4) == [0x40, 0x30, 0x14, 0x4F]
    assert list(prbs.word_bits(2)[1]) == [0, 0, 0, 0, 1, 1, 0, 0]


def test_period_and_balance():
    bits = prbs.prbs7(3 * prbs.PERIOD)
    assert np.array_equal(bits[: prbs.PERIOD], bits[prbs.PERIOD : 2 * prbs.PERIOD])
    assert int(bits[: prbs.PERIOD].sum()) == 64
    for shift in range(1, prbs.PERIOD):
        assert not np.array_equal(bits[: prbs.PERIOD], bits[shift : shift + prbs.PERIOD])


def test_recurrence():
    bits = prbs.prbs7(200).astype(int)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_words_follow_line_order():
    line = prbs.prbs7(80)
    assert np.array_equal(prbs.word_bits(10).ravel(), line)
    assert [(value >> 0) & 1 for value in prbs.words(10)] == list(line[::8])


def test_line_bits_reset_word():
    bits = prbs.line_bits(16, reset_words=1)
    assert list(bits[:8]) == [1] * 8
    assert np.array_equal(bits[8:], prbs.prbs7(16))


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=(0,) * 7)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=(1, 1, 1))
