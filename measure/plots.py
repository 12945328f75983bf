import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.ac import group_delay, magnitude_db
from measure.data import load_ac, load_columns, load_waves
from measure.mu import differential, load_four_port

CODES = {"top": 31, "mid": 16, "bottom": 0}


def delay_curve(folder, name, frequency, response):
    """The spliced group delay where the ac bench wrote one, AC's own otherwise."""
    path = folder / f"group_delay_{name}.txt"
    if not path.exists():
        return frequency, group_delay(frequency, response), False
    table = load_columns(path, 2)
    return table[:, 0], table[:, 1], True


def frequency_plots(folder, output, label):
    figure_gain, axis_gain = plt.subplots(figsize=(6, 3.6))
    figure_delay, axis_delay = plt.subplots(figsize=(6, 3.6))
    sources = set()
    for name, code in CODES.items():
        frequency, response = load_ac(folder / f"ac_{name}.txt")
        axis_gain.semilogx(frequency / 1e9, magnitude_db(response), label=f"code {code}")
        delay_frequency, delay, spliced = delay_curve(folder, name, frequency, response)
        sources.add(spliced)
        axis_delay.semilogx(delay_frequency / 1e9, delay * 1e12, label=f"code {code}")
    if sources == {True}:
        method = "transient below 3 GHz"
    elif sources == {False}:
        method = "AC"
    else:
        method = "mixed sources"
    axis_gain.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title=f"gain at the pins, {label}")
    axis_delay.set(xlabel="frequency (GHz)", ylabel="group delay (ps)")
    axis_delay.set_title(f"group delay, {method}, {label}", fontsize="medium")
    for figure, axis, name in ((figure_gain, axis_gain, "gain"), (figure_delay, axis_delay, "group_delay")):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(output / f"{name}.png", dpi=90)
        plt.close(figure)


def code_plot(folder, output, label):
    codes, gains = range(32), []
    for code in codes:
        frequency, s = load_four_port(folder / f"sp_{code:02d}.txt")
        dd = differential(frequency, s)
        gains.append(float(np.interp(9.0, np.log10(frequency), 20 * np.log10(np.abs(dd[:, 1, 0])))))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(codes, gains, "o-")
    axis.set(xlabel="gain code", ylabel="|Sdd21| at 1 GHz (dB)", title=f"gain against code, {label}")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "gain_code.png", dpi=90)
    plt.close(figure)


def wakeup_plot(folder, output, label):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, code in CODES.items():
        time, (signal,) = load_waves(folder / f"wakeup_{name}.txt", 1)
        axis.plot(time * 1e9, signal * 1e3, label=f"code {code}", linewidth=0.6)
    axis.set(xlabel="time (ns)", ylabel="v(outp, outn) (mV)", title=f"wake-up at pd falling at 20 ns, {label}")
    axis.legend()
    figure.tight_layout()
    figure.savefig(output / "wakeup.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", default="schematic, tt")
    args = parser.parse_args(argv)
    args.output.mkdir(parents=True, exist_ok=True)
    frequency_plots(args.runs / "ac" / args.corner, args.output, args.label)
    code_plot(args.runs / "sp" / args.corner, args.output, args.label)
    wakeup_plot(args.runs / "wakeup" / args.corner, args.output, args.label)


if __name__ == "__main__":
    sys.exit(main())
