import sys
from pathlib import Path

import numpy as np

from measure import step
from measure.data import folder_parser, load_ac, load_waves, print_figures

SPLICE = 6e9
STEP_STOP = 8e9
OVERLAP = (5e9, 6e9)
LOW = 1e6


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
    return spread(frequency, group_delay(frequency, response), start, stop)


def step_delay(frequency, time, source, output, stop=STEP_STOP, trapezoidal=False, high_pass=False):
    """Group delay of a step response on the AC frequencies up to stop, nan above.

    A trapezoidal record made at one fixed step is read at its warped frequencies.
    With high_pass the output may droop toward its start as the offset loop makes it.
    """
    delay = np.full(len(frequency), np.nan)
    low = frequency <= stop
    if np.count_nonzero(low) < 3:
        raise ValueError("too few frequencies for the step response")
    at = step.trapezoidal_frequency(time, source, frequency[low]) if trapezoidal else frequency[low]
    delay[low] = group_delay(frequency[low], step.transfer(time, source, output, at, high_pass=high_pass))
    return delay


def splice(frequency, delay_ac, delay_step, at=SPLICE):
    """The step response's group delay below at, AC's from at up."""
    low = frequency < at
    if not np.any(low) or np.all(low):
        raise ValueError("the splice frequency lies outside the sweep")
    if not np.all(np.isfinite(delay_step[low])):
        raise ValueError("the step response does not reach the splice frequency")
    return np.where(low, delay_step, delay_ac)


def overlap(frequency, delay_ac, delay_step, start=OVERLAP[0], stop=OVERLAP[1]):
    """Largest difference between the two group delays over the band."""
    band = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(band) < 5:
        raise ValueError("too few points in the overlap band")
    difference = np.abs(delay_step[band] - delay_ac[band])
    if not np.all(np.isfinite(difference)):
        raise ValueError("the step response does not cover the overlap band")
    return float(difference.max())


def spread(frequency, delay, start=0.3e9, stop=20e9):
    if frequency[0] > start or frequency[-1] < stop:
        raise ValueError("the sweep does not span the group-delay band")
    band = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(band) < 20:
        raise ValueError("too few points in the group-delay band")
    return float(delay[band].max() - delay[band].min())


def figures(folder, codes=("top", "mid", "bottom")):
    folder = Path(folder)
    result = {}
    overlaps = []
    for code in codes:
        frequency, response = load_ac(folder / f"ac_{code}.txt")
        time, (source, output) = load_waves(folder / f"step_{code}.txt", 2)

        # step below the splice, AC above, the offset loop closed in both
        delay_ac = group_delay(frequency, response)
        delay_step = step_delay(frequency, time, source, output, trapezoidal=True, high_pass=True)
        delay = splice(frequency, delay_ac, delay_step)
        np.savetxt(folder / f"group_delay_{code}.txt", np.column_stack([frequency, delay]), fmt="%.9e")

        gain = gain_db(frequency, response)
        gain_low = step.transfer(time, source, output, [LOW], high_pass=True)[0]
        result[f"gain_{code}_db"] = gain
        result[f"bw_{code}_ghz"] = bandwidth(frequency, response) / 1e9
        result[f"gd_var_{code}_ps"] = spread(frequency, delay) * 1e12
        result[f"gd_overlap_{code}_ps"] = overlap(frequency, delay_ac, delay_step) * 1e12
        result[f"lf_step_{code}_db"] = magnitude_db(gain_low) - gain
        overlaps.append(result[f"gd_overlap_{code}_ps"])
    result["gd_overlap_ps"] = max(overlaps)
    return result


def main(argv=None):
    parser = folder_parser("gain, bandwidth and group delay of ac runs")
    args = parser.parse_args(argv)
    print_figures(figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
