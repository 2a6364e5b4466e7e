# ==============================================================================
# ladder.py    threshold ladder with MIM decoupling on its taps
# ==============================================================================

import argparse
import sys
from pathlib import Path

from avel import sizing, tech
from avel.blocks import compose
from avel.draw import Drawing, new_layout
from avel.primitives.capunits import capunits
from avel.primitives.resistor import resistor

ROOT  = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
NAME  = "avel_ladder"

# ---- ladder ------------------------------------------------------------------

DEVICE    = "res_xhigh_po_0p35"
SEGMENTS  = 32
LENGTH_UM = 0.875
TAPS      = (9, 11, 13, 15, 17, 19, 21, 23)
VCM_TAP   = 16
PORTS     = tuple(f"T{tap}" for tap in TAPS) + ("VCM", "VDD", "VSS")

# ---- decoupling --------------------------------------------------------------
# MIM units from each odd tap and from VCM to VSS. The layout and the
# schematic follow from these two counts alone.

UNITS_PER_TAP = 4
UNITS_ON_VCM  = 8

# ---- floorplan ---------------------------------------------------------------

ARRAY_GAP   = 1.0                 # top bus of the array to the ladder's tap strip
RISER_SHIFT = 0.1                 # T15 and T17 risers step aside for the VCM riser between them
CHANNEL_GAP = 1.0
LEFT        = ["VSS", "VCM", "T15", "T13", "T11", "T9"]
RIGHT       = ["T17", "T19", "T21", "T23", "VDD"]


class LadderError(ValueError):
    pass


# ==============================================================================
# parts
# ==============================================================================

