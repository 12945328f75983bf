import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, load_ac, print_figures


def magnitude_db(response):
    return 20 * np.log10(np.abs(response))


def gain_db(frequency, response, at=1e9):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude_db(response)))


def bandwidth(frequency, response, reference=1e9, drop_db=3.0):
    """First frequency above the reference where the gain has fallen by drop_db."""
    level = gain_db(frequency, response, reference) - drop_db
    gain = magnitude_db(response)
    above = np.nonzero((frequency > reference) & (gain < level))[0]
    if above.size == 0:
        raise ValueError("the gain never falls by 3 dB within the sweep")
    high = above[0]
    low = high - 1
    fraction = (gain[low] - level) / (gain[low] - gain[high])
    log_f = np.log10(frequency[low]) + fraction * (np.log10(frequency[high]) - np.log10(frequency[low]))
    return float(10 ** log_f)


def group_delay(frequency, response):
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


def group_delay_variation(frequency, response, start=0.3e9, stop=20e9):
    if frequency[0] > start or frequency[-1] < stop:
        raise ValueError("the sweep does not span the group-delay band")
    delay = group_delay(frequency, response)
    band = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(band) < 20:
        raise ValueError("too few points in the group-delay band")
    return float(delay[band].max() - delay[band].min())


def figures(folder, codes=("top", "mid", "bottom")):
    result = {}
    for code in codes:
        frequency, response = load_ac(Path(folder) / f"ac_{code}.txt")
        result[f"gain_{code}_db"] = gain_db(frequency, response)
        result[f"bw_{code}_ghz"] = bandwidth(frequency, response) / 1e9
        result[f"gd_var_{code}_ps"] = group_delay_variation(frequency, response) * 1e12
    return result


def main(argv=None):
    parser = folder_parser("gain, bandwidth and group delay of ac runs")
    args = parser.parse_args(argv)
    print_figures(figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
