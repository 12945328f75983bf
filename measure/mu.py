import sys
from pathlib import Path

import numpy as np
import skrf

from measure.data import folder_parser, load_columns, print_figures


def load_four_port(path):
    """wrdata of S_1_1 ... S_4_4, each vector with its own frequency column."""
    table = load_columns(path, 16 * 3)
    frequency = table[:, 0]
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for index in range(16):
        row, column = divmod(index, 4)
        s[:, row, column] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return frequency, s


def differential(frequency, s):
    """Ports 1, 2 are the inputs and 3, 4 the outputs; returns the dd two-port."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.se2gmm(p=2)
    return network.s[:, 0:2, 0:2]


def mu_factor(s):
    """Edwards-Sinsky mu, Rollett K and |delta| of two-port S parameters."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return mu, k, np.abs(delta)


def figures(folder, codes=range(32)):
    worst = None
    for code in codes:
        frequency, s = load_four_port(Path(folder) / f"sp_{code:02d}.txt")
        mu, k, delta = mu_factor(differential(frequency, s))
        index = int(np.argmin(mu))
        if worst is None or mu[index] < worst[0]:
            worst = (mu[index], k[index], delta[index], code, frequency[index])
    if worst is None:
        raise ValueError("no code was read")
    return {
        "mu_min": worst[0],
        "k_at_mu_min": worst[1],
        "delta_at_mu_min": worst[2],
        "code_at_mu_min": worst[3],
        "ghz_at_mu_min": worst[4] / 1e9,
    }


def main(argv=None):
    parser = folder_parser("least mu of the differential two-port over every code")
    args = parser.parse_args(argv)
    print_figures(figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
