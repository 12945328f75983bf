import numpy as np
from scipy.optimize import least_squares


def second_order(frequency, f0, q, delay):
    """Unity-gain second-order section with a pure delay."""
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * f0
    return w0**2 / (s**2 + s * w0 / q + w0**2) * np.exp(-s * delay)


def thermal(frequency, step_db, tau):
    """Pole-zero pair with unity gain at high frequency and step_db more at DC."""
    s = 2j * np.pi * np.asarray(frequency)
    k = 10 ** (step_db / 20)
    return (k + s * tau) / (1 + s * tau)


def fit_poles(frequency, response, reference=1e9, stop=40e9):
    """f0, q and delay of the second-order section that best matches the response's shape above the reference."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 8:
        raise ValueError("too few points to fit the poles")
    if not np.all(np.isfinite(response)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("response is not finite or its frequencies do not rise")
    if not frequency[0] <= reference < stop <= frequency[-1]:
        raise ValueError("the sweep does not span the fitting band")
    band = (frequency >= reference) & (frequency <= stop)
    shape = response[band]
    phase = np.unwrap(np.angle(shape))
    magnitude = np.log(np.abs(shape))

    def residual(values):
        f0, q, delay = values
        model = second_order(frequency[band], f0 * 1e9, q, delay * 1e-12)
        model_phase = np.unwrap(np.angle(model))
        return np.concatenate([
            (np.log(np.abs(model)) - magnitude) - (np.log(np.abs(model[0])) - magnitude[0]),
            (model_phase - phase) - (model_phase[0] - phase[0]),
        ])

    best = None
    for f0 in (20.0, 40.0, 80.0):
        for q in (0.5, 0.8):
            result = least_squares(residual, [f0, q, 10.0], bounds=([1, 0.2, -50], [500, 5, 200]))
            if best is None or result.cost < best.cost:
                best = result
    f0, q, delay = best.x
    return f0 * 1e9, q, delay * 1e-12, float(np.sqrt(np.mean(best.fun**2)))


def fit_thermal(time, response, start, settle=1e-9):
    """Step in dB and time constant of the slow tail of a step response that starts at `start`."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.shape != response.shape or not np.all(np.isfinite(response)) or np.any(np.diff(time) <= 0):
        raise ValueError("step response is garbled")
    window = time >= start + settle
    if window.sum() < 20 or time[-1] - start < 10e-9:
        raise ValueError("step response too short to show the thermal tail")
    t = time[window] - start
    y = response[window]
    if abs(y[-1]) <= 0:
        raise ValueError("no step at the output")
    scale = y[-1]

    def residual(values):
        high, k, tau = values
        return (high * (k - (k - 1) * np.exp(-t / (tau * 1e-9))) - y / scale)

    first = float(np.clip(y[0] / scale, 0.6, 1.6))
    result = least_squares(residual, [first, 1 / first, 5.0], bounds=([0.1, 0.5, 0.05], [10, 2, 100]))
    high, k, tau = result.x
    return 20 * np.log10(k), tau * 1e-9, high * scale
