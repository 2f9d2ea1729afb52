import numpy as np

PERIOD = 127
WORD_BITS = 8


def prbs7(count, seed=(1, 1, 1, 1, 1, 1, 1)):
    """First `count` bits of PRBS7, y[n] = y[n-7] xor y[n-6] (x^7 + x^6 + 1).

    seed holds y[-7] ... y[-1].
    """
    if len(seed) != 7 or not any(seed):
        raise ValueError("seed must be 7 bits, not all zero")
    history = [int(bool(bit)) for bit in seed]
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = history[-7] ^ history[-6]
        bits[n] = bit
        history.append(bit)
    return bits


def word_bits(count):
    """Bits of `count` lane words, one row a word, column k on D[k].

    D[0] is sent first, so the rows read in order are the line sequence.
    """
    return prbs7(count * WORD_BITS).reshape(count, WORD_BITS)


def words(count):
    """Lane words as integers, bit k of word w is y[8w + k] on D[k]."""
    weights = 1 << np.arange(WORD_BITS)
    return [int(value) for value in word_bits(count) @ weights]


def line_bits(count, reset_words=0):
    """Bits as sent on the line, after `reset_words` words of all ones."""
    ones = np.ones(reset_words * WORD_BITS, dtype=np.uint8)
    return np.concatenate([ones, prbs7(count)])
