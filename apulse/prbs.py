import numpy as np

PERIOD = 127


def _period():
    """One period of b[n] = b[n-6] xor b[n-7] from a register of ones, so it opens with six zeros."""
    register = [1] * 7
    bits = np.empty(PERIOD, dtype=np.uint8)
    for index in range(PERIOD):
        bit = register[-6] ^ register[-7]
        bits[index] = bit
        register = register[1:] + [bit]
    return bits


SEQUENCE = _period()


def prbs7(count, shift=0):
    """PRBS7 (x^7 + x^6 + 1) as 0 and 1, starting shift bits into the sequence."""
    if int(count) != count or count < 0:
        raise ValueError(f"prbs7 needs a whole count of bits, not {count!r}")
    if int(shift) != shift:
        raise ValueError(f"prbs7 needs a whole shift, not {shift!r}")
    return SEQUENCE[(int(shift) + np.arange(int(count))) % PERIOD]
