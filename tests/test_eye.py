import matplotlib.pyplot as plt
import numpy as np
import pytest

from measure import eye, pattern

UNIT = 40e-12
EDGE = 10e-12
RAMP = EDGE / 0.8


def signal(levels=(-3, -1, 1, 3), shift=0.0, noise=0.0, symbols=600, seed=3):
    """PAM-4 PRBS11 at 25 GBd with linear edges, sampled every picosecond, levels in units of 0.1 V."""
    index = pattern.pam4(11, symbols)
    mapped = np.array(levels, float)[(index + 3) // 2]
    points, volts = pattern.waveform(mapped, UNIT, EDGE, 0.1)
    time = np.arange(0, symbols * UNIT, 1e-12)
    values = np.interp(time - shift, points, volts)
    return time, values + np.random.default_rng(seed).normal(0, noise, time.size)


def result(time, values):
    return eye.measure(eye.fold(time, values, UNIT, skip=2), UNIT)


def test_clean_eye_known_heights_and_widths():
    found = result(*signal())
    assert found["heights"] == pytest.approx([0.2, 0.2, 0.2], abs=1e-3)
    assert found["centres"] == pytest.approx([-0.2, 0.0, 0.2], abs=1e-3)
    outer, middle = UNIT - 2 * RAMP / 3, UNIT - RAMP / 2
    assert found["widths"] == pytest.approx([outer, middle, outer], abs=0.3e-12)


@pytest.mark.parametrize("shift", [5e-12, 27e-12])
def test_sampling_phase_follows_the_signal(shift):
    found = result(*signal(shift=shift))
    instant = (found["phase"] / 64 * UNIT) % UNIT
    # the eye centre lies half a symbol from the edges, which sit at whole symbols plus the shift
    distance = (instant - shift) % UNIT - UNIT / 2
    assert abs(distance) < 1e-12


@pytest.mark.parametrize("levels, expected", [((-3, -1, 1.5, 3), [0.2, 0.25, 0.15]),
                                              ((-3, -1.5, 1, 3), [0.15, 0.25, 0.2])])
def test_each_eye_keeps_its_place(levels, expected):
    found = result(*signal(levels=levels))
    assert found["heights"] == pytest.approx(expected, abs=1e-3)


def test_noise_closes_the_eye_by_its_peaks():
    clean = result(*signal())
    noisy = result(*signal(noise=0.005))
    closed = clean["heights"] - noisy["heights"]
    assert np.all(closed > 2 * 0.005) and np.all(closed < 10 * 0.005)
    assert np.all(noisy["widths"] < clean["widths"])


def test_closed_eye_reads_near_zero():
    found = result(*signal(noise=0.08))
    assert np.all(found["heights"] < 0.02)
    assert np.all(found["widths"] < 0.15 * UNIT)


def test_bad_records_fail():
    time, values = signal(symbols=40)
    with pytest.raises(ValueError, match="fewer than 32"):
        eye.fold(time, values, UNIT, skip=10)
    time, values = signal()
    with pytest.raises(ValueError, match="four samples"):
        eye.fold(time, values, 3e-12)
    uneven = time.copy()
    uneven[50] += 0.5e-12
    with pytest.raises(ValueError, match="uniformly"):
        eye.fold(uneven, values, UNIT)
    with pytest.raises(ValueError, match="four levels"):
        eye.measure(eye.fold(time, np.zeros_like(values), UNIT), UNIT)
    values[100] = np.nan
    with pytest.raises(ValueError):
        eye.fold(time, values, UNIT)


def test_diagram_spans_two_symbols():
    folded = eye.fold(*signal(), UNIT, skip=2)
    figure, axis = plt.subplots()
    eye.draw(axis, folded, eye.measure(folded, UNIT), UNIT, "clean")
    assert axis.get_xlim() == pytest.approx((-40, 40))
    assert len(axis.lines) == 4
    plt.close(figure)
