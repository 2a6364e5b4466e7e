# ==============================================================================
# build.py    build layouts, LEF and symbols into build/
# ==============================================================================

import argparse
import sys
from pathlib import Path

from avel.cells import BUILT


def build(names, out, layouts_only=False):
    from avel.views.lef import write_lef
    from avel.views.symbol import read_ports, write_symbol

    for name in names:
        device = BUILT[name]()
        device.drawing.close()
        gds = out / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        device.drawing.write(gds)
        if layouts_only:
            print(f"built {name} layout")
            continue
        lef = out / "lef" / f"{name}.lef"
        lef.parent.mkdir(parents=True, exist_ok=True)
        schematic = Path("cells") / f"{name}.spice"
        write_lef(gds, name, lef, ports=read_ports(schematic, name))
        symbol = out / "symbols" / f"{name}.sym"
        symbol.parent.mkdir(parents=True, exist_ok=True)
        write_symbol(schematic, name, symbol)
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="build AVEL layouts, LEF and symbols")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--layouts-only", action="store_true", help="write the GDS files alone")
    args = parser.parse_args(argv)
    names = args.cells or list(BUILT)
    unknown = [name for name in names if name not in BUILT]
    if unknown:
        print(f"unknown cell: {', '.join(unknown)}", file=sys.stderr)
        return 2
    build(names, Path(args.out), args.layouts_only)
    return 0


if __name__ == "__main__":
    sys.exit(main())
