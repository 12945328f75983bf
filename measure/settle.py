import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, load_waves, print_figures


def envelope(time, signal, tone, start):
    """Peak-to-peak amplitude of each whole period after start."""
    period = 1 / tone
    count = int((time[-1] - start) / period)
    if count < 10:
        raise ValueError("too few periods after the release")
    ends, amplitudes = [], []
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        grid = np.linspace(low, high, 64, endpoint=False)
        values = np.interp(grid, time, signal)
        ends.append(high)
        amplitudes.append(values.max() - values.min())
    return np.array(ends), np.array(amplitudes)


def final_amplitude(amplitudes, final_periods):
    final = amplitudes[-final_periods:].mean()
    if final <= 0:
        raise ValueError("no output amplitude at the end")
    return final


def settle_time(time, signal, tone, release, tolerance_db=0.5, final_periods=10):
    """Time from release until the amplitude stays within tolerance of its final value."""
    ends, amplitudes = envelope(time, signal, tone, release)
    final = final_amplitude(amplitudes, final_periods)
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error_db > tolerance_db)[0]
    if outside.size and outside[-1] >= len(amplitudes) - final_periods:
        raise ValueError("the amplitude has not settled by the end of the transient")
    last_outside_end = ends[outside[-1]] if outside.size else release
    settle = last_outside_end - release
    if settle > (ends[-1] - release) / 2:
        raise ValueError("the transient is too short to show the amplitude settled")
    return float(settle), float(final)


def overshoot(time, signal, tone, release, final_periods=10):
    """Largest period amplitude before the final window over the final amplitude, in dB."""
    _, amplitudes = envelope(time, signal, tone, release)
    final = final_amplitude(amplitudes, final_periods)
    largest = amplitudes[:-final_periods].max()
    if largest <= 0:
        raise ValueError("no output amplitude after the release")
    return float(20 * np.log10(largest / final))


def figures(folder, tone, release, codes=("top", "mid", "bottom")):
    result = {}
    for code in codes:
        time, (output,) = load_waves(Path(folder) / f"wakeup_{code}.txt", 1)
        settle, final = settle_time(time, output, tone, release)
        result[f"settle_{code}_ns"] = settle * 1e9
        result[f"final_{code}_mvpp"] = final * 1e3
        result[f"overshoot_{code}_db"] = overshoot(time, output, tone, release)
    result["settle_ns"] = max(result[f"settle_{code}_ns"] for code in codes)
    result["overshoot_db"] = max(result[f"overshoot_{code}_db"] for code in codes)
    return result


def main(argv=None):
    parser = folder_parser("wake-up time to 0.5 dB of the final gain")
    parser.add_argument("--tone", type=float, default=1e9)
    parser.add_argument("--release", type=float, required=True)
    args = parser.parse_args(argv)
    print_figures(figures(args.folder, args.tone, args.release))


if __name__ == "__main__":
    sys.exit(main())
