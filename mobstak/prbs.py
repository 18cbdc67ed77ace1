import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}
GRAY_LEVELS = np.array([-3, -1, 3, 1])  # msb lsb = 00, 01, 10, 11


def period(order):
    _taps(order)
    return 2**order - 1


def bits(order, count):
    """The first count output bits of PRBS7 or PRBS31, Fibonacci form, state seeded all ones."""
    far, near = _taps(order)
    if count < 0:
        raise ValueError("bit count must not be negative")

    # Bit n is bit (n - far) xor bit (n - near), with the seed as bits -far..-1.
    # Each pass fills near bits at once, as none of them depends on another.
    sequence = np.ones(far + count, dtype=np.uint8)
    for first in range(far, far + count, near):
        last = min(first + near, far + count)
        sequence[first:last] = sequence[first - far:last - far] ^ sequence[first - near:last - near]
    return sequence[far:]


def pam4_levels(bit_sequence):
    """Gray-coded PAM4 levels (-3, -1, 1, 3) of bit pairs (msb, lsb) taken in order."""
    bit_sequence = np.asarray(bit_sequence)
    if bit_sequence.ndim != 1 or len(bit_sequence) % 2:
        raise ValueError("PAM4 needs a flat sequence with an even number of bits")
    if not np.isin(bit_sequence, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    msb = bit_sequence[0::2].astype(int)
    lsb = bit_sequence[1::2].astype(int)
    return GRAY_LEVELS[2 * msb + lsb]


def prbs7_bits(count):
    return bits(7, count)


def prbs31_bits(count):
    return bits(31, count)


def prbs7_pam4_levels(count):
    return pam4_levels(bits(7, 2 * count))


def prbs31_pam4_levels(count):
    return pam4_levels(bits(31, 2 * count))


def _taps(order):
    if order not in TAPS:
        raise ValueError(f"PRBS{order} is not supported, only PRBS7 and PRBS31")
    return TAPS[order]
