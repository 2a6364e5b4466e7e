# ==============================================================================
# symbol.py    xschem symbol of a cell from its subcircuit
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

VERSION = "v {xschem version=3.4.5 file_version=1.2}"

# symbol grid, in xschem units
PITCH       = 20
STUB        = 20
PIN_HALF    = 2.5
CHAR_WIDTH  = 6
MIN_HALF    = 60
TEXT_SIZE   = 0.2
TITLE_SIZE  = 0.3


class SymbolError(ValueError):
    """A netlist that no symbol can be written for."""


# ---- reading the subcircuit --------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw.strip(), maxsplit=1)[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SymbolError("a continuation line '+' comes before any card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_ports(spice_path, cell_name):
    path = Path(spice_path)
    if not path.is_file():
        raise SymbolError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SymbolError(f"{path}: not a text netlist ({error})") from None

    lines = logical_lines(text)
    starts = [number for number, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell_name.lower()]
    if not starts:
        raise SymbolError(f"{path}: has no .subckt {cell_name}")
    if len(starts) > 1:
        raise SymbolError(f"{path}: defines .subckt {cell_name} {len(starts)} times")

    # ports end where the parameters begin
    ports = []
    for word in lines[starts[0]].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise SymbolError(f"{path}: .subckt {cell_name} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise SymbolError(f"{path}: .subckt {cell_name} lists {', '.join(repeated)} more than once")

    # nested definitions may sit inside
    depth = 0
    for line in lines[starts[0]:]:
        card = line.split()[0].lower()
        if card == ".subckt":
            depth += 1
        elif card == ".ends":
            depth -= 1
            if depth == 0:
                return ports
    raise SymbolError(f"{path}: .subckt {cell_name} has no .ends")


# ---- writing -----------------------------------------------------------------

def source_name(spice_path):
    """The netlist as named in the symbol, by its folder and file only."""
    path = Path(spice_path)
    folder = path.parent.name
    return f"{folder}/{path.name}" if folder else path.name


def pin(lines, name, side, x_edge, y):
    end = x_edge + side * STUB
    lines.append(f"B 5 {end - PIN_HALF:g} {y - PIN_HALF:g} {end + PIN_HALF:g} {y + PIN_HALF:g} {{name={name} dir=inout}}")
    lines.append(f"L 4 {min(x_edge, end)} {y} {max(x_edge, end)} {y} {{}}")
    # right-hand names are flipped so that they end at the box edge
    flip = 0 if side < 0 else 1
    lines.append(f"T {{{name}}} {x_edge - side * 5} {y - 6} 0 {flip} {TEXT_SIZE} {TEXT_SIZE} {{}}")


def symbol(spice_path, cell_name):
    """Text of the xschem symbol of one cell."""
    ports = read_ports(spice_path, cell_name)
    left = ports[:math.ceil(len(ports) / 2)]
    right = ports[len(left):]
    rows = max(len(left), len(right))

    longest = max(len(port) for port in left) + max((len(port) for port in right), default=0)
    half_width = max(MIN_HALF, math.ceil((longest * CHAR_WIDTH + 30) / 2 / 10) * 10)
    first_y = -(rows - 1) * PITCH // 2
    top = first_y - PITCH
    bottom = first_y + (rows - 1) * PITCH + PITCH

    source = source_name(spice_path)
    lines = [
        VERSION,
        f'K {{type=primitive format="@name @pinlist @symname" template="name=x1" '
        f'generated="avel.views.symbol from {source}"}}',
        "G {}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # outline
    lines += [
        f"L 4 {-half_width} {top} {half_width} {top} {{}}",
        f"L 4 {-half_width} {bottom} {half_width} {bottom} {{}}",
        f"L 4 {-half_width} {top} {-half_width} {bottom} {{}}",
        f"L 4 {half_width} {top} {half_width} {bottom} {{}}",
    ]

    # pins in subcircuit order, left side first
    for row, name in enumerate(left):
        pin(lines, name, -1, -half_width, first_y + row * PITCH)
    for row, name in enumerate(right):
        pin(lines, name, 1, half_width, first_y + row * PITCH)

    # names
    lines += [
        f"T {{@symname}} 0 {bottom + 5} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{hcenter=true}}",
        f"T {{@name}} {-half_width} {top - 20} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}",
        "",
    ]
    return "\n".join(lines)


def write_symbol(spice_path, cell_name, sym_path):
    text = symbol(spice_path, cell_name)
    Path(sym_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avel.views.symbol", description="write the xschem symbol of a cell")
    parser.add_argument("spice", help="netlist that holds the subcircuit")
    parser.add_argument("cell", help="subcircuit name")
    parser.add_argument("out", help="symbol file to write")
    args = parser.parse_args(argv)
    try:
        write_symbol(args.spice, args.cell, args.out)
    except SymbolError as error:
        print(f"avel.views.symbol: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
