import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, load_ac, print_figures

CODES = ("top", "bottom")


def crossover(frequency, loop):
    """First frequency where the loop gain falls through 1, and its phase margin in degrees."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below 1 at the first frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls through 1 within the sweep")
    high = below[0]
    low = high - 1
    fraction = np.log(magnitude[low]) / np.log(magnitude[low] / magnitude[high])
    log_f = np.log10(frequency[low]) + fraction * (np.log10(frequency[high]) - np.log10(frequency[low]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ValueError("the loop gain is not positive at the first frequency")
    at = phase[low] + fraction * (phase[high] - phase[low])
    return float(10 ** log_f), float(180 + at)


def figures(folder, codes=CODES):
    result = {}
    for code in codes:
        frequency, loop = load_ac(Path(folder) / f"loop_{code}.txt")
        unity, margin = crossover(frequency, loop)
        result[f"crossover_{code}_khz"] = unity / 1e3
        result[f"pm_{code}_deg"] = margin
    result["pm_deg"] = min(result[f"pm_{code}_deg"] for code in codes)
    return result


def main(argv=None):
    parser = folder_parser("loop gain crossover and phase margin")
    args = parser.parse_args(argv)
    print_figures(figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
