# ==============================================================================
# bootstrap.py    bootstrapped switch from fet rows, wells and MIM units
# ==============================================================================

from dataclasses import dataclass, field

import klayout.db as kdb

from avel import tech
from avel.primitives.capunits import MODEL as MIM, SIZE as UNIT, capunits
from avel.draw import Drawing, contacts_column, contacts_row
from avel.primitives.fet import Fet, device_lines, fet
from avel.primitives.tgate import claim_net

R = tech.RULES

# ---- deep n-well rules -------------------------------------------------------
# periphery rules, as the kit's Magic deck names them

DNWELL_WIDTH       = 3.0          # dnwell.2
NWELL_ENCL_DNWELL  = 0.4          # nwell.5a
DNWELL_ENCL_HOLE   = 1.03         # nwell.6
NWELL_SPACE_DNWELL = 4.5          # nwell.7, n-well on another net

# ---- placement and routing ---------------------------------------------------

DEVICE_SPACE = R["implant_space"]            # between device outlines, implants and lvtn alike
STUB         = 0.3                           # met2 stub, holds via and via2
PAD_X        = tech.snap(R["via"] + 2 * R["met1_encl_via_one"])
PAD_Y        = tech.snap(R["via"] + 2 * R["met1_encl_via"])
PITCH        = tech.snap(PAD_X + R["met1_space"])
TRACK        = tech.snap(R["via2"] + 2 * R["met3_encl_via2"])
TRACK_PITCH  = tech.snap(TRACK + R["met3_space"])
RING_WIDTH   = tech.snap(R["licon"] + 2 * R["tap_encl_licon_one"])
RING_METAL   = tech.snap(R["mcon"] + 2 * R["met1_encl_mcon_one"])
BAND         = tech.snap(DNWELL_ENCL_HOLE + NWELL_ENCL_DNWELL)
STRIP        = R["nwell_width"]              # n-well between two pockets
LEG_STEP     = 0.6                           # between the capacitor's landings, left of its strap
VIA3_PAD     = tech.snap(R["via3"] + 2 * R["met4_encl_via3"])

PORTS = ["VIN", "VOUT", "CK", "CKB", "VDD", "VSS"]


@dataclass(frozen=True)
class Part:
    """One device of the switch: kit device, size and the nets of its terminals."""

    name: str
    device: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    body: str
    dummies: bool = False


@dataclass
class Placed:
    part: Part
    fet: Fet
    dx: float
    source: str
    drain: str
    rail: str
    stubs: dict = field(default_factory=dict)

    def port(self, name):
        metal, (x0, y0, x1, y1) = self.fet.drawing.ports[name]
        return metal, (tech.snap(x0 + self.dx), y0, tech.snap(x1 + self.dx), y1)


@dataclass
class Bootstrap:
    drawing: Drawing
    ports: list
    spice: str
    parts: dict
    tracks: dict
    capacitor: object = None

    @property
    def cell(self):
        return self.drawing.cell


# ---- checks ------------------------------------------------------------------

def check_parts(parts, ground, ports):
    names = [part.name for part in parts]
    if not parts:
        raise tech.KitError("the switch has no devices")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise tech.KitError(f"device {', '.join(repeated)} is named more than once")
    for part in parts:
        if part.device not in tech.DEVICES:
            raise tech.KitError(f"{part.name}: device '{part.device}' is not one of {', '.join(tech.DEVICES)}")
        if tech.DEVICES[part.device]["type"] == "p" and part.body == ground:
            raise tech.KitError(f"{part.name}: a p-channel device cannot sit on the substrate net {ground}")
        if part.drain == part.source:
            raise tech.KitError(f"{part.name}: drain and source are both on {part.drain}")
    nets = {net for part in parts for net in (part.drain, part.gate, part.source, part.body)}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise tech.KitError(f"port {', '.join(missing)} is on no device")


def check_capacitors(units, hold, rows):
    for count, what in ((units, "boost units"), (hold, "hold units"), (rows, "rows")):
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise tech.KitError(f"{what} {count!r} must be a whole number")
    if units and (rows < 2 or units % rows):
        raise tech.KitError(f"{units} boost units do not fill columns of {rows} rows (at least 2)")
    if hold and not units:
        raise tech.KitError("a hold capacitor needs the boost capacitor's bottom plate")


