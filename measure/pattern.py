import numpy as np

GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
TAPS = {7: 6, 9: 5, 10: 7, 11: 9, 15: 14, 23: 18, 31: 28}


def prbs(order, count):
    """Bits of the PRBS x^order + x^tap + 1 from the all-ones state."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    tap = TAPS[order]
    state = (1 << order) - 1
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[index] = new
    return bits


def pam4(order, symbols):
    """Gray-coded PAM-4 levels (-3, -1, 1, 3) from pairs of PRBS bits."""
    bits = prbs(order, 2 * symbols)
    return np.array([GRAY[(bits[2 * index], bits[2 * index + 1])] for index in range(symbols)])


def waveform(levels, unit, edge, scale):
    """Piecewise-linear points of the levels, with linear edges of 10-90 % time `edge` centred on each boundary."""
    ramp = edge / 0.8
    if not 0 < ramp < unit:
        raise ValueError("the edge must be shorter than a symbol")
    time, volts = [0.0], [levels[0] * scale]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time += [index * unit - ramp / 2, index * unit + ramp / 2]
            volts += [levels[index - 1] * scale, levels[index] * scale]
    time.append(len(levels) * unit)
    volts.append(levels[-1] * scale)
    return np.array(time), np.array(volts)
