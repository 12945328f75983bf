import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, load_waves, print_figures


def fitted_gain(time, source, output, start, stop, step=0.5e-12, max_delay=200e-12):
    """Least-squares gain of output against source, at the delay that matches them best."""
    if start < time[0] or stop > time[-1] or stop - start < 20 * max_delay:
        raise ValueError("the window lies outside the transient or is too short")
    grid = np.arange(start, stop, step)
    source_grid = np.interp(grid, time, source)
    source_grid = source_grid - source_grid.mean()
    energy = np.dot(source_grid, source_grid)
    if energy <= 0:
        raise ValueError("the source carries no signal in the window")
    best_gain, best_delay, best_residual = 0.0, 0.0, np.inf
    for delay in np.arange(0, max_delay, step):
        delayed = np.interp(grid + delay, time, output)
        delayed = delayed - delayed.mean()
        gain = np.dot(source_grid, delayed) / energy
        residual = np.sum((delayed - gain * source_grid) ** 2)
        if residual < best_residual:
            best_gain, best_delay, best_residual = gain, delay, residual
    return best_gain, best_delay


def figures(folder, top, bottom):
    time, (source, output) = load_waves(Path(folder) / "function.txt", 2)
    gain_top, delay_top = fitted_gain(time, source, output, *top)
    gain_bottom, delay_bottom = fitted_gain(time, source, output, *bottom)
    if gain_top <= 0 or gain_bottom <= 0:
        raise ValueError("the output is inverted or absent")
    return {
        "range_db": 20 * np.log10(gain_top / gain_bottom),
        "gain_top_db": 20 * np.log10(gain_top),
        "gain_bottom_db": 20 * np.log10(gain_bottom),
        "delay_top_ps": delay_top * 1e12,
        "delay_bottom_ps": delay_bottom * 1e12,
    }


def main(argv=None):
    parser = folder_parser("gain range between two windows of a transient")
    parser.add_argument("--top", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--bottom", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    args = parser.parse_args(argv)
    print_figures(figures(args.folder, args.top, args.bottom))


if __name__ == "__main__":
    sys.exit(main())
