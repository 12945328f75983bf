import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import icarus, model, pattern
from measure.data import print_figures
from measure.tone import uniform_step

EYES = ("bottom", "middle", "top")
CODES = (31, 16, 0)
UNIT = 40e-12
EDGE = 10e-12


def fold(time, signal, period, phases=64, skip=0):
    """The record resampled to `phases` points a symbol, one row a symbol, from `skip` symbols in."""
    step = uniform_step(time)
    signal = np.asarray(signal, float)
    if signal.shape != np.shape(time) or not np.all(np.isfinite(signal)):
        raise ValueError("the signal does not match its time points or is not finite")
    if period < 4 * step:
        raise ValueError("fewer than four samples a symbol")
    start = time[0] + skip * period
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 32:
        raise ValueError(f"{count} whole symbols in the record, fewer than 32")
    grid = start + np.arange(count * phases) * period / phases
    return np.interp(grid, time, signal).reshape(count, phases)


def decision_levels(values, iterations=100):
    """Three thresholds between four level clusters (one-dimensional k-means)."""
    centres = np.quantile(values, [0.125, 0.375, 0.625, 0.875])
    if not np.all(np.diff(centres) > 0):
        raise ValueError("the record does not show four levels")
    for _ in range(iterations):
        labels = np.searchsorted((centres[1:] + centres[:-1]) / 2, values)
        if np.any(np.bincount(labels, minlength=4) == 0):
            raise ValueError("a level holds no symbol")
        updated = np.array([values[labels == level].mean() for level in range(4)])
        if np.allclose(updated, centres, rtol=0, atol=1e-12 * np.ptp(values)):
            break
        centres = updated
    return (centres[1:] + centres[:-1]) / 2


def openings(values):
    """Vertical opening of each eye and its centre, lowest eye first, with the symbol levels."""
    labels = np.searchsorted(decision_levels(values), values)
    heights, centres = np.empty(3), np.empty(3)
    for eye in range(3):
        upper, lower = values[labels > eye].min(), values[labels <= eye].max()
        heights[eye], centres[eye] = upper - lower, (upper + lower) / 2
    return heights, centres, labels


def margins(flat, phases, phase, labels, eye, threshold):
    """Distance of the nearest trace from the threshold at each offset from the sampling phase."""
    offsets = np.arange(-phases, phases + 1)
    symbols = np.arange(1, len(labels) - 1)
    upper, lower = symbols[labels[symbols] > eye], symbols[labels[symbols] <= eye]
    result = np.empty(offsets.size)
    for index, offset in enumerate(offsets):
        above = flat[upper * phases + phase + offset].min() - threshold
        below = threshold - flat[lower * phases + phase + offset].max()
        result[index] = min(above, below)
    return offsets, result


def opening_width(offsets, margin):
    """Span of offsets around 0 over which the margin stays positive, interpolated at both ends."""
    middle = int(np.nonzero(offsets == 0)[0][0])
    if margin[middle] <= 0:
        return 0.0
    ends = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction < offsets.size and margin[index + direction] > 0:
            index += direction
        if not 0 <= index + direction < offsets.size:
            ends.append(float(offsets[index]))
            continue
        inside, outside = margin[index], margin[index + direction]
        ends.append(offsets[index] + direction * inside / (inside - outside))
    return ends[1] - ends[0]


def best_phase(smallest, tolerance):
    """Phase of the largest smallest eye; the middle of a run of equal ones, which a clean record gives."""
    phases = smallest.size
    first = int(np.argmax(smallest))
    tied = smallest >= smallest[first] - tolerance
    if np.all(tied):
        return first
    left, right = first, first
    while tied[(left - 1) % phases]:
        left -= 1
    while tied[(right + 1) % phases]:
        right += 1
    return (left + right) // 2 % phases


