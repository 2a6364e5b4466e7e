# ==============================================================================
# comp.py    held-input StrongARM comparator with a reference pair
# ==============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from avel import tech
from avel.blocks import compose
from avel.draw import Drawing, new_layout
from avel.primitives.capunits import capunits
from avel.primitives.fet import fet
from avel.primitives.pair import pair
from avel.primitives.tgate import claim_net

ROOT  = Path(__file__).resolve().parents[2]
SIZES = ROOT / "sizing" / "comp.toml"
CELLS = ROOT / "cells"
NAME  = "avel_comp"
PORTS = ("INP", "INM", "REFP", "REFM", "CLK", "OUTP", "OUTM", "VDD", "VSS")

# channel type of each role, "mim" for the capacitor units
ROLES = {
    "input":     "n",
    "switch_n":  "n",
    "switch_p":  "p",
    "hold":      "mim",
    "neutral":   "mim",
    "clock_n":   "n",
    "clock_p":   "p",
    "delay_n":   "n",
    "delay_p":   "p",
    "tail":      "n",
    "latch_n":   "n",
    "latch_p":   "p",
    "precharge": "p",
    "buffer_n":  "n",
    "buffer_p":  "p",
    "sr_n":      "n",
    "sr_p":      "p",
}
FIELDS    = ("device", "w_um", "l_um", "fingers")
MIM       = "cap_mim_m3_1"
HOLD_GAP  = 2.0                   # unit edge to edge, so pitch = side + gap

# The cross-coupled devices get end dummies, since their mismatch adds to the offset
DUMMY_ROLES = ("latch_n", "latch_p")

# Drain and source extension of a finger for the schematic's junction areas
EXTENSION_UM = 0.29


class CompError(ValueError):
    pass


# ==============================================================================
# sizes
# ==============================================================================

@dataclass(frozen=True)
class Size:
    device:  str
    w:       float
    l:       float
    fingers: int


def read_sizes(path=SIZES):
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CompError(f"cannot read {path}: {error.strerror or error}")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CompError(f"{path} is not TOML: {error}")
    return sizes_from(table, str(path))


def sizes_from(table, where="sizes"):
    unknown = sorted(set(table) - set(ROLES))
    if unknown:
        raise CompError(f"{where} has unknown roles {', '.join(unknown)}")
    sizes = {role: role_size(table.get(role), role, where) for role in ROLES}

    # hold and neutral units share one array, so one square
    hold, neutral = sizes["hold"], sizes["neutral"]
    if (neutral.w, neutral.l) != (hold.w, hold.l):
        raise CompError(f"[neutral] units of {neutral.w} x {neutral.l} um must be the [hold] square "
                        f"of {hold.w} x {hold.l} um")
    return sizes


