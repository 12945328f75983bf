import argparse
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import codestep, return_loss, settle
from measure.ac import group_delay, magnitude_db
from measure.data import load_ac, load_columns, load_waves, print_figures

CODES = {"top": 31, "mid": 16, "bottom": 0}
SIZE = (6, 3.6)
DPI = 90


def extracted(cells):
    """True when the run's faiga_core carries extracted wire capacitors."""
    try:
        lines = Path(cells).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{cells}: {error}") from None
    inside, found = False, False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "faiga_core"]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("cw"):
            return True
    if not found:
        raise ValueError(f"{cells}: no faiga_core subcircuit")
    return False


def source(folder):
    """The run that wrote a bench folder, its day and corner, and the core netlist it simulated."""
    folder = Path(folder)
    log = "command.log" if (folder / "command.log.cmd").exists() else "run.log"
    try:
        day = datetime.date.fromtimestamp((folder / log).stat().st_mtime).isoformat()
    except OSError as error:
        raise ValueError(f"{folder}: {error}") from None
    if (folder / f"{log}.cmd").exists():
        # a signoff run leaves report.json two levels above spec, signoff sim does not
        tool = "signoff run" if (folder.parents[2] / "report.json").exists() else "signoff sim"
        netlist = "extracted core" if extracted(folder / "cells.spice") else "schematic"
    elif (folder / "figures.txt").exists():
        try:
            deck = (folder / "run.sp").read_text()
        except OSError as error:
            raise ValueError(f"{folder}: {error}") from None
        if "/circuits/faiga.spice" not in deck:
            raise ValueError(f"{folder}: run.sp does not include the macro's schematic")
        tool, netlist = "run_block.sh", "schematic core"
    else:
        raise ValueError(f"{folder}: neither a signoff nor a run_block.sh run")
    return f"{tool} {day}, {folder.name}, {netlist}"


def save(figure, axis, output, name):
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / f"{name}.png", dpi=DPI)
    plt.close(figure)


def delay_curve(folder, name, frequency, response):
    """The spliced group delay where the ac bench wrote one, AC's own otherwise."""
    path = folder / f"group_delay_{name}.txt"
    if not path.exists():
        return frequency, group_delay(frequency, response), False
    table = load_columns(path, 2)
    return table[:, 0], table[:, 1], True


def frequency_plots(folder, output):
    label = source(folder)
    figure_gain, axis_gain = plt.subplots(figsize=SIZE)
    figure_delay, axis_delay = plt.subplots(figsize=SIZE)
    sources = set()
    for name, code in CODES.items():
        frequency, response = load_ac(folder / f"ac_{name}.txt")
        axis_gain.semilogx(frequency / 1e9, magnitude_db(response), label=f"code {code}")
        delay_frequency, delay, spliced = delay_curve(folder, name, frequency, response)
        sources.add(spliced)
        axis_delay.semilogx(delay_frequency / 1e9, delay * 1e12, label=f"code {code}")
    if sources == {True}:
        method = "transient below 6 GHz"
    elif sources == {False}:
        method = "AC"
    else:
        method = "mixed sources"
    axis_gain.set(xlabel="frequency (GHz)", ylabel="gain (dB)")
    axis_gain.set_title(f"gain at the pins\n{label}", fontsize="medium")
    axis_delay.set(xlabel="frequency (GHz)", ylabel="group delay (ps)")
    axis_delay.set_title(f"group delay, {method}\n{label}", fontsize="medium")
    for figure, axis, name in ((figure_gain, axis_gain, "gain"), (figure_delay, axis_delay, "group_delay")):
        axis.legend()
        save(figure, axis, output, name)


def code_plot(folder, output):
    """Gain at 1 GHz against code, transistors and model, from the model bench."""
    table = load_columns(Path(folder) / "gain_codes.txt", 4, min_rows=32)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table[:, 0], table[:, 1], "o", label="macro, AC")
    axis.plot(table[:, 0], table[:, 2], "-", label="model, Icarus")
    axis.set(xlabel="gain code", ylabel="gain at 1 GHz (dB)")
    axis.set_title(f"gain against code, loaded\n{source(folder)}", fontsize="medium")
    axis.legend()
    save(figure, axis, output, "gain_code")