def check_counts(per_tap, on_vcm):
    for label, count in (("units per tap", per_tap), ("units on VCM", on_vcm)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LadderError(f"{label} must be a whole number of at least 1, not {count!r}")


def groups(per_tap=UNITS_PER_TAP, on_vcm=UNITS_ON_VCM):
    """Top-plate net of each decoupling group and the bottom plates of its units, all on VSS."""
    check_counts(per_tap, on_vcm)
    found = {f"T{tap}": ["VSS"] * per_tap for tap in TAPS}
    found["VCM"] = ["VSS"] * on_vcm
    return found


def unit():
    found = sizing.read("unit_cap", ["unit.size_um", "unit.pitch_um"])
    return found["unit.size_um"], found["unit.pitch_um"]


def shapes(total):
    """Blocks of rows x columns that hold total units, smallest with its dummy ring first."""
    pairs = [(rows, total // rows) for rows in range(1, total + 1) if total % rows == 0]
    return sorted(pairs, key=lambda pair: ((pair[0] + 2) * (pair[1] + 2), pair[0]))


def array(name, layout, per_tap=UNITS_PER_TAP, on_vcm=UNITS_ON_VCM):
    """The decoupling array in the smallest block that capunits can place and route."""
    wanted = groups(per_tap, on_vcm)
    size, pitch = unit()
    total = sum(len(bits) for bits in wanted.values())
    refusals = []
    for rows, columns in shapes(total):
        # each trial draws into a layout of its own, so a refused block leaves no cell behind
        try:
            capunits(name, wanted, rows, columns, size=size, pitch=pitch, reach=0.0,
                     drawing=Drawing(name, new_layout()), labels=False)
        except tech.KitError as error:
            refusals.append(f"{rows} x {columns}: {error}")
            continue
        return capunits(name, wanted, rows, columns, size=size, pitch=pitch, reach=0.0,
                        drawing=Drawing(name, layout), labels=False)
    raise LadderError(f"{per_tap} units per tap and {on_vcm} on VCM fit no block of {total} units ("
                      + "; ".join(refusals) + ")")


def ladder(name, layout):
    return resistor(name, SEGMENTS, LENGTH_UM, device=DEVICE, drawing=Drawing(name, layout), labels=False)


# ==============================================================================
# netlist
# ==============================================================================

LADDER_NETS = {"T0": "VSS", f"T{VCM_TAP}": "VCM", f"T{SEGMENTS}": "VDD", "B": "VSS"}
ARRAY_NETS  = {"DUM": "VSS"}


def renamed(spice, nets):
    """Device lines of a primitive's subcircuit with its nodes on the block's nets."""
    return [" ".join([name, *nodes, *rest]) for name, nodes, rest in compose.device_words(spice, nets)]


def netlist(name=NAME, per_tap=UNITS_PER_TAP, on_vcm=UNITS_ON_VCM):
    layout = new_layout()
    bars = ladder(f"{name}_ladder", layout)
    units = array(f"{name}_decap", layout, per_tap, on_vcm)
    devices = renamed(units.spice, ARRAY_NETS)
    order = list(groups(per_tap, on_vcm))
    active = sorted((line for line in devices if not line.startswith("XCD")),
                    key=lambda line: order.index(line.split()[1]))
    dummies = [line for line in devices if line.startswith("XCD")]
    body = [
        f"* ladder from VSS (T0) to VDD (T{SEGMENTS}), VCM on T{VCM_TAP}",
        *renamed(bars.spice, LADDER_NETS),
        f"* decoupling, {per_tap} units on each odd tap and {on_vcm} on VCM",
        *active,
        "* dummy ring",
        *dummies,
    ]
    return f".subckt {name} {' '.join(PORTS)}\n" + "\n".join(body) + f"\n.ends {name}\n"


def cell_text(name=NAME, per_tap=UNITS_PER_TAP, on_vcm=UNITS_ON_VCM):
    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        f"* {name}.spice    threshold ladder, taps decoupled by MIM units",
        rule,
        "* Generated by python -m avel.blocks.ladder from sizing/unit_cap.toml. Do not edit.",
        "",
        netlist(name, per_tap, on_vcm),
    ])


# ==============================================================================
# layout
# ==============================================================================

def head_centre(place):
    _, (x0, _, x1, _) = place
    return tech.snap((x0 + x1) / 2)


def layout(name=NAME, per_tap=UNITS_PER_TAP, on_vcm=UNITS_ON_VCM):
    """Decoupling array below, ladder above it, and every net on a met4 trunk beside the array."""
    block = compose.Block(name)
    lay = block.drawing.layout
    units = array(f"{name}_decap", lay, per_tap, on_vcm)
    bars = ladder(f"{name}_ladder", lay)

    # ---- placement -------------------------------------------------------------
    width = units.drawing.bbox().width()
    placed_array = block.add(units, tech.snap(-width / 2), 0.0, claims=ARRAY_NETS)
    width = bars.drawing.bbox().width()
    floor = tech.snap(placed_array.box[3] + ARRAY_GAP)
    placed_ladder = block.add(bars, tech.snap(-width / 2), floor, claims={"B": "VSS"})

    # ---- channels --------------------------------------------------------------
    ax0, _, ax1, _ = placed_array.box
    lx0, _, lx1, ly1 = placed_ladder.box
    reach = max(-ax0, ax1, -lx0 + compose.CLEARANCE + compose.RISER / 2, lx1 + compose.CLEARANCE + compose.RISER / 2)
    inner = tech.snap(reach + CHANNEL_GAP)
    block.channel("left", LEFT, -inner)
    block.channel("right", RIGHT, inner)
    side = {net: "left" for net in LEFT} | {net: "right" for net in RIGHT}

    # ---- ladder up to its lanes ------------------------------------------------
    # T0 joins the body rail below it, and the rail, VCM and VDD leave with the odd taps
    _, (t0_x0, t0_y0, t0_x1, _) = placed_ladder.port("T0")
    _, (_, _, _, rail_y1) = placed_ladder.port("B")
    block.drawing.box("met1", t0_x0, rail_y1 - compose.STRIP["met1"], t0_x1, t0_y0)

    lanes_floor = tech.snap(ly1 + compose.LANE_SPACE)
    shifts = {f"T{VCM_TAP - 1}": -RISER_SHIFT, f"T{VCM_TAP + 1}": RISER_SHIFT}
    for tap in TAPS:
        net = f"T{tap}"
        place = placed_ladder.port(net)
        block.escape(net, place, tech.snap(head_centre(place) + shifts.get(net, 0.0)), lanes_floor, side[net])
    place = placed_ladder.port(f"T{VCM_TAP}")
    block.escape("VCM", place, head_centre(place), lanes_floor, side["VCM"])
    block.escape("VSS", placed_ladder.port("B"), tech.snap(lx0 - compose.CLEARANCE), lanes_floor, side["VSS"])
    block.escape("VDD", placed_ladder.port(f"T{SEGMENTS}"), tech.snap(lx1 + compose.CLEARANCE), lanes_floor,
                 side["VDD"])

    # ---- array out to the trunks -----------------------------------------------
    # Each group's met3 bus runs on to its trunk at its own height, clear of
    # the ring and of every other bus.
    for net in groups(per_tap, on_vcm):
        _, (x0, y0, x1, y1) = placed_array.port(net)
        trunk = block.trunks[(side[net], net)]
        block.drawing.box("met3", min(x0, trunk - compose.TRUNK / 2), y0, max(x1, trunk + compose.TRUNK / 2), y1)
        centre = tech.snap((y0 + y1) / 2)
        block.stack(trunk, centre, "met3", "met4")
        extend(block, side[net], net, y0, y1)

    # the ring's met4 spine and the bottom-plate strap both reach the VSS trunk,
    # which is the innermost on the left, so the spine's stub crosses no trunk
    trunk = block.trunks[("left", "VSS")]
    _, (sx0, sy0, _, sy1) = placed_array.port("DUM")
    stub_y = tech.snap((sy0 + sy1) / 2)
    block.drawing.box("met4", trunk - compose.TRUNK / 2, stub_y - compose.TRUNK / 2, sx0,
                      stub_y + compose.TRUNK / 2)
    extend(block, "left", "VSS", stub_y - compose.TRUNK / 2, stub_y + compose.TRUNK / 2)
    _, (px0, py0, _, py1) = placed_array.port("VSS")
    strap_y = tech.snap(py0 + (py1 - py0) / 4)
    half = compose.STRIP["met1"] / 2
    block.drawing.box("met1", trunk, strap_y - half, px0, strap_y + half)
    block.stack(trunk, strap_y, "met1", "met4")
    extend(block, "left", "VSS", strap_y - half, strap_y + half)

    block.draw_trunks(PORTS)
    return block


def extend(block, side, net, y0, y1):
    """Stretch a trunk over a connection that no lane made."""
    low, high = block.reach.get((side, net), (y0, y1))
    block.reach[(side, net)] = (min(low, tech.snap(y0)), max(high, tech.snap(y1)))


# ==============================================================================
# schematic
# ==============================================================================

def write_cell(folder=CELLS):
    (Path(folder) / f"{NAME}.spice").write_text(cell_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.blocks.ladder", description="Write the ladder schematic")
    parser.add_argument("--out", default=str(CELLS))
    args = parser.parse_args(argv)
    try:
        write_cell(args.out)
    except (LadderError, tech.KitError, sizing.SizingError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
