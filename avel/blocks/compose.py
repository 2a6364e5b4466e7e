# ==============================================================================
# compose.py    place primitives and join their ports by net
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from avel import tech
from avel.draw import Drawing
from avel.primitives.tgate import claim_net

R = tech.RULES

# ---- routing pitches -----------------------------------------------------------
# A port leaves on its own metal to a met2 riser beside its cell, the riser
# climbs to a met3 lane above the cell, and the lane runs to the net's met4
# trunk in the channel.

RISER       = 0.3                 # met2, wide enough for via2's enclosure
RISER_PITCH = 0.8
CLEARANCE   = 0.7                 # cell edge to its first riser centre
RISER_GAP   = 0.3                 # end to end on one riser place, past the met2 spacing
LANE        = 0.4                 # met3
LANE_PITCH  = 0.8
LANE_SPACE  = 0.5                 # end to end on one slot
TRUNK       = 0.4                 # met4
TRUNK_PITCH = 0.8
STRIP       = {"met1": 0.26, "met2": 0.3, "met3": 0.4, "met4": 0.4}
METALS      = ["met1", "met2", "met3", "met4"]

# cut, metal below, metal above, cut size, enclosures below and above (all
# sides, one direction)
CUTS = {
    "via":  ("met1", "met2", R["via"],  (R["met1_encl_via"], R["met1_encl_via_one"]),
             (R["met2_encl_via"], R["met2_encl_via_one"])),
    "via2": ("met2", "met3", R["via2"], (R["met2_encl_via2"], R["met2_encl_via2_one"]),
             (R["met3_encl_via2"], R["met3_encl_via2"])),
    "via3": ("met3", "met4", R["via3"], (R["met3_encl_via3"], R["met3_encl_via3_one"]),
             (R["met4_encl_via3"], R["met4_encl_via3"])),
}
STACK = ["via", "via2", "via3"]


class ComposeError(ValueError):
    """A placement or route that the block cannot draw."""


@dataclass
class Placed:
    """A primitive placed in a block, its ports mapped to the block's nets."""

    drawing: Drawing
    trans: kdb.DTrans
    nets: dict

    def port(self, name):
        if name not in self.drawing.ports:
            raise ComposeError(f"{self.drawing.name} has no port {name}")
        return self.moved(self.drawing.ports[name])

    def moved(self, place):
        """A (metal, box) of the primitive in the block's coordinates."""
        metal, box = place
        moved = self.trans * kdb.DBox(*box)
        return metal, (moved.left, moved.bottom, moved.right, moved.top)

    @property
    def box(self):
        moved = self.trans * self.drawing.bbox()
        return moved.left, moved.bottom, moved.right, moved.top


@dataclass
class Lane:
    net: str
    slot: int
    x0: float
    x1: float