def is_p(part):
    return tech.DEVICES[part.device]["type"] == "p"


# ---- the cell ----------------------------------------------------------------

def bootstrap(name, parts, units=0, hold=0, rows=2, ports=PORTS, ground="VSS", deep="CT", top="CT",
              bottom="CB", kit=tech.KIT, drawing=None, labels=True):
    """Draw the switch's devices in one row under a routing channel, and its capacitors beside it.

    NMOS devices whose body is `ground` sit on the substrate, every other
    NMOS in a p-well pocket of its own inside one deep n-well tied to
    `deep`, and the PMOS devices in one n-well for each body net. Every
    net runs on a met3 track of the channel, reached by met2 stubs.

    The boost capacitor of `units` MIM units, top plate on `top` and bottom
    plate on `bottom`, stands in columns of `rows` units. A hold capacitor
    of `hold` units from `bottom` to `ground` stands in one more column.
    """
    tech.check_kit(kit)
    check_parts(parts, ground, ports)
    check_capacitors(units, hold, rows)
    d = drawing or Drawing(name)

    substrate = [part for part in parts if not is_p(part) and part.body == ground]
    pockets = [part for part in parts if not is_p(part) and part.body != ground]
    wells = {}
    for part in parts:
        if is_p(part):
            wells.setdefault(part.body, []).append(part)

    # ---- devices ------------------------------------------------------------
    placed = {}
    for part in parts:
        cell_name = f"{name}_{part.name.lower()}"
        # the body's own diffusion net goes on the source bus beside the tap
        source, drain = part.source, part.drain
        if drain == part.body:
            source, drain = drain, source
        device = fet(cell_name, part.device, part.w, part.l, nf=part.nf, dummies=part.dummies, kit=kit,
                     drawing=Drawing(cell_name, d.layout), labels=False)
        claim_net(device.drawing, "B", part.body)
        placed[part.name] = Placed(part, device, 0.0, source, drain, part.body)

    # ---- access points of every net -------------------------------------------
    # rails: the tap rail of each group, and the deep n-well ring
    rails = [(ground, "substrate")] if substrate else []
    rails += [(part.body, part.name) for part in pockets]
    rails += [(net, "well " + net) for net in wells]
    if pockets:
        rails.append((deep, "ring"))
    uses = {}
    for item in placed.values():
        uses.setdefault(item.part.gate, []).append(item.part.name + ".G")
        uses.setdefault(item.drain, []).append(item.part.name + ".D")
        if item.source != item.rail:
            uses.setdefault(item.source, []).append(item.part.name + ".S")
    for net, rail in rails:
        uses.setdefault(net, []).append("rail " + rail)
    if units:
        uses.setdefault(top, []).append("capacitor top")
        uses.setdefault(bottom, []).append("capacitor bottom")
    dangling = sorted(net for net, points in uses.items()
                      if len(points) == 1 and net not in ports and not points[0].startswith("rail"))
    if dangling:
        raise tech.KitError(f"net {', '.join(dangling)} reaches only one terminal")
    reached = {net for net, points in uses.items() if len(points) > 1 or not points[0].startswith("rail")}

    # ---- stubs each device needs beside it ------------------------------------
    groups = [substrate] + [[part] for part in pockets] + list(wells.values())
    for members in filter(None, groups):
        first = placed[members[0].name]
        if first.rail in reached:
            first.stubs["B"] = first.rail
        for part in members:
            item = placed[part.name]
            if item.source != item.rail:
                item.stubs["S"] = item.source
            item.stubs["G"] = part.gate

    # ---- row --------------------------------------------------------------------
    # the well groups follow the deep n-well, so that a well on its net can share the ring
    row = Row(d)
    if substrate:
        row.group([placed[part.name] for part in substrate], ground)
    if pockets:
        row.pockets([placed[part.name] for part in pockets], deep, deep in reached)
    for net, members in sorted(wells.items(), key=lambda entry: entry[0] != deep):
        row.group([placed[part.name] for part in members], net, well=True)

    # ---- capacitors beside the row ----------------------------------------------
    bank = None
    landings = {}
    if units:
        bank = Bank(d, name, units, hold, rows, top, bottom, ground, kit)
        landings = bank.plan(row.metal_right)

    # ---- channel --------------------------------------------------------------------
    tracks = channel(d, row, reached, ports, landings)
    if bank:
        bank.draw(tracks, row.rails[ground] if hold else None)

    # ---- ports ------------------------------------------------------------------------
    for port in ports:
        if port in tracks:
            d.port(port, "met3", *tracks[port], label=labels)
        else:
            rail = row.rails.get(port)
            if rail is None:
                raise tech.KitError(f"port {port} has no track and no rail")
            d.port(port, "met1", *rail, label=labels)

    spice = subcircuit(name, parts, ports, units, hold, top, bottom, ground)
    return Bootstrap(d, list(ports), spice, {key: item.fet for key, item in placed.items()}, tracks, bank)


