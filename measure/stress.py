import sys
from pathlib import Path

import numpy as np

from measure.data import folder_parser, print_figures

GROUND = {"0", "gnd"}


def logical_lines(text):
    """Netlist lines with continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def instance(line):
    """Name, nodes and subcircuit of an X line; parameters are dropped."""
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 3:
        raise ValueError(f"cannot read instance: {line}")
    return tokens[0], tokens[1:-1], tokens[-1]


def read_netlist(texts):
    subcircuits, top = {}, []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif line.startswith("x"):
                (subcircuits[current][1] if current else top).append(line)
    return subcircuits, top


def hbt_terminals(subcircuits, top, device="npn13g2"):
    """(instance path, collector node, emitter node) of every HBT, as ngspice names the nodes."""
    found = []

    def expand(lines, prefix, mapping):
        for line in lines:
            name, nodes, model = instance(line)
            outer = [node if node in GROUND else mapping.get(node, f"{prefix}{node}") for node in nodes]
            path = f"{prefix}{name}"
            if model == device:
                found.append((path, outer[0], outer[2]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(outer):
                    raise ValueError(f"{path}: {len(outer)} nodes for {len(ports)} ports")
                expand(body, f"{path}.", dict(zip(ports, outer)))

    expand(top, "", {})
    return found


def read_raw(path):
    """Binary ngspice raw file of a real analysis: variable names and an array of points."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:index + 1 + count]]
    if not count or not points or len(names) != count:
        raise ValueError(f"{path}: header not understood")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path}: {values.size} values for {count} x {points}")
    table = values.reshape(points, count)
    return {name[2:-1] if name.startswith("v(") else name: table[:, index] for index, name in enumerate(names)}


def vce_max(netlists, raw):
    subcircuits, top = read_netlist(Path(path).read_text() for path in netlists)
    terminals = hbt_terminals(subcircuits, top)
    if not terminals:
        raise ValueError("no HBT in the netlist")
    waves = read_raw(raw)
    zero = np.zeros_like(next(iter(waves.values())))

    def voltage(node):
        if node in GROUND:
            return zero
        if node not in waves:
            raise ValueError(f"node {node} is not in the raw file")
        return waves[node]

    return sorted(((float(np.max(voltage(collector) - voltage(emitter))), path)
                   for path, collector, emitter in terminals), reverse=True)


def main(argv=None):
    parser = folder_parser("largest collector-emitter voltage of every HBT")
    parser.add_argument("--raw", default="stress.raw")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    netlists = [folder / "run.sp"] + ([folder / "cells.spice"] if (folder / "cells.spice").exists() else [])
    peaks = vce_max(netlists, folder / args.raw)
    for peak, path in peaks[:5]:
        print(f"vce peak {peak:.3f} V at {path}")
    print_figures({"vce_max_v": peaks[0][0], "hbt_count": len(peaks)})


if __name__ == "__main__":
    sys.exit(main())