@dataclass
class Block:
    """A cell that places primitives and routes every net to a trunk."""

    name: str
    drawing: Drawing = None
    trunks: dict = field(default_factory=dict)
    lanes: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    reach: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.drawing is None:
            self.drawing = Drawing(self.name)

    # ---- placement -------------------------------------------------------------

    def add(self, item, x, y, mirror=False, flip=False, nets=None, claims=None):
        """Place a primitive's drawing with its lower left corner at (x, y).

        mirror turns it over and flip turns it left to right. claims renames
        the nets that its ring and dummy markers name, since only the block's
        own labels name nets.
        """
        drawing = item.drawing if hasattr(item, "drawing") else item
        for old, new in (claims or {}).items():
            for cell in family(drawing.layout, drawing.cell):
                claim_net(Holder(drawing.layout, cell), old, new)
        box = drawing.bbox()
        dx = x + box.right if flip else x - box.left
        dy = y + box.top if mirror else y - box.bottom
        trans = self.drawing.place(drawing, tech.snap(dx), tech.snap(dy), mirror=mirror, flip=flip)
        return Placed(drawing, trans, dict(nets or {}))

    # ---- trunks ----------------------------------------------------------------

    def channel(self, side, nets, inner):
        """Trunks of a channel, the first nearest the block's centre, and the channel's outer edge.

        side is "left" or "right" of the centre, and inner the channel's edge
        towards it.
        """
        step = TRUNK_PITCH if side == "right" else -TRUNK_PITCH
        start = inner + (TRUNK / 2 if side == "right" else -TRUNK / 2)
        for index, net in enumerate(nets):
            if (side, net) in self.trunks:
                raise ComposeError(f"net {net} has two trunks in the {side} channel")
            self.trunks[(side, net)] = tech.snap(start + index * step)
        return tech.snap(start + (len(nets) - 1) * step + (TRUNK / 2 if side == "right" else -TRUNK / 2))

    def local_trunk(self, side, net, x):
        """A trunk of its own for a net that stays beside the cells it joins."""
        if (side, net) in self.trunks:
            raise ComposeError(f"net {net} has two trunks in the {side} channel")
        self.trunks[(side, net)] = tech.snap(x)

    def draw_trunks(self, ports):
        """met4 trunks over the reach of their lanes, each net labelled once."""
        named = set()
        for (side, net), x in sorted(self.trunks.items()):
            if (side, net) not in self.reach:
                raise ComposeError(f"net {net} has a trunk and no lane in the {side} channel")
            y0, y1 = self.reach[(side, net)]
            shortest = tech.snap_up(R["met4_area"] / TRUNK)
            if y1 - y0 < shortest:
                y0, y1 = tech.snap_down((y0 + y1 - shortest) / 2), tech.snap_up((y0 + y1 + shortest) / 2)
            box = (x - TRUNK / 2, y0, x + TRUNK / 2, y1)
            self.drawing.box("met4", *box)
            if net in named:
                continue
            named.add(net)
            if net in ports:
                self.drawing.port(net, "met4", *box)
            else:
                self.drawing.text("met4_label", net, x, (y0 + y1) / 2)
        missing = [port for port in ports if port not in named]
        if missing:
            raise ComposeError(f"port {', '.join(missing)} has no trunk")

    # ---- routes ----------------------------------------------------------------

    def escape(self, net, port, riser_x, floor, side, y=None):
        """Join a port (metal, box) to the trunk of net in the channel on side, through a riser at riser_x.

        The lane takes the lowest free slot at or above floor. y picks the
        height at which a tall port leaves; a wide port leaves over its whole
        height.
        """
        if (side, net) not in self.trunks:
            raise ComposeError(f"net {net} has no trunk in the {side} channel")
        metal, (x0, y0, x1, y1) = port
        if metal not in METALS:
            raise ComposeError(f"port on {metal} cannot be routed")
        d = self.drawing
        strip = STRIP[metal]
        if x1 - x0 >= y1 - y0:
            low, high = y0, y1
            centre = tech.snap((y0 + y1) / 2)
        else:
            centre = tech.snap(y if y is not None else y0 + strip / 2)
            low, high = tech.snap(centre - strip / 2), tech.snap(centre + strip / 2)
            if low < y0 - 1e-9 or high > y1 + 1e-9:
                raise ComposeError(f"net {net} leaves its {metal} port at {centre} um, outside it")

        # out on the port's own metal
        reach = pad_reach(metal)
        if riser_x > x1:
            d.box(metal, x1, low, riser_x + reach, high)
        elif riser_x < x0:
            d.box(metal, riser_x - reach, low, x0, high)

        # up the riser to the lane
        trunk_x = self.trunks[(side, net)]
        lane_y, slot = self.lane_for(net, riser_x, trunk_x, floor, centre)
        self.stack(riser_x, centre, metal, "met2")
        self.claim_riser(net, riser_x, centre, lane_y)
        bottom = tech.snap(centre - riser_end())
        top = tech.snap(lane_y + riser_end())
        d.box("met2", riser_x - RISER / 2, bottom, riser_x + RISER / 2, top)
        self.stack(riser_x, lane_y, "met2", "met3")

        # along the lane to the trunk
        lane_x0 = tech.snap(min(riser_x, trunk_x) - LANE / 2)
        lane_x1 = tech.snap(max(riser_x, trunk_x) + LANE / 2)
        d.box("met3", lane_x0, lane_y - LANE / 2, lane_x1, lane_y + LANE / 2)
        self.stack(trunk_x, lane_y, "met3", "met4")
        self.lanes.append(Lane(net, slot, lane_x0, lane_x1))
        y_low, y_high = self.reach.get((side, net), (math.inf, -math.inf))
        self.reach[(side, net)] = (min(y_low, tech.snap(lane_y - LANE / 2)), max(y_high, tech.snap(lane_y + LANE / 2)))
        return lane_y

    def bridge(self, net, floor):
        """A met3 lane from the net's left trunk to its right one, at the lowest free slot from floor."""
        x0, x1 = self.trunks[("left", net)], self.trunks[("right", net)]
        lane_y, slot = self.lane_for(net, x0, x1, floor, floor)
        self.drawing.box("met3", x0 - LANE / 2, lane_y - LANE / 2, x1 + LANE / 2, lane_y + LANE / 2)
        for side, x in (("left", x0), ("right", x1)):
            self.stack(x, lane_y, "met3", "met4")
            y_low, y_high = self.reach.get((side, net), (math.inf, -math.inf))
            self.reach[(side, net)] = (min(y_low, tech.snap(lane_y - LANE / 2)),
                                       max(y_high, tech.snap(lane_y + LANE / 2)))
        self.lanes.append(Lane(net, slot, x0 - LANE / 2, x1 + LANE / 2))
        return lane_y

    def lane_for(self, net, riser_x, trunk_x, floor, start):
        x0 = min(riser_x, trunk_x) - LANE / 2
        x1 = max(riser_x, trunk_x) + LANE / 2
        slot = max(math.ceil((floor + LANE / 2) / LANE_PITCH - 1e-9),
                   math.ceil((start + riser_end() + LANE_SPACE) / LANE_PITCH))
        while True:
            clash = [lane for lane in self.lanes if lane.slot == slot and lane.net != net
                     and lane.x0 < x1 + LANE_SPACE and x0 < lane.x1 + LANE_SPACE]
            if not clash:
                return tech.snap(slot * LANE_PITCH), slot
            slot += 1

    def claim_riser(self, net, x, y0, y1):
        for other, other_x, low, high in self.risers:
            if other != net and abs(other_x - x) < RISER_PITCH - 1e-9 and low < y1 + RISER_GAP \
                    and y0 < high + RISER_GAP:
                raise ComposeError(f"riser of {net} at x = {x} um runs beside the riser of {other}")
        self.risers.append((net, x, y0, y1))

    def stack(self, x, y, low, high):
        """Cuts and pads from metal low to metal high at one point."""
        first, last = METALS.index(low), METALS.index(high)
        if first > last:
            first, last = last, first
        for cut in STACK[first:last]:
            below, above, size, encl_below, encl_above = CUTS[cut]
            self.drawing.square(cut, x, y, size)
            for metal, (side, one) in ((below, encl_below), (above, encl_above)):
                self.drawing.box(metal, x - size / 2 - one, y - size / 2 - side,
                                 x + size / 2 + one, y + size / 2 + side)

        # a pad between two cuts is all the metal it has, so it keeps the least area
        for metal in METALS[first + 1:last]:
            self.drawing.square(metal, x, y, tech.snap_up(math.sqrt(R[metal + "_area"])))


