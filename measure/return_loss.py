import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, print_figures
from measure.mu import differential, load_four_port

CODES = {"top": 31, "mid": 16, "bottom": 0}
PORTS = {"sdd11": 0, "sdd22": 1}


def reflections(path):
    """Frequency and |Sdd11|, |Sdd22| in dB of one code's four-port file."""
    frequency, s = load_four_port(path)
    dd = differential(frequency, s)
    return frequency, {name: 20 * np.log10(np.abs(dd[:, port, port])) for name, port in PORTS.items()}


def worst(frequency, value_db, stop=20e9):
    """Largest reflection up to stop, the band edge interpolated on log frequency."""
    if frequency[0] >= stop or frequency[-1] < stop:
        raise ValueError(f"the sweep does not reach {stop:g} Hz")
    band = frequency < stop
    candidates = np.append(value_db[band], np.interp(np.log10(stop), np.log10(frequency), value_db))
    where = np.append(frequency[band], stop)
    index = int(np.argmax(candidates))
    return float(candidates[index]), float(where[index])


def figures(folder, codes=CODES, stop=20e9):
    result, worst_by_port = {}, {}
    for name, code in codes.items():
        frequency, curves = reflections(Path(folder) / f"sp_{code:02d}.txt")
        for port, value_db in curves.items():
            value, at = worst(frequency, value_db, stop)
            result[f"{port}_{name}_db"] = value
            if port not in worst_by_port or value > worst_by_port[port][0]:
                worst_by_port[port] = (value, code, at)
    if not worst_by_port:
        raise ValueError("no code was read")
    for port, (value, code, at) in worst_by_port.items():
        result[f"{port}_worst_db"] = value
        result[f"{port}_worst_code"] = code
        result[f"{port}_worst_ghz"] = at / 1e9
    return result


def main(argv=None):
    parser = folder_parser("worst differential return loss up to 20 GHz at codes 31, 16 and 0")
    args = parser.parse_args(argv)
    print_figures(figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
