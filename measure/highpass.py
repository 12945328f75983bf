import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, load_waves, print_figures

CODES = ("top", "mid", "bottom")


def decay_constant(time, signal, step, start):
    """Time constant of the return to the pre-step level, fitted on the log of the error from start on.

    The level is the mean over the second half of the time before the step.
    """
    before = (time >= step / 2) & (time < step)
    after = time >= start
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 8:
        raise ValueError("the record does not cover the baseline and the decay window")
    baseline = signal[before].mean()
    error = signal[after] - baseline
    if np.any(error == 0) or np.any(np.sign(error) != np.sign(error[0])):
        raise ValueError("the output crosses its pre-step level in the decay window")
    slope, _ = np.polyfit(time[after], np.log(np.abs(error)), 1)
    if slope >= 0:
        raise ValueError("the output does not decay after the step")
    return -1 / slope


def corner_hz(time_constant):
    return 1 / (2 * np.pi * time_constant)


def figures(folder, step, start, codes=CODES):
    result = {}
    for code in codes:
        time, (output,) = load_waves(Path(folder) / f"highpass_{code}.txt", 1)
        result[f"corner_{code}_khz"] = corner_hz(decay_constant(time, output, step, start)) / 1e3
    result["corner_khz"] = max(result[f"corner_{code}_khz"] for code in codes)
    return result


def main(argv=None):
    parser = folder_parser("high-pass corner from the decay after a dc step at the input")
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    args = parser.parse_args(argv)
    print_figures(figures(args.folder, args.step, args.start))


if __name__ == "__main__":
    sys.exit(main())