# ---- the row of devices ---------------------------------------------------------

def box_of(drawing, layers):
    box = drawing.bbox(layers)
    return (box.left, box.bottom, box.right, box.top)


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (tech.snap(x0 - margin), tech.snap(y0 - margin), tech.snap(x1 + margin), tech.snap(y1 + margin))


def shifted(box, dx):
    x0, y0, x1, y1 = box
    return (tech.snap(x0 + dx), y0, tech.snap(x1 + dx), y1)


def um_box(box):
    return kdb.Box(*(round(value / tech.DBU) for value in box))


CORE = ["diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "lvtn"]
METAL = ["met1", "met2"]
SLOTS = ["B", "G", "S"]


class Row:
    """Devices placed left to right, each with its stubs in the gap on its left."""

    def __init__(self, drawing):
        self.d = drawing
        self.outline_right = None
        self.metal_right = None
        self.well_right = None          # (net, right edge of the n-well, deep)
        self.rails = {}
        self.stubs = []                 # (net, x, y) where a stub starts
        self.ring = None
        self.dnwell = None

    # ---- one device ---------------------------------------------------------
    def place(self, item, outline_left, metal_left):
        device = item.fet.drawing
        outline = box_of(device, None)
        metal = box_of(device, METAL)
        slots = [slot for slot in SLOTS if slot in item.stubs]
        gap = len(slots) * PITCH
        dx = -outline[0] if outline_left is None else outline_left - outline[0]
        if metal_left is not None:
            dx = max(dx, metal_left + gap - metal[0])
        item.dx = tech.snap(dx)
        self.d.place(device, dx=item.dx)

        # stubs on the left, the source's nearest
        edge = tech.snap(metal[0] + item.dx - R["met1_space"] - PAD_X / 2)
        for index, slot in enumerate(reversed(slots)):
            x = tech.snap(edge - index * PITCH)
            _, (px0, py0, px1, py1) = item.port(slot)
            y = tech.snap((py0 + py1) / 2)
            self.d.box("met1", x - PAD_X / 2, py0, px0, py1)
            self.d.box("met1", x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
            self.d.square("via", x, y, R["via"])
            self.stubs.append((item.stubs[slot], x, y))

        # drain stub over the middle of the drain bus
        _, (dx0, dy0, dx1, dy1) = item.port("D")
        self.stubs.append((item.drain, tech.snap((dx0 + dx1) / 2), tech.snap((dy0 + dy1) / 2)))

        # a source on the body's net joins the tap rail
        if item.source == item.rail:
            _, (sx0, sy0, sx1, sy1) = item.port("S")
            _, (bx0, by0, bx1, by1) = item.port("B")
            self.d.box("met1", max(sx0, bx0), by1, min(sx1, bx1), sy0)

        outline_now = shifted(outline, item.dx)
        metal_now = shifted(metal, item.dx)
        self.outline_right = max(self.outline_right or outline_now[2], outline_now[2])
        self.metal_right = max(self.metal_right or metal_now[2], metal_now[2])
        return outline_now, metal_now

    def rail(self, items, net):
        """One met1 rail over the taps of `items`, from the leftmost stub."""
        boxes = [item.port("B")[1] for item in items]
        y0, y1 = boxes[0][1], boxes[0][3]
        if any((box[1], box[3]) != (y0, y1) for box in boxes):
            raise tech.KitError(f"tap rails of {', '.join(item.part.name for item in items)} do not line up")
        x0 = min(box[0] for box in boxes)
        x1 = max(box[2] for box in boxes)
        box = (x0, y0, x1, y1)
        self.d.box("met1", *box)
        self.rails.setdefault(net, box)

    # ---- a group on one body net --------------------------------------------
    def group(self, items, net, well=False):
        outline_left = None
        if self.outline_right is not None:
            outline_left = tech.snap(self.outline_right + R["ndiff_space_nwell"])
        if well and self.well_right is not None:
            other, edge, deep = self.well_right
            if other == net and deep:
                outline_left = edge
            else:
                outline_left = tech.snap(edge + R["nwell_space"])
        if well and self.dnwell is not None and self.well_right[0] != net:
            outline_left = max(outline_left, tech.snap(self.dnwell[2] + NWELL_SPACE_DNWELL))
        metal_left = None if self.metal_right is None else self.metal_right + R["met1_space"]

        wells = []
        for item in items:
            outline, metal = self.place(item, outline_left, metal_left)
            outline_left = tech.snap(outline[2] + DEVICE_SPACE)
            metal_left = tech.snap(metal[2] + R["met1_space"])
            if well:
                wells.append(box_of(item.fet.drawing, ["nwell"]))
        self.rail(items, net)
        if well:
            boxes = [shifted(box, item.dx) for box, item in zip(wells, items)]
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
            if self.well_right and self.well_right[0] == net and self.well_right[2]:
                box = (min(box[0], self.well_right[1]), box[1], box[2], box[3])
            self.d.box("nwell", *box)
            self.well_right = (net, box[2], False)

    # ---- isolated p-wells in one deep n-well ---------------------------------
    def pockets(self, items, deep, tied):
        outer_left = None if self.outline_right is None else tech.snap(self.outline_right + R["ndiff_space_nwell"])
        hole_left = 0.0 if outer_left is None else tech.snap(outer_left + BAND)
        metal_floor = None if self.metal_right is None else self.metal_right + R["met1_space"]

        holes = []
        for item in items:
            device = item.fet.drawing
            core = grown(box_of(device, CORE), R["ndiff_space_nwell"])
            metal = box_of(device, METAL)
            slots = len([slot for slot in SLOTS if slot in item.stubs])
            left = hole_left if metal_floor is None else max(hole_left, metal_floor)
            dx = max(hole_left - core[0], left + slots * PITCH + R["met1_space"] - metal[0])
            self.place(item, box_of(device, None)[0] + dx, None)
            hole = (hole_left, tech.snap(core[1]), tech.snap(max(core[2], metal[2]) + item.dx), tech.snap(core[3]))
            holes.append(hole)
            hole_left = tech.snap(hole[2] + STRIP)
        y0 = min(hole[1] for hole in holes)
        y1 = max(hole[3] for hole in holes)
        holes = [(hole[0], y0, hole[2], y1) for hole in holes]
        for item in items:
            self.rail([item], item.rail)

        inner = (holes[0][0], y0, holes[-1][2], y1)
        dnwell = grown(inner, DNWELL_ENCL_HOLE)
        if min(dnwell[2] - dnwell[0], dnwell[3] - dnwell[1]) < DNWELL_WIDTH:
            raise tech.KitError(f"deep n-well {dnwell} is narrower than {DNWELL_WIDTH} um")
        outer = grown(dnwell, NWELL_ENCL_DNWELL)
        self.d.box("dnwell", *dnwell)
        region = kdb.Region(um_box(outer))
        for hole in holes:
            region -= kdb.Region(um_box(hole))
        self.d.cell.shapes(self.d.layer("nwell")).insert(region)
        self.ring = well_ring(self.d, grown(inner, tech.snap((BAND + RING_WIDTH) / 2)))
        self.dnwell = dnwell

        # the ring's stub climbs from the upper side, clear of the corner, where met1
        # would enclose the via by less than via.5a asks in both directions
        if tied:
            x0, _, _, y1 = self.ring
            x = tech.snap(x0 + RING_WIDTH + STUB / 2 + R["met2_space"] / 2)
            y = tech.snap(y1 - RING_WIDTH / 2)
            self.d.square("via", x, y, R["via"])
            self.stubs.append((deep, x, y))
        self.rails.setdefault(deep, self.ring_rail())

        self.outline_right = max(self.outline_right or outer[2], outer[2])
        self.metal_right = max(self.metal_right or outer[2], tech.snap(self.ring[2]))
        self.well_right = (deep, outer[2], True)

    def ring_rail(self):
        """met1 of the ring's upper side."""
        ox0, _, ox1, oy1 = self.ring
        inset = tech.snap((RING_WIDTH - RING_METAL) / 2)
        return (ox0 + inset, tech.snap(oy1 - RING_WIDTH + inset), ox1 - inset, tech.snap(oy1 - inset))


def well_ring(d, outer):
    """Contacted n+ tap ring on the n-well band around the pockets, outer edge `outer`."""
    ox0, oy0, ox1, oy1 = outer
    x0, y0, x1, y1 = ox0 + RING_WIDTH, oy0 + RING_WIDTH, ox1 - RING_WIDTH, oy1 - RING_WIDTH
    inset = tech.snap((RING_WIDTH - RING_METAL) / 2)
    for side in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1)):
        d.box("tap", *side)
        d.box("li", *side)
    d.box("met1", ox0 + inset, oy0 + inset, ox1 - inset, y0 - inset)
    d.box("met1", ox0 + inset, y1 + inset, ox1 - inset, oy1 - inset)
    d.box("met1", ox0 + inset, oy0 + inset, x0 - inset, oy1 - inset)
    d.box("met1", x1 + inset, oy0 + inset, ox1 - inset, oy1 - inset)

    tap_inset = R["tap_encl_licon_one"]
    metal_inset = inset + R["met1_encl_mcon_one"]
    for y in (oy0 + RING_WIDTH / 2, y1 + RING_WIDTH / 2):
        contacts_row(d, "licon", *on_grid(ox0 + tap_inset, ox1 - tap_inset, R["licon"], R["licon_space"]),
                     y, R["licon"], R["licon_space"])
        contacts_row(d, "mcon", *on_grid(ox0 + metal_inset, ox1 - metal_inset, R["mcon"], R["mcon_space"]),
                     y, R["mcon"], R["mcon_space"])
    for x in (ox0 + RING_WIDTH / 2, x1 + RING_WIDTH / 2):
        low, high = on_grid(oy0 + RING_WIDTH + R["licon_space"], oy1 - RING_WIDTH - R["licon_space"],
                            R["licon"], R["licon_space"])
        contacts_column(d, "licon", x, low, high, R["licon"], R["licon_space"])
        low, high = on_grid(oy0 + RING_WIDTH + R["mcon_space"], oy1 - RING_WIDTH - R["mcon_space"],
                            R["mcon"], R["mcon_space"])
        contacts_column(d, "mcon", x, low, high, R["mcon"], R["mcon_space"])

    grow = R["implant_encl_diff"]
    implant = kdb.Region(um_box(grown(outer, grow))) - kdb.Region(um_box(grown((x0, y0, x1, y1), -grow)))
    d.cell.shapes(d.layer("nsdm")).insert(implant)
    return outer


