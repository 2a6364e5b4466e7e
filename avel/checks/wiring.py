# ==============================================================================
# wiring.py    wiring capacitance of nets in an extracted netlist
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class WiringError(ValueError):
    """A netlist or net that the sum cannot be taken over."""


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{where}: value {text!r} is no number")
    number, suffix = match.groups()
    if not suffix:
        return float(number)
    if suffix[0].lower() not in UNITS:
        raise WiringError(f"{where}: value {text!r} has an unknown unit")
    return float(number) * UNITS[suffix[0].lower()]


def capacitors(path):
    """(node, node, farads) of every capacitor line of a netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    found = []
    for number, line in lines:
        words = line.split()
        if not words or not words[0][:1].upper() == "C":
            continue
        where = f"{path}:{number}"
        if len(words) < 4:
            raise WiringError(f"{where}: capacitor line has no value")
        found.append((words[1].lower(), words[2].lower(), farads(words[3], where)))
    if not found:
        raise WiringError(f"{path}: holds no capacitor, so it is no extracted netlist")
    return found


def net_capacitance(path, nets):
    """Total wiring capacitance on each net in fF, every coupling capacitor counted in full."""
    caps = capacitors(path)
    totals = {}
    for net in nets:
        name = net.lower()
        touching = [value for first, second, value in caps if name in (first, second) and first != second]
        if not touching:
            raise WiringError(f"{path}: net {net} has no wiring capacitance, so it is not in the netlist")
        totals[net] = sum(touching) * 1e15
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.checks.wiring",
                                     description="wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        totals = net_capacitance(args.netlist, args.nets)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for net, value in totals.items():
        print(f"{net.lower()}_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
