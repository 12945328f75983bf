import numpy as np
import pytest

from measure import tone

STEP = 0.5e-12


def record(frequency, amplitude, delay, periods=10):
    time = np.arange(int(round(periods / frequency / STEP))) * STEP
    return time, amplitude * np.sin(2 * np.pi * frequency * (time - delay))


def test_known_amplitude_and_phase():
    time, signal = record(10e9, 0.3, 0.0)
    assert abs(tone.amplitude(time, signal, 10e9)) == pytest.approx(0.3, rel=1e-9)
    time, source = record(10e9, 0.1, 0.0)
    _, output = record(10e9, 0.2, 5e-12)
    gain, phase = tone.gain_phase(time, source, output, 10e9)
    assert gain == pytest.approx(6.0206, abs=1e-3)
    assert phase == pytest.approx(-18.0, abs=1e-6)


def test_lead_gives_positive_phase_and_loss_negative_gain():
    time, source = record(2e9, 0.2, 0.0)
    _, output = record(2e9, 0.1, -25e-12)
    gain, phase = tone.gain_phase(time, source, output, 2e9)
    assert gain == pytest.approx(-6.0206, abs=1e-3)
    assert phase == pytest.approx(18.0, abs=1e-6)


def test_start_skips_the_transient():
    time, source = record(1e9, 0.1, 0.0, periods=12)
    output = np.where(time < 2e-9, 5.0, 1.0) * source
    assert tone.gain_phase(time, source, output, 1e9, start=2e-9)[0] == pytest.approx(0.0, abs=1e-9)
    assert tone.gain_phase(time, source, output, 1e9)[0] > 1


def test_bad_records_fail():
    time, signal = record(1e9, 0.1, 0.0, periods=3)
    with pytest.raises(ValueError, match="periods"):
        tone.amplitude(time, signal, 1e9)
    time, signal = record(1e9, 0.1, 0.0)
    uneven = time.copy()
    uneven[100] += 0.2 * STEP
    with pytest.raises(ValueError, match="uniformly"):
        tone.amplitude(uneven, signal, 1e9)
    with pytest.raises(ValueError, match="whole number"):
        tone.amplitude(time, signal, 1.23456e9)
    garbled = signal.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        tone.amplitude(time, garbled, 1e9)
    with pytest.raises(ValueError, match="no tone"):
        tone.gain_phase(time, np.zeros_like(signal), signal, 1e9)
