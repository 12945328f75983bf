import argparse
import os

import numpy as np


def load_columns(path, columns, min_rows=8):
    """Reads a wrdata file; every row must carry exactly `columns` finite numbers."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {columns}")
    if table.shape[0] < min_rows:
        raise ValueError(f"{path}: only {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: first column does not rise")
    return table


def load_ac(path):
    """One complex vector from wrdata: frequency, real, imaginary."""
    table = load_columns(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def load_waves(path, count):
    """`count` real vectors from one wrdata call, each with its own time column."""
    table = load_columns(path, 2 * count)
    time = table[:, 0]
    for index in range(1, count):
        if not np.allclose(table[:, 2 * index], time):
            raise ValueError(f"{path}: time columns differ")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def folder_parser(description):
    """Command line of a bench's post script; the folder defaults to the run's own."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    return parser
