import numpy as np


def settling_tail(time, signal, span=0.3, floor=1e-6):
    """Rise still to come after the record and its time constant, from the last `span` of it.

    Three equally spaced points on the record's end fit one decaying exponential. A tail
    that does not decay is taken as settled, and the record must then be flat. So is one
    that moves less than `floor` of the record's range, where the written digits end and
    the fit would only extrapolate their rounding.
    """
    points = time[-1] - span * (time[-1] - time[0]) * np.array([1.0, 0.5, 0.0])
    first, second, third = np.interp(points, time, signal)
    if abs(third - first) <= floor * np.ptp(signal):
        return 0.0, 0.0
    ratio = (third - second) / (second - first) if second != first else 0.0
    if not 0 < ratio < 1:
        return 0.0, 0.0
    spacing = points[1] - points[0]
    return (third - second) * ratio / (1 - ratio), -spacing / np.log(ratio)


def droop_tail(time, signal, span=0.5, floor=1e-6, constants=np.geomspace(0.2e-9, 20e-9, 121)):
    """Settling after the record of a response that a slow high-pass returns to its start.

    The last `span` of the record, less its first value, is fitted as
    c + b·(t − T) + a·exp(−(t − T)/τ), τ scanned. The straight part is the high-pass droop,
    which goes on from c to zero with the time constant −c/b; the exponential is the fast
    settling still to come. A droop of less than `floor` of the record's range over the
    span is none. Returns both tails as (remaining, time constant) and the fit's largest
    residual.
    """
    end = time[-1]
    last = time >= end - span * (end - time[0])
    t, y = time[last] - end, signal[last] - signal[0]
    best = None
    for constant in constants:
        basis = np.column_stack([np.ones_like(t), t, np.exp(-t / constant)])
        coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
        residual = np.max(np.abs(basis @ coefficients - y))
        if best is None or residual < best[0]:
            best = residual, coefficients, constant
    residual, (level, slope, settling), constant = best
    moving = abs(slope * t[0]) > floor * np.ptp(signal)
    droop = (-level, -level / slope) if moving else (0.0, 0.0)
    return [droop, (-settling, constant)], residual


def derivative_spectrum(time, signal, frequency, tails=None):
    """Fourier transform of the derivative of a signal drawn straight between its samples.

    The settling still to come after the record is added as exponential tails, by default
    the one that settling_tail finds, so the spectrum carries no ripple from cutting the
    record short.
    """
    rise = np.diff(signal)
    width = np.diff(time)
    middle = time[:-1] + width / 2
    frequency = np.asarray(frequency, dtype=float)
    kernel = np.exp(-2j * np.pi * np.outer(frequency, middle)) * np.sinc(np.outer(frequency, width))
    tail = np.zeros(frequency.size, dtype=complex)
    for remaining, constant in [settling_tail(time, signal)] if tails is None else tails:
        tail += remaining * np.exp(-2j * np.pi * frequency * time[-1]) / (1 + 2j * np.pi * frequency * constant)
    return kernel @ rise + tail


def check_step(time, signal, name, settle=1e-3, tail=0.1):
    step = signal[-1] - signal[0]
    if not abs(step) > 0:
        raise ValueError(f"the {name} carries no step")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    if np.count_nonzero(last) < 4:
        raise ValueError(f"too few samples at the end of the {name}")
    drift = max(np.ptp(signal[last]), abs(settling_tail(time, signal)[0])) / abs(step)
    if drift > settle:
        raise ValueError(f"the {name} still moves by {drift:.2g} of its step at the end of the record")


def check_droop(time, signal, name, settle=1e-3, droop=0.05):
    """Tails of a record that a slow high-pass droops, once they are shown to be small."""
    step = np.max(np.abs(signal - signal[0]))
    if not step > 0:
        raise ValueError(f"the {name} carries no step")
    tails, residual = droop_tail(time, signal)
    (level, constant), (settling, _) = tails
    if constant < 0:
        raise ValueError(f"the {name} moves away from zero at the end of the record")
    if constant and (time[-1] - time[0]) / constant > droop:
        raise ValueError(f"the {name} droops by more than {droop:g} over the record")
    if abs(settling) > settle * step or residual > settle * step:
        raise ValueError(f"the {name} still moves by more than a droop at the end of the record")
    return tails


def trapezoidal_frequency(time, source, frequency, tolerance=1e-3):
    """Frequencies at which a trapezoidal record shows the circuit's response at `frequency`.

    At one fixed step h the trapezoidal rule is the bilinear map, so the record holds the
    response at (2/h)·tan(πfh) where the circuit has it at 2πf. The step must stay the same
    from the source's first move to the end, because a breakpoint or a rejected step warps
    its stretch differently.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    if source.shape != time.shape:
        raise ValueError("the source and the time axis differ in length")
    moved = np.nonzero(np.abs(source - source[0]) > 1e-6 * np.ptp(source))[0]
    if moved.size == 0:
        raise ValueError("the source carries no step")
    widths = np.diff(time[max(moved[0] - 1, 0) : -1])
    if widths.size < 16:
        raise ValueError("too few steps after the source moves")
    spacing = np.median(widths)
    if not spacing > 0 or np.max(np.abs(widths / spacing - 1)) > tolerance:
        raise ValueError("the time step varies over the response, so its warping can't be undone")
    return np.arctan(np.pi * np.asarray(frequency, dtype=float) * spacing) / (np.pi * spacing)


def transfer(time, source, output, frequency, min_source=0.1, high_pass=False):
    """Transfer function from source to output, from one step response of each.

    Both records must start at rest and end settled, so that the derivatives
    are whole pulses and no window is needed. With high_pass the output may end
    on a slow droop toward its start, which goes on after the record.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 16 or np.any(np.diff(time) <= 0):
        raise ValueError("the time axis must rise through at least 16 samples")
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.shape != time.shape or output.shape != time.shape:
        raise ValueError("the waves and the time axis differ in length")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise ValueError("the waves hold values that are not finite")
    check_step(time, source, "source")
    if high_pass:
        tails = check_droop(time, output, "output")
    else:
        check_step(time, output, "output")
        tails = None

    source_spectrum = derivative_spectrum(time, source, frequency)
    if np.min(np.abs(source_spectrum)) < min_source * abs(source[-1] - source[0]):
        raise ValueError("the source edge is too slow for the highest frequency asked for")
    return derivative_spectrum(time, output, frequency, tails) / source_spectrum