def measure(folded, period):
    """Best sampling phase and the heights, centres and widths of the three eyes, lowest first."""
    count, phases = folded.shape
    smallest = np.array([openings(folded[:, phase])[0].min() for phase in range(phases)])
    phase = best_phase(smallest, 1e-6 * np.ptp(folded))
    heights, centres, labels = openings(folded[:, phase])
    flat = folded.ravel()
    widths = np.empty(3)
    for eye in range(3):
        offsets, margin = margins(flat, phases, phase, labels, eye, centres[eye])
        widths[eye] = opening_width(offsets, margin) * period / phases
    return {"phase": phase, "heights": heights, "centres": centres, "widths": widths}


def draw(axis, folded, result, period, title, columns=160, rows=120):
    """Eye diagram over two symbols around the sampling instant, as a density of trace crossings."""
    count, phases = folded.shape
    flat = folded.ravel()
    offsets = np.arange(-phases, phases + 1)
    fine = np.linspace(-phases, phases, 8 * columns + 1)
    traces = np.array([np.interp(fine, offsets, flat[symbol * phases + result["phase"] + offsets])
                       for symbol in range(1, count - 1)])
    x = np.broadcast_to(fine * period / phases * 1e12, traces.shape)
    margin = 0.05 * np.ptp(flat)
    low, high = (flat.min() - margin) * 1e3, (flat.max() + margin) * 1e3
    density, _, _ = np.histogram2d(x.ravel(), traces.ravel() * 1e3, bins=(columns, rows),
                                   range=((x[0, 0], x[0, -1]), (low, high)))
    axis.imshow(np.ma.masked_equal(np.sqrt(density.T), 0), origin="lower", aspect="auto",
                cmap=plt.get_cmap("Blues", 8), extent=(x[0, 0], x[0, -1], low, high), interpolation="nearest")
    for centre in result["centres"]:
        axis.axhline(centre * 1e3, color="tab:red", linewidth=0.6, linestyle="--")
    axis.axvline(0, color="tab:gray", linewidth=0.6)
    axis.set(xlabel="time from the sampling instant (ps)", title=title)


def run_codes(params, build, symbols, skip, order, seed):
    values = model.read(params)
    executable = icarus.compile_model(build)
    levels = pattern.pam4(order, symbols)
    records = {}
    for code in CODES:
        # outer levels at +-200 mV out from the mid-band gain
        scale = 0.2 / values["gain"][code] / 3
        time, volts = pattern.waveform(levels, UNIT, EDGE, scale)
        source = build / f"eye_input_{code}.txt"
        icarus.write_input(source, time, volts)
        records[code] = icarus.run(executable, params, build / f"eye_{code}.txt", code, symbols * UNIT * 1e9,
                                   noise=1, seed=seed + code, sample_ps=1, input_file=source)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="PAM-4 eye of the model at codes 31, 16 and 0")
    parser.add_argument("params", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build/model/eye"))
    parser.add_argument("--plot", type=Path, default=Path("doc/plots/eye.png"))
    parser.add_argument("--symbols", type=int, default=1040)
    parser.add_argument("--skip", type=int, default=16)
    parser.add_argument("--order", type=int, default=11)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.symbols - args.skip < 1024 or args.order < 10:
        raise ValueError("the eye needs 1024 measured symbols of a PRBS of order 10 or more")

    name = model.title(args.params)
    records = run_codes(args.params, args.build, args.symbols, args.skip, args.order, args.seed)
    figure, axes = plt.subplots(1, len(CODES), figsize=(10, 3.4), sharey=True)
    figures = {}
    for axis, code in zip(axes, CODES):
        time, output = records[code]
        folded = fold(time, output, UNIT, skip=args.skip)
        result = measure(folded, UNIT)
        for eye, height, width in zip(EYES, result["heights"], result["widths"]):
            figures[f"code{code}_eye_{eye}_height_mv"] = height * 1e3
            figures[f"code{code}_eye_{eye}_width_ps"] = width * 1e12
        draw(axis, folded, result, UNIT, f"code {code}")
    axes[0].set_ylabel("v(outp, outn) (mV)")
    figure.suptitle(f"model, 25 GBd PAM-4 PRBS{args.order}, {name}", fontsize="medium")
    figure.tight_layout()
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot, dpi=90)
    plt.close(figure)
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
