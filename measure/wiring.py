import argparse
import os
import re
import sys
from collections import Counter

from measure.data import print_figures

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}

# budgeted nets of the core (fF): each net's extracted capacitance, and each pair's coupling
BUDGET = {"midp": 16, "midn": 16, "outp": 10, "outn": 10, "efp": 10, "efn": 10, "emp": 10, "emn": 10}
PAIRS = (("midp", "midn"), ("outp", "outn"), ("efp", "efn"), ("emp", "emn"))


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnau]?)", text)
    if not match:
        raise ValueError(f"capacitance not understood: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def capacitors(path):
    """Capacitance between each pair of nets of an extracted netlist, in farads."""
    pairs = Counter()
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].upper().startswith("C"):
                continue
            if len(words) < 4:
                raise ValueError(f"{path}: short capacitor line: {line.strip()}")
            first, second = words[1].lower(), words[2].lower()
            if first != second:
                pairs[tuple(sorted((first, second)))] += value(words[3])
    if not pairs:
        raise ValueError(f"{path}: no capacitors")
    return pairs


def figures(pairs):
    total = Counter()
    for (first, second), farads in pairs.items():
        total[first] += farads
        total[second] += farads
    result = {}
    for net in BUDGET:
        if net not in total:
            raise ValueError(f"net {net} is not in the netlist")
        result[f"{net}_ff"] = total[net] * 1e15
    for first, second in PAIRS:
        result[f"{first}_{second}_ff"] = pairs.get(tuple(sorted((first, second))), 0.0) * 1e15
        result[f"{first}_{second}_imbalance_ff"] = abs(total[first] - total[second]) * 1e15
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted capacitance of the budgeted core nets")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    print_figures(figures(capacitors(args.netlist)))


if __name__ == "__main__":
    sys.exit(main())
