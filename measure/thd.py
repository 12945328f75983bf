import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, load_waves, print_figures


def harmonics(time, signal, tone, periods=8, count=7, points=4096):
    """Amplitudes of the tone and its harmonics over the last whole periods."""
    span = periods / tone
    if time[-1] - time[0] < span:
        raise ValueError("the transient is shorter than the analysis window")
    grid = np.linspace(time[-1] - span, time[-1], points, endpoint=False)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / points
    return np.array([spectrum[periods * order] for order in range(1, count + 1)])


def thd_dbc(amplitudes):
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    return float(10 * np.log10(np.sum(amplitudes[1:] ** 2) / fundamental ** 2))


def figures(folder, tone, target_vppd, tolerance, codes=("top", "mid", "bottom")):
    result = {}
    for code in codes:
        time, (output,) = load_waves(Path(folder) / f"thd_{code}.txt", 1)
        amplitudes = harmonics(time, output, tone)
        vppd = 2 * amplitudes[0]
        if abs(vppd / target_vppd - 1) > tolerance:
            raise ValueError(f"{code}: output {vppd * 1e3:.1f} mVppd is off the {target_vppd * 1e3:.0f} mVppd window")
        result[f"thd_{code}_dbc"] = thd_dbc(amplitudes)
        result[f"vppd_{code}_mv"] = vppd * 1e3
    return result


def main(argv=None):
    parser = folder_parser("total harmonic distortion, harmonics 2 to 7")
    parser.add_argument("--tone", type=float, default=2e9)
    parser.add_argument("--vppd", type=float, default=0.4)
    parser.add_argument("--tolerance", type=float, default=0.05)
    args = parser.parse_args(argv)
    print_figures(figures(args.folder, args.tone, args.vppd, args.tolerance))


if __name__ == "__main__":
    sys.exit(main())