class Holder:
    """The layout and cell pair that claim_net works on."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*tech.LAYERS[name])


def family(layout, cell):
    """A cell and every cell placed in it, at any depth, each once."""
    found = {cell.cell_index(): cell}
    pending = [cell]
    while pending:
        for instance in pending.pop().each_inst():
            child = layout.cell(instance.cell_index)
            if child.cell_index() not in found:
                found[child.cell_index()] = child
                pending.append(child)
    return list(found.values())


def device_words(spice, nets):
    """Each device line of a primitive's subcircuit as its name, its nodes on the block's nets, and the rest."""
    found = []
    for line in spice.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        found.append((words[0], [nets.get(word, word) for word in words[1:model]], words[model:]))
    return found


def pad_reach(metal):
    """How far a port's metal runs past the riser centre to cover the cut's pad."""
    if metal == "met2":
        return RISER / 2
    cut = {"met1": "via", "met3": "via2", "met4": "via3"}[metal]
    _, _, size, below, above = CUTS[cut]
    one = below[1] if metal == CUTS[cut][0] else above[1]
    return tech.snap_up(size / 2 + one)


def riser_end():
    """Riser length past the centre of the cut at either end."""
    return tech.snap_up(max(R["via"] / 2 + R["met2_encl_via_one"], R["via2"] / 2 + R["met2_encl_via2_one"]))
