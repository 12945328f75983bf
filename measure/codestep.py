import sys
from pathlib import Path

import numpy as np

from measure import settle
from measure.data import folder_parser, load_waves, print_figures

DIRECTIONS = {"down": (31, 0), "up": (0, 31)}


def error_db(amplitudes, final):
    if np.any(amplitudes <= 0):
        raise ValueError("a period without output amplitude")
    return 20 * np.log10(amplitudes / final)


def error_after(time, signal, tone, change, final, after=2e-9):
    """Gain error of the period centred `after` the change, in dB from the final gain."""
    start = change + after - 0.5 / tone
    if start < change:
        raise ValueError("the period would start before the change")
    _, amplitudes = settle.envelope(time, signal, tone, start)
    return float(error_db(amplitudes[:1], final)[0])


def error_curve(time, signal, tone, change, final, steps=2):
    """Gain error of a one-period window slid in steps of 1/steps period, against its centre."""
    period = 1 / tone
    centres, errors = [], []
    for index in range(steps):
        ends, amplitudes = settle.envelope(time, signal, tone, change + index * period / steps)
        centres.append(ends - period / 2)
        errors.append(error_db(amplitudes, final))
    centres, errors = np.concatenate(centres), np.concatenate(errors)
    order = np.argsort(centres)
    return centres[order] - change, errors[order]


def direction_figures(time, signal, tone, change):
    settle_time, final = settle.settle_time(time, signal, tone, change)
    return {
        "error_2ns_db": error_after(time, signal, tone, change, final),
        "settle_ns": settle_time * 1e9,
        "final_mvpp": final * 1e3,
    }


def load(folder, direction):
    time, (output,) = load_waves(Path(folder) / f"codestep_{direction}.txt", 1)
    return time, output


def figures(folder, tone, change):
    result = {}
    for direction in DIRECTIONS:
        time, output = load(folder, direction)
        for name, value in direction_figures(time, output, tone, change).items():
            result[f"{direction}_{name}"] = value
    return result


def main(argv=None):
    parser = folder_parser("gain error and settling after a gain code change")
    parser.add_argument("--tone", type=float, default=1e9)
    parser.add_argument("--change", type=float, default=10e-9)
    args = parser.parse_args(argv)
    print_figures(figures(args.folder, args.tone, args.change))


if __name__ == "__main__":
    sys.exit(main())