def on_grid(low, high, size, space):
    """A contact run shortened by one grid step where its cuts would centre off the grid.

    Cuts centred half a step off the grid snap one way or the other, and two
    neighbours can then close in under their spacing.
    """
    low, high = tech.snap(low), tech.snap(high)
    pitch = size + space
    count = int((high - low - size) / pitch + 1e-9) + 1
    slack = round((high - low - (count - 1) * pitch - size) / tech.GRID)
    if slack % 2:
        high = tech.snap(high - tech.GRID)
    return low, high


# ---- the channel of met3 tracks ------------------------------------------------

def channel(d, row, reached, ports, landings):
    """A met3 track for every reached net and a met2 stub from each access point up to it.

    landings gives the x where a net's track must reach out to the capacitor.
    """
    top = box_of(d, ["met1", "met2"])
    left = top[0]
    base = tech.snap(top[3] + R["met3_space"])
    half = TRACK / 2
    reach = R["via3"] / 2 + R["met3_encl_via3_one"]
    spans = {}

    def cover(net, x0, x1):
        low, high = spans.get(net, (x0, x1))
        spans[net] = (tech.snap(min(low, x0)), tech.snap(max(high, x1)))

    for net, x, _ in row.stubs:
        if net in reached:
            cover(net, x - half, x + half)
    for net, x in landings.items():
        cover(net, x - half, x + max(half, reach))

    # ports reach out to the left edge, the shortest lowest; every other net takes
    # the first row that is free over its span
    shortest = tech.snap_up(R["met3_area"] / TRACK)
    ends = []
    boxes = {}
    for net in sorted((port for port in ports if port in spans), key=lambda port: (spans[port][1], port)):
        boxes[net] = (len(ends), min(left, spans[net][0]), spans[net][1])
        ends.append(spans[net][1])
    for _, net in sorted((span[0], net) for net, span in spans.items() if net not in ports):
        x0, x1 = spans[net]
        x1 = tech.snap(max(x1, x0 + shortest))
        free = [index for index, end in enumerate(ends) if end + R["met3_space"] <= x0]
        if free:
            index = free[0]
            ends[index] = x1
        else:
            index = len(ends)
            ends.append(x1)
        boxes[net] = (index, x0, x1)

    tracks = {}
    for net, (index, x0, x1) in boxes.items():
        y0 = tech.snap(base + index * TRACK_PITCH)
        tracks[net] = (x0, y0, x1, tech.snap(y0 + TRACK))
        d.box("met3", *tracks[net])
    for net, x, y in row.stubs:
        if net not in reached:
            continue
        _, y0, _, y1 = tracks[net]
        centre = tech.snap((y0 + y1) / 2)
        bottom = tech.snap(y - R["via"] / 2 - R["met2_encl_via_one"])
        top_end = tech.snap(centre + R["via2"] / 2 + R["met2_encl_via2_one"])
        d.box("met2", x - STUB / 2, bottom, x + STUB / 2, top_end)
        d.square("via2", x, centre, R["via2"])
    return tracks


