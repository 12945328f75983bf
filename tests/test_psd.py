import numpy as np
import pytest

from measure import psd

STEP = 0.5e-12


def white(density, seconds=100e-9, seed=5):
    """Gaussian samples whose one-sided density is `density` V/rtHz up to the Nyquist frequency."""
    count = int(round(seconds / STEP))
    sigma = density * np.sqrt(1 / (2 * STEP))
    return np.arange(count) * STEP, np.random.default_rng(seed).normal(0, sigma, count)


def test_known_white_density():
    time, noise = white(40e-9)
    assert psd.density(time, noise, 10e9, 4e9, 1e-9) == pytest.approx(40e-9, rel=0.05)


def test_double_power_gives_root_two():
    time, noise = white(40e-9)
    _, other = white(40e-9, seed=6)
    combined = psd.density(time, noise + other, 10e9, 4e9, 1e-9)
    assert combined == pytest.approx(40e-9 * np.sqrt(2), rel=0.05)


def test_a_tone_outside_the_band_is_not_counted():
    time, noise = white(40e-9)
    tone = 0.01 * np.sin(2 * np.pi * 30e9 * time)
    assert psd.density(time, noise + tone, 10e9, 4e9, 1e-9) == pytest.approx(40e-9, rel=0.05)
    assert psd.density(time, noise + tone, 30e9, 4e9, 1e-9) > 1e-7


def test_bad_records_fail():
    time, noise = white(40e-9, seconds=3e-9)
    with pytest.raises(ValueError, match="short"):
        psd.density(time, noise, 10e9, 4e9, 1e-9)
    time, noise = white(40e-9)
    with pytest.raises(ValueError, match="band"):
        psd.density(time, noise, 1e9, 4e9, 1e-9)
    with pytest.raises(ValueError, match="band"):
        psd.density(time, noise, 999e9, 4e9, 1e-9)
    uneven = time.copy()
    uneven[10] += 0.3 * STEP
    with pytest.raises(ValueError, match="uniformly"):
        psd.density(uneven, noise, 10e9, 4e9, 1e-9)
    noise[3] = np.inf
    with pytest.raises(ValueError):
        psd.density(time, noise, 10e9, 4e9, 1e-9)
