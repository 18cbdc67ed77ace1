import numpy as np
import pytest

from mobstak import prbs


def shift_register(order, count):
    far, near = prbs.TAPS[order]
    mask = (1 << order) - 1
    state = mask
    output = []
    for _ in range(count):
        new = ((state >> (far - 1)) ^ (state >> (near - 1))) & 1
        output.append(new)
        state = ((state << 1) | new) & mask
    return output


# PRBS7

def test_prbs7_first_bits_by_hand():
    # From state 1111111: six outputs of 1 xor 1 shift in zeros, then state 1000000 gives 1 xor 0.
    # The single one reaches bit 5 six steps later and gives two ones (bits 13 and 14).
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs.bits(7, 16).tolist() == expected


def test_prbs7_period_127():
    sequence = prbs.bits(7, 3 * 127)
    assert np.array_equal(sequence[:127], sequence[127:254])
    assert np.array_equal(sequence[:127], sequence[254:])
    assert all(not np.array_equal(np.roll(sequence[:127], shift), sequence[:127]) for shift in range(1, 127))
    assert sequence[:127].sum() == 64


def test_prbs7_every_seven_bit_window_once():
    sequence = prbs.bits(7, 127 + 6)
    windows = {tuple(sequence[start:start + 7]) for start in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs_matches_shift_register():
    assert prbs.bits(7, 300).tolist() == shift_register(7, 300)
    assert prbs.bits(31, 2000).tolist() == shift_register(31, 2000)


# PRBS31

def test_prbs31_first_bits():
    sequence = prbs.bits(31, 40)
    assert sequence[:28].sum() == 0
    assert sequence[28:31].tolist() == [1, 1, 1]
    assert prbs.period(31) == 2**31 - 1


# PAM4

def test_gray_mapping():
    assert prbs.pam4_levels([0, 0, 0, 1, 1, 1, 1, 0]).tolist() == [-3, -1, 1, 3]


def test_pam4_from_prbs7():
    # bits 0000 0010 0000 1100 pair up as 00 00 00 10 00 00 11 00
    assert prbs.prbs7_pam4_levels(8).tolist() == [-3, -3, -3, 3, -3, -3, 1, -3]
    levels = prbs.prbs7_pam4_levels(2 * 127)
    assert np.array_equal(levels[:127], levels[127:])


def test_named_sequences():
    assert np.array_equal(prbs.prbs7_bits(127), prbs.bits(7, 127))
    assert np.array_equal(prbs.prbs31_bits(500), prbs.bits(31, 500))
    assert np.array_equal(prbs.prbs31_pam4_levels(250), prbs.pam4_levels(prbs.bits(31, 500)))


# BAD INPUT

def test_bad_input():
    with pytest.raises(ValueError):
        prbs.bits(15, 10)
    with pytest.raises(ValueError):
        prbs.pam4_levels([0, 1, 1])
    with pytest.raises(ValueError):
        prbs.pam4_levels([0, 2])