def return_loss_plot(folder, output, stop=40e9):
    figure, axis = plt.subplots(figsize=SIZE)
    highest = -np.inf
    for index, code in enumerate(CODES.values()):
        frequency, curves = return_loss.reflections(folder / f"sp_{code:02d}.txt")
        if frequency[-1] < stop:
            raise ValueError(f"{folder}: the sweep stops below {stop:g} Hz")
        band = frequency <= stop
        colour = f"C{index}"
        axis.plot(frequency[band] / 1e9, curves["sdd11"][band], color=colour, label=f"Sdd11, code {code}")
        axis.plot(frequency[band] / 1e9, curves["sdd22"][band], "--", color=colour, label=f"Sdd22, code {code}")
        highest = max(highest, curves["sdd11"][band].max(), curves["sdd22"][band].max())
    axis.set(xlabel="frequency (GHz)", ylabel="reflection (dB)", xlim=(0, stop / 1e9), ylim=(-40, max(2.0, highest + 2)))
    axis.set_title(f"return loss\n{source(folder)}", fontsize="medium")
    axis.legend(fontsize="small", ncol=2)
    save(figure, axis, output, "return_loss")
    print_figures(return_loss.figures(folder))


def noise_plot(folder, output):
    frequency, (output_noise, input_noise) = load_waves(folder / "noise.txt", 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency / 1e9, output_noise * 1e9, label="output, v(outp, outn)")
    axis.semilogx(frequency / 1e9, input_noise * 1e9, label="input-referred, source EMF")
    axis.set(xlabel="frequency (GHz)", ylabel="noise density (nV/rtHz)", ylim=(0, None))
    axis.set_title(f"noise at code 31\n{source(folder)}", fontsize="medium")
    axis.legend()
    save(figure, axis, output, "noise")


def wakeup_plot(folder, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for name, code in CODES.items():
        time, (signal,) = load_waves(folder / f"wakeup_{name}.txt", 1)
        axis.plot(time * 1e9, signal * 1e3, label=f"code {code}", linewidth=0.6)
    axis.set(xlabel="time (ns)", ylabel="v(outp, outn) (mV)")
    axis.set_title(f"wake-up at pd falling at 5 ns\n{source(folder)}", fontsize="medium")
    axis.legend()
    save(figure, axis, output, "wakeup")


def code_step_plot(folder, output, tone=1e9, change=10e-9):
    figure, axis = plt.subplots(figsize=SIZE)
    shown = []
    for direction, (first, last) in codestep.DIRECTIONS.items():
        time, signal = codestep.load(folder, direction)
        _, final = settle.settle_time(time, signal, tone, change)
        after, error = codestep.error_curve(time, signal, tone, change, final)
        axis.plot(after * 1e9, error, label=f"code {first} to {last}")
        shown.append(error[after >= 1e-9])

    # the first period holds the code edge, so it sets no limit
    shown = np.concatenate(shown)
    axis.set_ylim(min(-1.0, shown.min() - 0.5), max(1.0, shown.max() + 0.5))
    for level in (-0.5, 0.5):
        axis.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    axis.set(xlabel="time after the change (ns)", ylabel="gain error from final (dB)")
    axis.set_title(f"gain after a code change at 1 GHz\n{source(folder)}", fontsize="medium")
    axis.legend()
    save(figure, axis, output, "code_step")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders (BENCH/CORNER)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--ac", type=Path)
    parser.add_argument("--model", type=Path, help="a model bench folder")
    parser.add_argument("--return-loss", type=Path, help="an sp bench folder")
    parser.add_argument("--wakeup", type=Path)
    parser.add_argument("--noise", type=Path)
    parser.add_argument("--codestep", type=Path)
    args = parser.parse_args(argv)
    steps = [
        (args.ac, frequency_plots),
        (args.model, code_plot),
        (args.return_loss, return_loss_plot),
        (args.noise, noise_plot),
        (args.wakeup, wakeup_plot),
        (args.codestep, code_step_plot),
    ]
    steps = [(folder, draw) for folder, draw in steps if folder is not None]
    if not steps:
        parser.error("no run folder given")
    args.output.mkdir(parents=True, exist_ok=True)
    for folder, draw in steps:
        draw(folder, args.output)


if __name__ == "__main__":
    sys.exit(main())
