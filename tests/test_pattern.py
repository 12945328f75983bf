import numpy as np
import pytest

from measure import pattern


@pytest.mark.parametrize("order", [7, 10, 11])
def test_prbs_period_and_balance(order):
    length = 2 ** order - 1
    bits = pattern.prbs(order, 2 * length)
    assert np.array_equal(bits[:length], bits[length:])
    assert bits[:length].sum() == 2 ** (order - 1)
    for shorter in range(1, length):
        if length % shorter == 0:
            assert not np.array_equal(bits[:length - shorter], bits[shorter:length])


def test_prbs7_matches_the_function_bench_pattern():
    state, expected = 0x7F, []
    for _ in range(50):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        expected.append(new)
    assert list(pattern.prbs(7, 50)) == expected


def test_gray_levels_and_edges():
    levels = pattern.pam4(11, 2000)
    assert sorted(set(levels)) == [-3, -1, 1, 3]
    assert all(np.count_nonzero(levels == level) > 400 for level in (-3, -1, 1, 3))
    time, volts = pattern.waveform([-3, 3, 3, 1], 40e-12, 10e-12, 0.1)
    crossing = np.interp([-0.24, 0.24], volts[1:3], time[1:3])
    assert crossing[1] - crossing[0] == pytest.approx(10e-12, rel=1e-9)
    assert time[1] + time[2] == pytest.approx(80e-12)
    assert volts[-1] == pytest.approx(0.1)


def test_bad_requests_fail():
    with pytest.raises(ValueError):
        pattern.prbs(8, 10)
    with pytest.raises(ValueError):
        pattern.waveform([1, -1], 40e-12, 40e-12, 0.1)