def role_size(entry, role, where):
    if not isinstance(entry, dict):
        raise CompError(f"{where} has no [{role}] table")
    missing = [name for name in FIELDS if name not in entry]
    unknown = sorted(set(entry) - set(FIELDS))
    if missing:
        raise CompError(f"[{role}] of {where} has no {', '.join(missing)}")
    if unknown:
        raise CompError(f"[{role}] of {where} has unknown keys {', '.join(unknown)}")

    device = entry["device"]
    kind = ROLES[role]
    if kind == "mim":
        if device != MIM:
            raise CompError(f"[{role}] device {device!r} must be {MIM}")
    else:
        if not isinstance(device, str) or device not in tech.DEVICES:
            raise CompError(f"[{role}] device {device!r} is not one of {', '.join(tech.DEVICES)}")
        if tech.DEVICES[device]["type"] != kind:
            raise CompError(f"[{role}] needs a {kind}-channel device, not {device}")
    for name in ("w_um", "l_um"):
        value = entry[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise CompError(f"[{role}] {name} must be a positive number, not {value!r}")
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CompError(f"[{role}] fingers must be a whole number of at least 1, not {fingers!r}")
    if role == "input" and fingers % 4:
        raise CompError(f"[input] fingers must be a multiple of 4 for the pair's ABBA units, not {fingers}")

    size = Size(device, float(entry["w_um"]), float(entry["l_um"]), fingers)
    if kind == "mim":
        if size.w != size.l:
            raise CompError(f"[{role}] units must be square, not {size.w} x {size.l} um")
        if size.w < tech.RULES["capm_width"]:
            raise CompError(f"[{role}] side {size.w} um is under the minimum capm width")
        return size
    try:
        probe = pair if role == "input" else fet
        probe("probe", device, size.w, size.l, fingers, drawing=Drawing("probe", new_layout()))
    except tech.KitError as error:
        raise CompError(f"[{role}] {error}")
    return size


# ==============================================================================
# devices
# ==============================================================================

@dataclass(frozen=True)
class Device:
    name: str
    role: str
    d:    str
    g:    str
    s:    str
    b:    str


# Each input pair is one pair primitive. The reference pair is the signal
# pair's mirror image, so its side 1 carries DM.
PAIRS = {
    "S": {"D1": "DP", "G1": "GP", "D2": "DM", "G2": "GM", "S": "TAIL", "B": "VSS"},
    "R": {"D1": "DM", "G1": "RP", "D2": "DP", "G2": "RM", "S": "TAIL", "B": "VSS"},
}
HELD = ("GP", "GM", "RP", "RM")

# One capacitor block per half, the left one drawn and the right one its mirror image
ARRAY_GATES = ("GP", "GM")
ARRAYS      = {"HG": {"DUM": "VSS"}, "HR": {"GP": "RP", "GM": "RM", "DUM": "VSS"}}

DEVICES = [
    Device("W1", "switch_n",  "INP",  "CLKB", "GP",   "VSS"),
    Device("W2", "switch_p",  "INP",  "CLK",  "GP",   "VDD"),
    Device("W3", "switch_n",  "INM",  "CLKB", "GM",   "VSS"),
    Device("W4", "switch_p",  "INM",  "CLK",  "GM",   "VDD"),
    Device("W5", "switch_n",  "REFP", "CLKB", "RP",   "VSS"),
    Device("W6", "switch_p",  "REFP", "CLK",  "RP",   "VDD"),
    Device("W7", "switch_n",  "REFM", "CLKB", "RM",   "VSS"),
    Device("W8", "switch_p",  "REFM", "CLK",  "RM",   "VDD"),
    Device("K1", "clock_p",   "CLKB", "CLK",  "VDD",  "VDD"),
    Device("K2", "clock_n",   "CLKB", "CLK",  "VSS",  "VSS"),
    Device("K3", "delay_p",   "CLKD", "CLKB", "VDD",  "VDD"),
    Device("K4", "delay_n",   "CLKD", "CLKB", "VSS",  "VSS"),
    Device("T",  "tail",      "TAIL", "CLKD", "VSS",  "VSS"),
    Device("NA", "latch_n",   "LM",   "LP",   "DP",   "VSS"),
    Device("NB", "latch_n",   "LP",   "LM",   "DM",   "VSS"),
    Device("PA", "latch_p",   "LM",   "LP",   "VDD",  "VDD"),
    Device("PB", "latch_p",   "LP",   "LM",   "VDD",  "VDD"),
    Device("C1", "precharge", "LM",   "CLKD", "VDD",  "VDD"),
    Device("C2", "precharge", "LP",   "CLKD", "VDD",  "VDD"),
    Device("C3", "precharge", "DP",   "CLKD", "VDD",  "VDD"),
    Device("C4", "precharge", "DM",   "CLKD", "VDD",  "VDD"),
    Device("I1", "buffer_p",  "LMB",  "LM",   "VDD",  "VDD"),
    Device("I2", "buffer_n",  "LMB",  "LM",   "VSS",  "VSS"),
    Device("I3", "buffer_p",  "LPB",  "LP",   "VDD",  "VDD"),
    Device("I4", "buffer_n",  "LPB",  "LP",   "VSS",  "VSS"),
    Device("Q1", "sr_p",      "Q1",   "LPB",  "VDD",  "VDD"),
    Device("Q2", "sr_p",      "OUTP", "OUTM", "Q1",   "VDD"),
    Device("Q3", "sr_n",      "OUTP", "LPB",  "VSS",  "VSS"),
    Device("Q4", "sr_n",      "OUTP", "OUTM", "VSS",  "VSS"),
    Device("Q5", "sr_p",      "Q2",   "LMB",  "VDD",  "VDD"),
    Device("Q6", "sr_p",      "OUTM", "OUTP", "Q2",   "VDD"),
    Device("Q7", "sr_n",      "OUTM", "LMB",  "VSS",  "VSS"),
    Device("Q8", "sr_n",      "OUTM", "OUTP", "VSS",  "VSS"),
]
BY_NAME = {device.name: device for device in DEVICES}

SECTIONS = [
    ("input switches, one transmission gate per held gate", ["W1", "W2", "W3", "W4", "W5", "W6", "W7", "W8"]),
    ("hold capacitors on GP, GM, RP and RM", ["hold"]),
    ("neutralizing capacitors from GP, GM, RP and RM to CLKD", ["neutral"]),
    ("clock, CLKB = not CLK and CLKD = not CLKB", ["K1", "K2", "K3", "K4"]),
    ("signal pair, GP on DP and GM on DM", ["S"]),
    ("reference pair, RP on DM and RM on DP", ["R"]),
    ("clocked tail", ["T"]),
    ("cross-coupled latch", ["NA", "NB", "PA", "PB"]),
    ("precharge while CLKD is low", ["C1", "C2", "C3", "C4"]),
    ("buffers", ["I1", "I2", "I3", "I4"]),
    ("SR latch, OUTP = NOR(LPB, OUTM) and OUTM = NOR(LMB, OUTP)", ["Q1", "Q2", "Q3", "Q4", "Q5", "Q6", "Q7", "Q8"]),
    ("dummy rings of the capacitor arrays", ["ring"]),
]

# The DP side on the left and the DM side on the right, each the other's mirror image
HALVES = {"DP": "DM", "LM": "LP", "LMB": "LPB", "OUTM": "OUTP", "Q2": "Q1", "GP": "RP", "GM": "RM",
          "INP": "REFP", "INM": "REFM"}
MIRROR = {**HALVES, **{right: left for left, right in HALVES.items()}}
CENTRE = ("K1", "K2", "K3", "K4", "T")


def mirrored(net):
    return MIRROR.get(net, net)


def partner(device):
    """The device on the other side that is this one's mirror image, or itself on the axis."""
    wanted = (device.role, mirrored(device.d), mirrored(device.g), mirrored(device.s), device.b)
    found = [other for other in DEVICES if (other.role, other.d, other.g, other.s, other.b) == wanted]
    if len(found) != 1:
        raise CompError(f"device {device.name} has {len(found)} mirror images, not one")
    return found[0]


# ==============================================================================
# cells
# ==============================================================================

def hold_array(name, hold, neutral, layout):
    """Hold and neutralizing units of GP and GM in one common-centroid block with a dummy ring.

    Four gates in one block put two top-plate tracks over every column, which
    a 2 um unit cannot carry. RP and RM take a mirror image of this block
    instead, so the halves load their gates alike.
    """
    groups = {net: ["VSS"] * hold.fingers + ["CLKD"] * neutral.fingers for net in ARRAY_GATES}
    total = len(ARRAY_GATES) * (hold.fingers + neutral.fingers)
    pitch = tech.snap(hold.w + HOLD_GAP)
    shapes = sorted(((rows, total // rows) for rows in range(1, total + 1) if total % rows == 0),
                    key=lambda shape: (abs(shape[0] - shape[1]), shape[0]))
    refusals = []
    for rows, columns in shapes:
        try:
            capunits(name, groups, rows, columns, size=hold.w, pitch=pitch, reach=0.0,
                     drawing=Drawing(name, new_layout()), labels=False)
        except tech.KitError as error:
            refusals.append(f"{rows} x {columns}: {error}")
            continue
        return capunits(name, groups, rows, columns, size=hold.w, pitch=pitch, reach=0.0,
                        drawing=Drawing(name, layout), labels=False)
    raise CompError(f"{hold.fingers} hold and {neutral.fingers} neutralizing units a gate fit no block "
                    f"({'; '.join(refusals)})")


def cells(name, sizes, layout):
    """One primitive per role, drawn once and placed for every device of the role."""
    drawn = {}
    for role, size in sizes.items():
        cell = f"{name}_{role}"
        if role == "input":
            drawn[role] = pair(cell, size.device, size.w, size.l, fingers=size.fingers, room=PAIR_ROOM,
                               drawing=Drawing(cell, layout), labels=False)
        elif role == "hold":
            drawn[role] = hold_array(cell, size, sizes["neutral"], layout)
        elif role == "neutral":
            continue
        else:
            drawn[role] = fet(cell, size.device, size.w, size.l, nf=size.fingers, dummies=role in DUMMY_ROLES,
                              drawing=Drawing(cell, layout), labels=False)
    return drawn


# ==============================================================================
# netlist
# ==============================================================================

def junctions(words):
    """Junction areas and perimeters of a MOS finger from its W."""
    width = float(next(word for word in words if word.startswith("W="))[2:])
    area = width * EXTENSION_UM
    perimeter = 2 * (width + EXTENSION_UM)
    return [f"ad={area:.4g}", f"as={area:.4g}", f"pd={perimeter:.4g}", f"ps={perimeter:.4g}"]


def instance_lines(prefix, spice, nets):
    """Device lines of a primitive's subcircuit, renamed under prefix and put on the block's nets."""
    lines = []
    for name, nodes, rest in compose.device_words(spice, nets):
        extra = junctions(rest) if "fet" in rest[0] else []
        lines.append(" ".join([f"X{prefix}_{name[1:]}", *nodes, *rest, *extra]))
    return lines


def device_nets(name):
    if name in PAIRS:
        return "input", PAIRS[name]
    device = BY_NAME[name]
    return device.role, {"D": device.d, "G": device.g, "S": device.s, "B": device.b}


def netlist(sizes, name=NAME):
    drawn = cells(name, sizes, new_layout())
    units = [line for prefix, nets in ARRAYS.items() for line in instance_lines(prefix, drawn["hold"].spice, nets)]
    body = []
    for label, members in SECTIONS:
        body.append(f"* {label}")
        for member in members:
            if member in ("hold", "neutral"):
                bottom = "VSS" if member == "hold" else "CLKD"
                body += [line for line in units if "_CD" not in line.split()[0] and line.split()[2] == bottom]
            elif member == "ring":
                body += [line for line in units if "_CD" in line.split()[0]]
            else:
                role, nets = device_nets(member)
                body += instance_lines(member, drawn[role].spice, nets)
    return f".subckt {name} {' '.join(PORTS)}\n" + "\n".join(body) + f"\n.ends {name}\n"


def cell_text(sizes, name=NAME):
    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        f"* {name}.spice    held-input StrongARM comparator, NOR SR latch",
        rule,
        "* Generated by python -m avel.blocks.comp from sizing/comp.toml. Do not edit.",
        "",
        netlist(sizes, name),
    ])


# ==============================================================================
# layout
# ==============================================================================

R          = tech.RULES
PAIR_ROOM  = 1.0                  # inside the ring beside the pair's links, for the gate risers
PAIR_GAP   = 1.0                  # ring to ring across the axis
AXIS_GAP   = 0.3                  # latch cells to the axis
CELL_GAP   = 1.0                  # cell to cell in a row, room for a riser
SWAP       = 0.5                  # crossing risers either side of the axis
SLOT       = 0.8                  # lane pitch
STEP       = 1.3                  # DP and DM lanes, room for the met3 step between them
PAD        = 0.37                 # met2 as wide as a via2 pad, so no notch forms beside one
KG         = 0.8                  # clock inverters' gate straps either side of the axis
NEUTRAL_X  = 1.7                  # CLKD risers past the clock inverters, clear of CLK at KG
EDGE       = 0.5                  # cell metal to the first lane
WIDTH      = {"met1": 0.26, "met2": 0.3, "met3": 0.4, "met4": 0.4}
TRUNK      = 0.8
RAIL_STEP  = 1.3                  # tap rail to tap rail of two rows back to back
ARRAY_GAP  = 1.2                  # capacitor block to its mirror image, room for the CLKD riser


class Pen:
    """Shapes of the left half, drawn once or together with their mirror image."""

    def __init__(self, block):
        self.block = block
        self.d = block.drawing

    def box(self, metal, x0, y0, x1, y1, both=True):
        self.d.box(metal, x0, y0, x1, y1)
        if both:
            self.d.box(metal, -x1, y0, -x0, y1)

    def stack(self, x, y, low, high, both=True):
        self.block.stack(tech.snap(x), tech.snap(y), low, high)
        if both:
            self.block.stack(tech.snap(-x), tech.snap(y), low, high)

    def line(self, metal, x0, y0, x1, y1, both=True, width=None):
        """A wire of the metal's width from one point to another along one axis."""
        half = (width or WIDTH[metal]) / 2
        self.box(metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, both)

    def path(self, metal, points, both=True, width=None):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.line(metal, x0, y0, x1, y1, both, width)


@dataclass
class Spot:
    """A fet cell placed in the block: its placement and its straps."""

    item:   compose.Placed
    device: Device
    gate:   float = 0.0
    drain:  float = 0.0

    def port(self, name):
        return self.item.port(name)


def transform(down, flip, x, y):
    rot = 2 if flip else 0
    mirror = down != flip
    return kdb.DTrans(rot, mirror, tech.snap(x), tech.snap(y))


def strap_places(cell):
    """x of the gate strap and the drain strap in the cell, the gate kept clear of the drain's cuts."""
    _, (gx0, _, _, _) = cell.drawing.ports["G"]
    _, (_, _, dx1, _) = cell.drawing.ports["D"]
    drain = tech.snap(dx1 - WIDTH["met2"] / 2)
    gate = tech.snap(min(gx0 + 0.035, drain - 0.52))
    return gate, drain


class Layout:
    """The comparator about the axis x = 0, left half drawn and mirrored."""

    def __init__(self, name, sizes):
        for device in DEVICES:
            partner(device)
        self.block = compose.Block(name)
        self.pen = Pen(self.block)
        self.d = self.block.drawing
        self.drawn = cells(name, sizes, self.d.layout)
        self.spots = {}
        self.rails = []
        for role, item in self.drawn.items():
            old, new = ("DUM", "VSS") if role == "hold" else ("B", "VDD" if ROLES[role] == "p" else "VSS")
            for cell in compose.family(self.d.layout, item.drawing.cell):
                claim_net(compose.Holder(self.d.layout, cell), old, new)

    # ---- placement ----------------------------------------------------------------

    def put(self, name, origin, rail, down, flip):
        """Cell x = 0 of a device at origin, its tap rail centred on rail."""
        device = BY_NAME[name]
        cell = self.drawn[device.role]
        _, (_, by0, _, by1) = cell.drawing.ports["B"]
        centre = (by0 + by1) / 2
        trans = transform(down, flip, origin, rail + centre if down else rail - centre)
        self.d.cell.insert(kdb.DCellInstArray(cell.drawing.cell.cell_index(), trans))
        item = compose.Placed(cell.drawing, trans, {})
        gate, drain = strap_places(cell)
        sign = -1 if flip else 1
        spot = Spot(item, device, tech.snap(origin + sign * gate), tech.snap(origin + sign * drain))
        self.spots[name] = spot
        return spot

    def extent(self, name, flip):
        box = self.drawn[BY_NAME[name].role].drawing.bbox()
        return (-box.right, -box.left) if flip else (box.left, box.right)

    def row(self, columns, rail, down):
        """Left devices at their origins and their mirror images, (name or None, origin, flip) each."""
        for name, origin, flip in columns:
            if name is None:
                continue
            self.put(name, origin, rail, down, flip)
            twin = partner(BY_NAME[name]).name
            self.put(twin, -origin, rail, down, not flip)
        self.rails.append((rail, [n for n, _, _ in columns if n]))

    def columns(self, groups, start, flip=True):
        """Origins of column groups packed outwards from start."""
        placed = []
        edge = start
        for group in groups:
            width = [self.extent(name, flip) for name in group if name]
            right = max(right for _, right in width)
            left = min(left for left, _ in width)
            origin = tech.snap(edge - right)
            placed.append((group, origin))
            edge = tech.snap(origin + left - CELL_GAP)
        return placed, edge

    # ---- straps ---------------------------------------------------------------------

    def tie_source(self, spot):
        """Source bus on to the tap rail below or above it."""
        _, (sx0, sy0, sx1, sy1) = spot.port("S")
        _, (_, ry0, _, ry1) = spot.port("B")
        self.d.box("met1", sx0, min(sy0, ry0), sx1, max(sy1, ry1))

    def gate_strap(self, spot, y, both=True):
        """met1 from the gate bar along the strap place to y."""
        _, (gx0, gy0, gx1, gy1) = spot.port("G")
        x = spot.gate
        half = WIDTH["met1"] / 2
        self.pen.box("met1", min(gx0, x - half), gy0, max(gx1, x + half), gy1, both)
        centre = (gy0 + gy1) / 2
        self.pen.box("met1", x - half, min(centre, y) - half, x + half, max(centre, y) + half, both)

    def drain_strap(self, spot, y, both=True):
        _, (_, dy0, _, dy1) = spot.port("D")
        x = spot.drain
        half = WIDTH["met2"] / 2
        self.pen.box("met2", x - half, min(dy0, y - half), x + half, max(dy1, y + half), both)

    def cross(self, low, high):
        """Two nets swap sides at the axis between two lanes: left-low to right-high on met2, its mirror on met4."""
        pen = self.pen
        middle = tech.snap((low + high) / 2)
        pen.stack(-SWAP, low, "met2", "met3", both=False)
        pen.path("met2", [(-SWAP, low), (-SWAP, middle), (SWAP, middle), (SWAP, high)], both=False, width=PAD)
        pen.stack(SWAP, high, "met2", "met3", both=False)
        pen.stack(SWAP, low, "met3", "met4", both=False)
        pen.path("met4", [(SWAP, low), (SWAP, middle), (-SWAP, middle), (-SWAP, high)], both=False)
        pen.stack(-SWAP, high, "met3", "met4", both=False)

    def strap_at(self, spot, x, y):
        """met1 from the gate bar out to x, then along x to y, on the axis so drawn once."""
        _, (gx0, gy0, gx1, gy1) = spot.port("G")
        half = WIDTH["met1"] / 2
        self.d.box("met1", min(gx0, x - half), gy0, max(gx1, x + half), gy1)
        centre = (gy0 + gy1) / 2
        self.d.box("met1", x - half, min(centre, y) - half, x + half, max(centre, y) + half)

    def well(self, names):
        boxes = []
        for name in names:
            spot = self.spots[name]
            box = spot.item.drawing.bbox(["nwell"])
            boxes.append(spot.item.moved(("nwell", (box.left, box.bottom, box.right, box.top)))[1])
        self.d.box("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes),
                   max(b[2] for b in boxes), max(b[3] for b in boxes))

    # ---- the block --------------------------------------------------------------------

    def build(self):
        pairs = self.place_pairs()
        top = pairs["top"]

        # ---- latch rows over the pairs --------------------------------------------
        y0 = tech.snap(top + 0.5)
        y1 = tech.snap(y0 + STEP)
        groups, _ = self.columns([("NA", "PA"), (None, "C3"), (None, "C1"), ("I2", "I1"), ("Q7", "Q5"),
                                  ("Q8", "Q6")], -AXIS_GAP)
        rail1 = tech.snap(y1 + 1.3)
        self.row([(n, origin, True) for (n, _), origin in groups], rail1, False)
        lower = [name for name in ("NA", "I2", "Q7", "Q8")]
        n_top = max(self.spots[name].port("D")[1][3] for name in lower)
        # free slots keep the CLKD lane off the LM and LP lanes and the two output lanes apart
        lanes = [tech.snap(n_top + EDGE + WIDTH["met3"] / 2 + index * SLOT) for index in (0, 2, 3, 4, 6)]
        y_clk, y_out2 = lanes[0], lanes[-1]
        upper = ["PA", "C3", "C1", "I1", "Q5", "Q6"]
        reach = max(self.drop(name) for name in upper)
        rail2 = tech.snap(y_out2 + WIDTH["met3"] / 2 + EDGE + reach)
        self.row([(p, origin, True) for (_, p), origin in groups], rail2, True)
        self.well(upper + [partner(BY_NAME[name]).name for name in upper])
        self.latch(pairs, y0, y1, lanes)

        # ---- tail, switches and clock below the pairs ------------------------------------
        y_gate = -0.7
        tail = self.spots_centre("T", y_gate - 0.7, down=False, port="D")
        rail_t = self.rail_of(tail)
        rail_w = tech.snap(rail_t - RAIL_STEP)
        self.centre_put("K4", rail_w, True)
        switch_groups, _ = self.columns([("W3", "W4"), ("W1", "W2")], self.spots["K4"].item.box[0] - CELL_GAP,
                                        flip=False)
        self.row([(n, origin, False) for (n, _), origin in switch_groups], rail_w, True)
        upper_w = ["K4", "W3", "W1"]
        w_bottom = min(self.spots[name].port("D")[1][1] for name in upper_w)
        y_exit = tech.snap(w_bottom - EDGE - WIDTH["met3"] / 2)
        y_clkb = tech.snap(y_exit - SLOT)
        y_clk_lane = tech.snap(y_clkb - SLOT)
        reach = max(self.drop(name) for name in ("K3", "W4", "W2"))
        rail_s = tech.snap(y_clk_lane - WIDTH["met3"] / 2 - EDGE - reach)
        self.centre_put("K3", rail_s, False)
        self.row([(p, origin, False) for (_, p), origin in switch_groups], rail_s, False)
        rail_k1 = tech.snap(rail_s - RAIL_STEP)
        self.centre_put("K1", rail_k1, True)
        y_k1 = tech.snap(self.spots["K1"].port("D")[1][1] - EDGE - WIDTH["met3"] / 2)
        y_k2 = tech.snap(y_k1 - SLOT)
        rail_k2 = tech.snap(y_k2 - WIDTH["met3"] / 2 - EDGE - self.drop("K2"))
        self.centre_put("K2", rail_k2, False)
        p_rows = ["K3", "W4", "W2", "W8", "W6", "K1"]
        self.well(p_rows)
        self.clocks(tail, pairs, y_gate, (y_exit, y_clkb, y_clk_lane), (y_k1, y_k2), y_clk)
        bottom_core = min(item.item.box[1] for item in self.spots.values())

        # ---- hold array -----------------------------------------------------------------------
        y_jog = tech.snap(bottom_core - 1.5)
        y_around = tech.snap(y_jog - SLOT)
        array = self.place_array(tech.snap(y_around - 1.2))
        self.switches(pairs, y_gate, (y_exit, y_clkb, y_clk_lane), array, y_jog, y_around)
        self.neutral_clock(array, y_around, y_exit)

        # ---- supplies -------------------------------------------------------------------------
        self.supplies(pairs, array, rail2)
        return self.block

    def drop(self, name):
        """Tap rail centre to the far edge of the drain bus."""
        cell = self.drawn[BY_NAME[name].role].drawing
        _, (_, by0, _, by1) = cell.ports["B"]
        _, (_, _, _, dy1) = cell.ports["D"]
        return tech.snap(dy1 - (by0 + by1) / 2)

    def rail_of(self, spot):
        _, (_, y0, _, y1) = spot.port("B")
        return tech.snap((y0 + y1) / 2)

    def centre_put(self, name, rail, down):
        """A device on the axis, its drain strap on x = 0."""
        cell = self.drawn[BY_NAME[name].role]
        _, drain = strap_places(cell)
        spot = self.put(name, -drain, rail, down, False)
        self.rails.append((rail, [name]))
        return spot

    def spots_centre(self, name, drain_y, down, port):
        """The tail centred on the axis, its drain bus centred on drain_y."""
        cell = self.drawn[BY_NAME[name].role].drawing
        box = cell.bbox()
        _, (_, by0, _, by1) = cell.ports["B"]
        _, (_, dy0, _, dy1) = cell.ports[port]
        rail = tech.snap(drain_y - (dy0 + dy1) / 2 + (by0 + by1) / 2)
        spot = self.put(name, tech.snap(-(box.left + box.right) / 2), rail, down, False)
        self.rails.append((rail, [name]))
        return spot

    # ---- pairs ------------------------------------------------------------------------------

    def place_pairs(self):
        item = self.drawn["input"]
        box = item.drawing.bbox()
        dx = tech.snap(-PAIR_GAP / 2 - box.right)
        dy = tech.snap(-box.bottom)
        found = {}
        for name, flip in (("S", False), ("R", True)):
            trans = transform(False, flip, -dx if flip else dx, dy)
            self.d.cell.insert(kdb.DCellInstArray(item.drawing.cell.cell_index(), trans))
            found[name] = compose.Placed(item.drawing, trans, {})
        found["top"] = tech.snap(box.height())
        found["tracks"] = {port: found["S"].moved(item.rows[0].drawing.ports[port]) for port in ("G1", "G2")}
        return found

    def link_x(self, pairs, port):
        _, (x0, _, x1, _) = pairs["S"].port(port)
        return tech.snap((x0 + x1) / 2)

    # ---- latch ------------------------------------------------------------------------------

    def latch(self, pairs, y0, y1, lanes):
        pen, spots = self.pen, self.spots
        y_clk, y_lm, y_cross, y_out1, y_out2 = lanes
        both = ("NA", "PA", "I2", "I1", "Q7", "Q5", "Q8", "Q6", "C1", "C3")
        for name in both:
            spot = spots[name]
            if spot.device.s == spot.device.b:
                self.tie_source(spot)
                self.tie_source(spots[partner(spot.device).name])

        def gate_y(name):
            _, (_, gy0, _, gy1) = spots[name].port("G")
            return tech.snap((gy0 + gy1) / 2)

        def drain_y(name):
            _, (_, dy0, _, dy1) = spots[name].port("D")
            return tech.snap((dy0 + dy1) / 2)

        # ---- columns joined through the channel ------------------------------------
        for lower, upper in (("NA", "PA"), ("I2", "I1"), ("Q7", "Q5"), ("Q8", "Q6")):
            self.gate_strap(spots[lower], gate_y(upper))
            self.gate_strap(spots[upper], gate_y(lower))
        for lower, upper in (("NA", "PA"), ("I2", "I1"), ("Q8", "Q6")):
            self.drain_strap(spots[lower], drain_y(upper))
            self.drain_strap(spots[upper], drain_y(lower))

        # ---- LM on the left, crossing to the gates of NB and PB ---------------------------
        a_drain, a_gate = spots["NA"].drain, spots["NA"].gate
        i_gate, i_drain = spots["I2"].gate, spots["I2"].drain
        self.drain_strap(spots["C1"], y_lm)
        pen.line("met3", i_gate, y_lm, -SWAP, y_lm)
        pen.stack(i_gate, y_lm, "met1", "met3")
        for x in (a_drain, spots["C1"].drain):
            pen.stack(x, y_lm, "met2", "met3")
        self.cross(y_lm, y_cross)
        pen.line("met3", -SWAP, y_cross, a_gate, y_cross)
        pen.stack(a_gate, y_cross, "met1", "met3")

        # ---- CLKD to the precharge gates -------------------------------------------
        for name in ("C1", "C3"):
            self.gate_strap(spots[name], y_clk)
            pen.stack(spots[name].gate, y_clk, "met1", "met3")
        reach = min(spots[name].gate for name in ("C1", "C3"))
        pen.line("met3", reach, y_clk, -reach, y_clk, both=False)

        # ---- LMB --------------------------------------------------------------------
        q_gate = spots["Q7"].gate
        pen.line("met3", q_gate, y_cross, i_drain, y_cross)
        pen.stack(i_drain, y_cross, "met2", "met3")
        pen.stack(q_gate, y_cross, "met1", "met3")

        # ---- OUTM and OUTP, crossing at the axis like LM and LP -----------------------------
        q7_drain = spots["Q7"].drain
        q8_drain, q8_gate = spots["Q8"].drain, spots["Q8"].gate
        self.drain_strap(spots["Q7"], y_out1)
        pen.line("met3", q8_drain, y_out1, -SWAP, y_out1)
        for x in (q7_drain, q8_drain):
            pen.stack(x, y_out1, "met2", "met3")
        pen.line("met3", q8_gate, y_out2, -SWAP, y_out2)
        pen.stack(q8_gate, y_out2, "met1", "met3")
        self.cross(y_out1, y_out2)

        # ---- Q2, from the drain of Q5 round to the source of Q6 ----------------------------
        q5 = spots["Q5"].item.box
        q6 = spots["Q6"].item.box
        x_q2 = tech.snap((q5[0] + q6[2]) / 2)
        _, (_, dy0, dx1, dy1) = spots["Q5"].port("D")
        _, (_, sy0, sx1, sy1) = spots["Q6"].port("S")
        s_y = tech.snap((sy0 + sy1) / 2)
        pen.box("met2", x_q2 - WIDTH["met2"] / 2, dy0, dx1, dy1)
        pen.line("met2", x_q2, (dy0 + dy1) / 2, x_q2, s_y)
        pen.stack(x_q2, s_y, "met1", "met2")
        pen.box("met1", x_q2, sy0, sx1, sy1)

        # ---- DP from the pairs to NA and C3, crossing at the axis with DM -----------------
        outer = self.link_x(pairs, "D1")
        inner = self.link_x(pairs, "D2")
        _, (_, _, _, d1_top) = pairs["S"].port("D1")
        _, (_, _, _, d2_top) = pairs["S"].port("D2")
        pen.line("met3", outer, d1_top - 0.2, outer, y1)
        pen.line("met3", outer, y1, -SWAP, y1)
        pen.line("met3", inner, d2_top - 0.2, inner, y0)
        pen.line("met3", inner, y0, -SWAP, y0)

        # DM leaves the left pair on met2, DP the right one on met3, each a short step across the axis
        middle = tech.snap((y0 + y1) / 2)
        pen.stack(-SWAP, y0, "met2", "met3", both=False)
        pen.path("met2", [(-SWAP, y0), (-SWAP, middle), (SWAP, middle), (SWAP, y1)], both=False, width=PAD)
        pen.stack(SWAP, y1, "met2", "met3", both=False)
        narrow = 0.3
        for (xa, ya), (xb, yb) in zip([(SWAP, y0), (SWAP, middle), (-SWAP, middle), (-SWAP, y1)],
                                      [(SWAP, middle), (-SWAP, middle), (-SWAP, y1)]):
            self.d.box("met3", min(xa, xb) - narrow / 2, min(ya, yb) - narrow / 2,
                       max(xa, xb) + narrow / 2, max(ya, yb) + narrow / 2)

        _, (nx0, ny0, nx1, ny1) = spots["NA"].port("S")
        n_x = tech.snap((nx0 + nx1) / 2)
        pen.line("met2", n_x, y1, n_x, (ny0 + ny1) / 2)
        pen.stack(n_x, y1, "met2", "met3")
        pen.stack(n_x, (ny0 + ny1) / 2, "met1", "met2")
        c3 = spots["C3"]
        self.drain_strap(c3, y1)
        pen.stack(c3.drain, y1, "met2", "met3")

        self.ports_out = {"OUTM": (q8_drain, y_out1)}

    # ---- clocks --------------------------------------------------------------------------------

    def clocks(self, tail, pairs, y_gate, switch_lanes, clock_lanes, y_clk):
        pen, spots = self.pen, self.spots
        y_exit, y_clkb, y_clk_lane = switch_lanes
        y_k1, y_k2 = clock_lanes
        for name in ("T", "K1", "K2", "K3", "K4"):
            self.tie_source(spots[name])

        def centre_y(spot, port):
            _, (_, y0, _, y1) = spot.port(port)
            return tech.snap((y0 + y1) / 2)

        # ---- TAIL from the inner source links down to the tail's drain bus ------------------
        inner = self.link_x(pairs, "D2")
        _, (_, ty0, _, ty1) = tail.port("D")
        source = [pairs["S"].moved(place) for place in self.drawn["input"].sources]
        near = min(source, key=lambda place: abs(place[1][0] - inner))
        _, (lx0, ly0, lx1, _) = near
        pen.box("met2", lx0, ty0, lx1, ly0 + 0.3)
        self.d.box("met2", lx0, ty0, -lx0, ty1)

        # ---- CLKD: delay inverter up the axis to the tail and the latch -------------------------
        k3, k4 = spots["K3"], spots["K4"]
        for x in (-KG, KG):
            self.strap_at(k4, x, centre_y(k3, "G"))
            self.strap_at(k3, x, centre_y(k4, "G"))
        self.drain_strap(k4, centre_y(k3, "D"), both=False)
        self.drain_strap(k3, centre_y(k4, "D"), both=False)
        pen.stack(0.0, y_exit, "met2", "met4", both=False)
        pen.line("met4", 0.0, y_exit, 0.0, y_clk, both=False)
        pen.stack(0.0, y_clk, "met3", "met4", both=False)

        # the tail's gate leaves on both sides, so CLKD loads both halves alike
        _, (_, gy0, _, gy1) = tail.port("G")
        tail_box = tail.item.box
        tap_x = tech.snap(tail_box[2] + 0.35)
        tap_y = tech.snap((gy0 + gy1) / 2 - 0.4)
        self.d.box("met1", -tap_x - WIDTH["met1"] / 2, gy0, tap_x + WIDTH["met1"] / 2, gy1)
        pen.line("met1", tap_x, (gy0 + gy1) / 2, tap_x, tap_y)
        pen.stack(tap_x, tap_y, "met1", "met4")
        pen.line("met4", -tap_x, tap_y, tap_x, tap_y, both=False)

        # ---- CLKB: clock inverter up to the switch channel ------------------------------------
        k1, k2 = spots["K1"], spots["K2"]
        for x in (-KG, KG):
            self.strap_at(k1, x, centre_y(k2, "G"))
            self.strap_at(k2, x, centre_y(k1, "G"))
        self.drain_strap(k1, centre_y(k2, "D"), both=False)
        self.drain_strap(k2, centre_y(k1, "D"), both=False)
        pen.stack(0.0, y_k1, "met2", "met4", both=False)
        pen.line("met4", 0.0, y_k1, 0.0, y_clkb, both=False)
        pen.stack(0.0, y_clkb, "met3", "met4", both=False)
        pen.stack(-KG, y_clkb, "met1", "met3")

        # ---- CLK: from the clock inverter's gate straps to the switch channel --------------------
        pen.stack(-KG, y_k2, "met1", "met4")
        pen.line("met4", -KG, y_k2, -KG, y_clk_lane)
        pen.stack(-KG, y_clk_lane, "met3", "met4")
        self.clk_pin = (-KG, y_k2, y_clk_lane)

    # ---- switches and hold ---------------------------------------------------------------------

    def place_array(self, top):
        """The capacitor block of GP and GM left of the axis and its mirror image, for RP and RM, right of it."""
        item = self.drawn["hold"]
        box = item.drawing.bbox()
        dx = tech.snap(-ARRAY_GAP / 2 - box.right)
        dy = tech.snap(top - box.top)
        placed = []
        for flip in (False, True):
            trans = transform(False, flip, -dx if flip else dx, dy)
            self.d.cell.insert(kdb.DCellInstArray(item.drawing.cell.cell_index(), trans))
            placed.append(compose.Placed(item.drawing, trans, {}))
        return placed[0]

    def switches(self, pairs, y_gate, lanes, array, y_jog, y_around):
        pen, spots = self.pen, self.spots
        y_exit, y_clkb, y_clk_lane = lanes

        def centre(spot, port):
            _, (x0, y0, x1, y1) = spot.port(port)
            return tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2)

        # ---- gates to their lanes, inputs joined through the channel -------------------------
        reach = 0.0
        for lower, upper in (("W3", "W4"), ("W1", "W2")):
            n, p = spots[lower], spots[upper]
            self.gate_strap(n, y_clkb)
            pen.stack(n.gate, y_clkb, "met1", "met3")
            self.gate_strap(p, y_clk_lane)
            pen.stack(p.gate, y_clk_lane, "met1", "met3")
            # the switch_p drain bus sits further out, so the shared strap takes its place
            x = max(n.drain, p.drain)
            _, (_, _, _, ny1) = n.port("D")
            _, (_, py0, _, _) = p.port("D")
            pen.box("met2", x - WIDTH["met2"] / 2, py0, x + WIDTH["met2"] / 2, ny1)
            reach = min(reach, n.gate, p.gate)
        pen.line("met3", reach, y_clkb, -reach, y_clkb, both=False)
        pen.line("met3", reach, y_clk_lane, -reach, y_clk_lane, both=False)
        self.input_pins = {"INP": spots["W1"].drain, "INM": spots["W3"].drain}
        self.pin_y = y_exit

        # ---- held gates: both sources, up to the pair, down to the array -----------------------
        g1, g2 = pairs["tracks"]["G1"], pairs["tracks"]["G2"]
        outer = self.link_x(pairs, "D1")
        inner = self.link_x(pairs, "D2")
        stubs = self.array_stubs(array)
        for lower, upper, link, track, side, net in (("W3", "W4", inner, g2, 1, "GM"),
                                                     ("W1", "W2", outer, g1, -1, "GP")):
            n, p = spots[lower], spots[upper]
            left = min(n.item.box[0], p.item.box[0])
            x = tech.snap(left - 0.5)
            _, n_y = centre(n, "S")
            _, p_y = centre(p, "S")
            _, (nsx0, nsy0, _, nsy1) = n.port("S")
            _, (psx0, psy0, _, psy1) = p.port("S")
            pen.box("met1", x - 0.13, nsy0, nsx0 + 0.1, nsy1)
            pen.box("met1", x - 0.13, psy0, psx0 + 0.1, psy1)
            pen.line("met2", x, n_y, x, p_y)
            pen.stack(x, n_y, "met1", "met3")
            pen.stack(x, p_y, "met1", "met4")

            # up to the pair's gate link through a riser inside its ring
            riser = tech.snap(link + side * 0.7)
            _, (_, ty0, _, ty1) = track
            t_y = tech.snap((ty0 + ty1) / 2)
            lx0, lx1 = link - 0.165, link + 0.165
            pen.box("met1", min(lx0, riser), ty0, max(lx1, riser), ty1)
            pen.stack(riser, t_y, "met1", "met2")
            pen.line("met2", riser, t_y, riser, y_gate)
            pen.stack(riser, y_gate, "met2", "met3")
            pen.path("met3", [(riser, y_gate), (x, y_gate), (x, n_y)])

            # down to the hold units, each jogging on met3 to its own track of the array
            jog = y_jog if net == "GP" else y_around
            for sign, stub in ((1, net), (-1, mirrored(net))):
                stub_x, stub_top = stubs[stub]
                pen.line("met4", sign * x, p_y, sign * x, jog, both=False)
                pen.stack(sign * x, jog, "met3", "met4", both=False)
                pen.line("met3", sign * x, jog, stub_x, jog, both=False)
                pen.stack(stub_x, jog, "met3", "met4", both=False)
                pen.line("met4", stub_x, jog, stub_x, stub_top - 0.2, both=False)

    def neutral_clock(self, array, y_split, y_exit):
        """CLKD from the neutralizing units' straps up the axis, round the clock inverters to the CLKD exit.

        The axis under the delay inverter carries CLKB, so CLKD splits into two
        risers either side of it and meets again on the exit lane.
        """
        pen = self.pen
        _, (x0, y0, x1, y1) = array.port("CLKD")
        y_bar = tech.snap((y0 + y1) / 2)
        pen.line("met1", x0, y_bar, 0.0, y_bar, width=0.3)
        pen.stack(0.0, y_bar, "met1", "met4", both=False)
        pen.line("met4", 0.0, y_bar, 0.0, y_split, both=False)
        pen.stack(0.0, y_split, "met3", "met4", both=False)
        pen.line("met3", -NEUTRAL_X, y_split, NEUTRAL_X, y_split, both=False)
        pen.stack(-NEUTRAL_X, y_split, "met3", "met4")
        pen.line("met4", -NEUTRAL_X, y_split, -NEUTRAL_X, y_exit)
        pen.stack(-NEUTRAL_X, y_exit, "met3", "met4")
        pen.line("met3", -NEUTRAL_X, y_exit, NEUTRAL_X, y_exit, both=False)

    def array_stubs(self, array):
        """x and top of the met4 track by which each held gate enters its block from above.

        GM's track ends short of the top, and runs on over the dummy row and
        the top bus. RP and RM take the mirror images of GP's and GM's tracks.
        """
        found = {}
        ports = array.drawing.ports
        tracks = array.drawing.region("met4")
        for net in ARRAY_GATES:
            _, (x0, y0, x1, y1) = ports[net]
            probe = kdb.Region(kdb.Box(*(int(round(value / tech.DBU)) for value in (x0, y0, x1, y1))))
            top = max(polygon.bbox().top for polygon in tracks.interacting(probe).each()) * tech.DBU
            _, (bx0, _, bx1, by1) = array.moved(("met4", (x0, y0, x1, top)))
            found[net] = (tech.snap((bx0 + bx1) / 2), tech.snap(by1))
            found[mirrored(net)] = (-found[net][0], found[net][1])
        self.edge = tech.snap(-array.box[0])
        self.vss_x = tech.snap(-self.edge - 1.0 - TRUNK / 2)
        self.vdd_x = tech.snap(self.vss_x + TRUNK + 0.4)
        return found

    # ---- supplies and ports -----------------------------------------------------------------------

    def supplies(self, pairs, array, top_rail):
        """Rails out to met4 trunks either side, VSS outside VDD, and every port pinned on met4."""
        d, pen = self.d, self.pen
        vss_x, vdd_x = self.vss_x, self.vdd_x
        bottom = array.box[1]
        ys = {"VSS": [], "VDD": []}
        for _, names in self.rails:
            net = BY_NAME[names[0]].b
            boxes = [self.spots[name].port("B")[1] for name in names]
            boxes += [self.spots[partner(BY_NAME[name]).name].port("B")[1] for name in names]
            y0 = min(box[1] for box in boxes)
            y1 = max(box[3] for box in boxes)
            trunk = vss_x if net == "VSS" else vdd_x
            d.box("met1", trunk - TRUNK / 2, y0, -trunk + TRUNK / 2, y1)
            pen.stack(trunk, (y0 + y1) / 2, "met1", "met4")
            ys[net].append((y0 + y1) / 2)

        # pair rings on their bottom bars
        for name in ("S", "R"):
            _, (x0, y0, x1, y1) = pairs[name].port("B")
            d.box("met1", x0, y0, x1, y1)
        _, (x0, y0, x1, y1) = pairs["S"].port("B")
        d.box("met1", vss_x - TRUNK / 2, y0, -vss_x + TRUNK / 2, y1)
        pen.stack(vss_x, (y0 + y1) / 2, "met1", "met4")

        # bottom plates and dummy rings of both blocks
        _, (x0, y0, x1, y1) = array.port("VSS")
        strap_y = tech.snap(y0 + 1.0)
        pen.box("met1", vss_x, strap_y - 0.15, x1, strap_y + 0.15)
        pen.stack(vss_x, strap_y, "met1", "met4")
        _, (x0, y0, x1, y1) = array.port("DUM")
        spine_y = tech.snap((y0 + y1) / 2)
        pen.box("met4", vss_x, spine_y - 0.2, x1, spine_y + 0.2)

        # trunks
        top = max(self.spots[name].item.box[3] for name in self.spots)
        low_vdd = min(ys["VDD"]) - 0.5
        for sign in (1, -1):
            d.box("met4", sign * vss_x - TRUNK / 2, bottom, sign * vss_x + TRUNK / 2, top)
            d.box("met4", sign * vdd_x - TRUNK / 2, low_vdd, sign * vdd_x + TRUNK / 2, top)
        d.port("VSS", "met4", vss_x - TRUNK / 2, bottom, vss_x + TRUNK / 2, top)
        d.port("VDD", "met4", vdd_x - TRUNK / 2, low_vdd, vdd_x + TRUNK / 2, top)

        # signal pins on met4 pads
        pins = {}
        for net, x in self.input_pins.items():
            pins[net] = (x, self.pin_y)
            pins[mirrored(net)] = (-x, self.pin_y)
        x, y = self.ports_out["OUTM"]
        pins["OUTM"] = (x, y)
        pins["OUTP"] = (-x, y)
        for net, (x, y) in pins.items():
            low = "met3" if net.startswith("OUT") else "met2"
            self.block.stack(x, y, low, "met4")
            d.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            d.port(net, "met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        clk_x, y_low, y_high = self.clk_pin
        d.port("CLK", "met4", clk_x - 0.2, y_low, clk_x + 0.2, y_high)


def layout(name, sizes):
    """The comparator about the axis, from the same primitives as the schematic."""
    return Layout(name, sizes).build()


# ==============================================================================
# command
# ==============================================================================

def write_cell(sizes, folder=CELLS):
    (Path(folder) / f"{NAME}.spice").write_text(cell_text(sizes))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.blocks.comp", description="Write the comparator schematic")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(CELLS))
    args = parser.parse_args(argv)
    try:
        write_cell(read_sizes(args.sizes), args.out)
    except CompError as error:
        print(f"comp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
