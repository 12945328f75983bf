import numpy as np


def uniform_step(time):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 16 or not np.all(np.isfinite(time)):
        raise ValueError("the record needs 16 or more finite time points")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError("the record is not uniformly sampled")
    return step


def amplitude(time, signal, frequency, start=None, min_periods=4):
    """Complex amplitude A of the tone, signal = Re(A exp(j 2 pi f t)), over whole periods from start."""
    step = uniform_step(time)
    signal = np.asarray(signal, float)
    if signal.shape != np.shape(time) or not np.all(np.isfinite(signal)):
        raise ValueError("the signal does not match its time points or is not finite")
    if frequency <= 0:
        raise ValueError("the tone frequency must be positive")
    first = 0 if start is None else int(np.ceil((start - time[0]) / step - 1e-9))
    if first < 0 or first >= time.size:
        raise ValueError("the start lies outside the record")
    periods = int(np.floor((time.size - first) * step * frequency + 1e-9))
    if periods < min_periods:
        raise ValueError(f"the record holds {periods} periods after the start, fewer than {min_periods}")
    count = periods / (frequency * step)
    if abs(count - round(count)) > 1e-3:
        raise ValueError("a whole number of periods does not fall on the sampling grid")
    window = slice(first, first + int(round(count)))
    return 2 * np.mean(signal[window] * np.exp(-2j * np.pi * frequency * time[window]))


def gain_phase(time, source, output, frequency, start=None):
    """Gain in dB and phase in degrees, wrapped to [-180, 180], of output against source."""
    source_amplitude = amplitude(time, source, frequency, start)
    if abs(source_amplitude) == 0:
        raise ValueError("the source carries no tone")
    ratio = amplitude(time, output, frequency, start) / source_amplitude
    if ratio == 0:
        raise ValueError("the output carries no tone")
    return float(20 * np.log10(abs(ratio))), float(np.degrees(np.angle(ratio)))