# ---- capacitors ------------------------------------------------------------------

class Bank:
    """Boost columns and the hold column to the right of the row.

    Every column carries its bottom plates' strap on its left and its top
    plates' bus above. The boost buses share a met4 bar, the straps a met1
    collector along the lowest units, and the hold column is mirrored so
    that its bus sits on that collector. Both boost nets reach their tracks
    left of the first column, so that no track comes near a bottom plate.
    """

    def __init__(self, d, name, units, hold, rows, top, bottom, ground, kit):
        self.d = d
        self.top, self.bottom, self.ground = top, bottom, ground
        self.columns = units // rows
        column_name = f"{name}_boost"
        self.boost = capunits(column_name, {top: [bottom] * rows}, rows=rows, columns=1, ring=False, reach=0.0,
                              kit=kit, drawing=Drawing(column_name, d.layout), labels=False)
        self.hold = None
        if hold:
            hold_name = f"{name}_hold"
            self.hold = capunits(hold_name, {bottom: [ground] * hold}, rows=hold, columns=1, ring=False,
                                 reach=0.0, kit=kit, drawing=Drawing(hold_name, d.layout), labels=False)

    def plan(self, metal_right):
        """x of every column, and where the two boost tracks must reach."""
        _, strap = self.boost.drawing.ports[self.bottom]
        first = tech.snap(metal_right + 4 * LEG_STEP - strap[0])
        self.xs = [tech.snap(first + index * self.boost.pitch) for index in range(self.columns)]
        self.hold_x = tech.snap(first + self.columns * self.boost.pitch)
        strap_x = tech.snap((strap[0] + strap[2]) / 2 + first)
        self.landings = {self.bottom: tech.snap(strap_x - 2 * LEG_STEP), self.top: tech.snap(strap_x - 3 * LEG_STEP)}
        return dict(self.landings)

    def draw(self, tracks, ground_rail):
        d = self.d
        landings = self.landings
        outline = box_of(self.boost.drawing, None)
        dy = tech.snap(box_of(d, None)[1] - outline[1])
        for x in self.xs:
            d.place(self.boost.drawing, dx=x, dy=dy)

        def moved(box, x):
            x0, y0, x1, y1 = box
            return (tech.snap(x0 + x), tech.snap(y0 + dy), tech.snap(x1 + x), tech.snap(y1 + dy))

        # ---- bottom plates: collector along the lowest units, then to the track ----
        _, strap = self.boost.drawing.ports[self.bottom]
        lowest = min(self.boost.units, key=lambda unit: unit.capm[1])
        collect_y = tech.snap((lowest.capm[1] + lowest.capm[3]) / 2 + dy)
        first = moved(strap, self.xs[0])
        right = tech.snap(self.hold_x + PAD_X / 2) if self.hold else moved(strap, self.xs[-1])[2]
        d.box("met1", first[0], collect_y - PAD_Y / 2, right, collect_y + PAD_Y / 2)

        _, ty0, _, ty1 = tracks[self.bottom]
        y = tech.snap((ty0 + ty1) / 2)
        x = landings[self.bottom]
        d.box("met1", first[0], min(first[1], y - PAD_Y / 2), first[2], max(first[3], y + PAD_Y / 2))
        d.box("met1", x - PAD_X / 2, y - PAD_Y / 2, first[2], y + PAD_Y / 2)
        via_stack(d, x, y)

        # ---- top plates: one met4 bar over the buses, a leg down to the track ----
        _, bus = self.boost.drawing.ports[self.top]
        bar = moved(bus, self.xs[0])
        last = moved(bus, self.xs[-1])
        _, ty0, _, ty1 = tracks[self.top]
        y = tech.snap((ty0 + ty1) / 2)
        x = landings[self.top]
        d.box("met4", x - VIA3_PAD / 2, bar[1], last[2], bar[3])
        d.box("met4", x - VIA3_PAD / 2, min(bar[1], y - VIA3_PAD / 2), x + VIA3_PAD / 2, max(bar[3], y + VIA3_PAD / 2))
        d.square("via3", x, y, R["via3"])

        if self.hold:
            self.draw_hold(collect_y, ground_rail)

    def draw_hold(self, collect_y, ground_rail):
        """Mirrored hold column, its bus on the collector and its strap down to the ground rail."""
        d = self.d
        _, bus = self.hold.drawing.ports[self.bottom]
        dy = tech.snap(collect_y + (bus[1] + bus[3]) / 2)
        d.place(self.hold.drawing, dx=self.hold_x, dy=dy, mirror=True)
        via_stack(d, self.hold_x, collect_y)

        # ground line under everything, and a climb to the pin on met2, because met1
        # would cross the collector
        metal, pin = self.hold.drawing.ports[self.ground]
        x0, y0, x1, y1 = pin
        x = tech.snap((x0 + x1) / 2 + self.hold_x)
        top = tech.snap(dy - (y0 + y1) / 2)
        floor = tech.snap(box_of(d, ["met1"])[1] - R["met1_space"])
        line = (ground_rail[0], tech.snap(floor - PAD_Y), tech.snap(x + PAD_X / 2), floor)
        d.box("met1", *line)
        d.box("met1", ground_rail[0], line[1], tech.snap(ground_rail[0] + PAD_X), ground_rail[3])
        y = tech.snap((line[1] + line[3]) / 2)
        d.square("via", x, y, R["via"])
        reach = R["via"] / 2 + R["met2_encl_via_one"]
        d.box("met2", x - STUB / 2, tech.snap(y - reach), x + STUB / 2, tech.snap(top + reach))
        if metal == "met1":
            d.square("via", x, top, R["via"])


def via_stack(d, x, y):
    """via and via2 on one spot, with the met2 between them."""
    d.square("via", x, y, R["via"])
    d.box("met2", x - STUB / 2, y - R["via2"] / 2 - R["met2_encl_via2_one"],
          x + STUB / 2, y + R["via2"] / 2 + R["met2_encl_via2_one"])
    d.square("via2", x, y, R["via2"])


def subcircuit(name, parts, ports, units, hold, top, bottom, ground):
    lines = []
    for part in parts:
        lines += device_lines(part.name, part.device, part.w, part.l, part.nf, part.dummies,
                              d=part.drain, g=part.gate, s=part.source, b=part.body)
    model = tech.model_name(MIM)
    lines += [f"XC{index + 1} {top} {bottom} {model} W={UNIT:g} L={UNIT:g}" for index in range(units)]
    lines += [f"XCH{index + 1} {bottom} {ground} {model} W={UNIT:g} L={UNIT:g}" for index in range(hold)]
    body = "\n".join(lines)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
