# ==============================================================================
# capunits.py    MIM unit-capacitor array with dummy ring
# ==============================================================================

import math
from dataclasses import dataclass, field

from avel import tech
from avel.draw import Drawing, spread

R = tech.RULES

# ---- sizes -------------------------------------------------------------------

MODEL        = "cap_mim_m3_1"
SIZE         = 5.0                # capm drawn, each side
PITCH        = 7.0
ENCLOSURE    = R["met3_encl_capm"]

# Magic keeps via2 0.1 um off capm (its capm.8), measured from its via2 tile,
# which is the cut grown by 0.04 um.
CAPM_SPACE_VIA2 = 0.14

# cuts beside a plate: the tab that carries them and the lanes of the bit routes
CUT_OFFSET   = max(CAPM_SPACE_VIA2, R["capm_space_via3"])
TAB_REACH    = tech.snap_up(CUT_OFFSET + max(R["via2"] + R["met3_encl_via2"], R["via3"] + R["met3_encl_via3"]))
TAB_HEIGHT   = 0.4
LANE_PITCH   = 0.6
ROUTE        = 0.3                # met2 bit route
PIN          = 0.6                # length of a bit pin at the route end

# top-plate tracks on met4
TRACK        = 1.6
TRACK_GAP    = 0.4

# Magic's sky130 extraction couples shapes up to 8 um apart (sidehalo). Tracks
# run on this far beyond the active plates, so every unit of a group sees the
# same top-plate metal, and the buses sit beyond it.
TRACK_REACH  = 8.5
BUS          = 1.0
BUS_SPACE    = 0.4

# dummy tab: via3 up to the dummy's met4 patch, via2 down to the row's met2 line
DUMMY_VIA3_Y = 0.4
DUMMY_VIA2_Y = -0.4
DUMMY_TAB    = tech.snap(DUMMY_VIA3_Y + R["via3"] / 2 + R["met3_encl_via3_one"])
PATCH_HEIGHT = tech.snap(R["via3"] + 2 * R["met4_encl_via3"])

# met1 straps that join bit routes of one name, outside the array
STRAP        = 0.3
STRAP_PITCH  = 0.8

# bounds of the placement search, by count
SEARCH_STEPS  = 200000
SEARCH_PLACES = 400


@dataclass
class Unit:
    row: int
    column: int
    top: str
    bit: str
    capm: tuple


@dataclass
class CapUnits:
    """What the capunits primitive drew: the cell, its netlist and its units."""

    drawing: Drawing
    size: float
    pitch: float
    grid: list
    ports: list
    spice: str
    ring: bool
    dummy_net: str
    units: list = field(default_factory=list)
    dummies: list = field(default_factory=list)

    @property
    def cell(self):
        return self.drawing.cell


# ==============================================================================
# placement
# ==============================================================================

def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def placement(counts, rows, columns, steps=SEARCH_STEPS):
    """Group of every place in a rows x columns block, as grid[row][column].

    The units of every group have the block's centre as centroid. Places are
    filled in pairs that mirror each other through the centre, column by
    column from the left, so a group whose count fills columns gets whole
    columns. With an odd number of places the centre goes to the one group of
    odd count. Where several counts are odd, a bounded search decides.
    """
    if not counts or any(not whole(count) or count < 1 for count in counts):
        raise tech.KitError(f"unit counts {counts!r} must be whole numbers of at least 1")
    if not whole(rows) or not whole(columns) or rows < 1 or columns < 1:
        raise tech.KitError(f"block {rows!r} x {columns!r} must have whole numbers of rows and columns")
    total = rows * columns
    if sum(counts) != total:
        raise tech.KitError(f"unit counts {list(counts)} add up to {sum(counts)}, not the {total} places "
                            f"of a {rows} x {columns} block")

    # with an even side every place lies half a pitch off the centre that way
    odd = [group for group, count in enumerate(counts) if count % 2]
    if odd and total % 2 == 0:
        raise tech.KitError(f"unit counts {list(counts)} have no common centroid in a {rows} x {columns} block: "
                            "an odd count cannot balance across an even side")
    if len(odd) > 1:
        return search(list(counts), rows, columns, steps)

    grid = [[None] * columns for _ in range(rows)]
    queue = [group for group, count in enumerate(counts) for _ in range(count // 2)]
    for group, ((r1, c1), (r2, c2)) in zip(queue, mirror_pairs(rows, columns)):
        grid[r1][c1] = grid[r2][c2] = group
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    return grid


def mirror_pairs(rows, columns):
    """Places paired through the block centre, outer columns first."""
    pairs = []
    for column in range(columns // 2):
        for row in range(rows):
            pairs.append(((row, column), (rows - 1 - row, columns - 1 - column)))
    if columns % 2:
        middle = columns // 2
        for row in range(rows // 2):
            pairs.append(((row, middle), (rows - 1 - row, middle)))
    return pairs


def search(counts, rows, columns, steps):
    """Depth-first placement for blocks of odd sides, where offsets are whole pitches."""
    if rows * columns > SEARCH_PLACES:
        raise tech.KitError(f"unit counts {counts} in a {rows} x {columns} block need a search over more than "
                            f"{SEARCH_PLACES} places, which is not run, so no placement is given")
    places = [(row, column) for row in range(rows) for column in range(columns)]
    places.sort(key=lambda place: -(abs(2 * place[0] - rows + 1) + abs(2 * place[1] - columns + 1)))
    offsets = [(column - columns // 2, row - rows // 2) for row, column in places]

    # bounds of what k of the places from index i on can add up to, per axis
    ranges = []
    for index in range(len(places) + 1):
        axes = []
        for axis in range(2):
            values = sorted(offset[axis] for offset in offsets[index:])
            low, high = [0], [0]
            for value in values:
                low.append(low[-1] + value)
            for value in reversed(values):
                high.append(high[-1] + value)
            axes.append((low, high))
        ranges.append(axes)

    left = list(counts)
    sums = [[0, 0] for _ in counts]
    chosen = [None] * len(places)
    spent = 0

    def feasible(index):
        for group, count in enumerate(left):
            for axis in range(2):
                low, high = ranges[index][axis]
                if not low[count] <= -sums[group][axis] <= high[count]:
                    return False
        return True

    def visit(index):
        nonlocal spent
        spent += 1
        if spent > steps:
            raise tech.KitError(f"no common-centroid placement of {counts} in a {rows} x {columns} block was found "
                                f"in {steps} search steps; the search stopped, so none is proven absent")
        if index == len(places):
            return True
        for group in range(len(counts)):
            if not left[group]:
                continue
            dx, dy = offsets[index]
            left[group] -= 1
            sums[group][0] += dx
            sums[group][1] += dy
            chosen[index] = group
            if feasible(index + 1) and visit(index + 1):
                return True
            left[group] += 1
            sums[group][0] -= dx
            sums[group][1] -= dy
        return False

    if not (feasible(0) and visit(0)):
        raise tech.KitError(f"unit counts {counts} have no common centroid in a {rows} x {columns} block")
    grid = [[None] * columns for _ in range(rows)]
    for (row, column), group in zip(places, chosen):
        grid[row][column] = group
    return grid


# ==============================================================================
# array
# ==============================================================================

def smallest_pitch(size):
    """Pitch at which a tab still keeps Magic's capm.2b reach from the next capm."""
    return tech.snap_up(size + TAB_REACH + R["bottom_plate_space"] + ENCLOSURE)


def smallest_tracked(groups=1):
    """Smallest unit over which `groups` top-plate tracks still fit."""
    track = R["via3"] + 2 * R["met4_encl_via3"]
    return tech.snap_up(2 * (TAB_REACH + R["met4_space"]) + groups * track + (groups - 1) * TRACK_GAP)


def check_request(groups, rows, columns, size, pitch, ring, dummy_net):
    if not isinstance(groups, dict) or not groups:
        raise tech.KitError("groups must map each top-plate net to its list of bit nets")
    for top, bits in groups.items():
        if not isinstance(top, str) or not top or not isinstance(bits, (list, tuple)) or not bits:
            raise tech.KitError(f"group {top!r} must name its top net and list at least one bit net")
        if any(not isinstance(bit, str) or not bit for bit in bits):
            raise tech.KitError(f"group {top}: every bit net must be a name")
    tops = list(groups)
    bits = {bit for names in groups.values() for bit in names}
    clash = set(tops) & bits
    if ring:
        clash |= {dummy_net} & (set(tops) | bits)
    if clash:
        raise tech.KitError(f"net {', '.join(sorted(clash))} is named for two kinds of terminal")
    if size < R["capm_width"] - 1e-9 or abs(tech.snap(size) - size) > 1e-9:
        raise tech.KitError(f"unit size {size} um must be at least {R['capm_width']} um and on the {tech.GRID} um grid")
    if pitch < smallest_pitch(size) - 1e-9 or abs(tech.snap(pitch) - pitch) > 1e-9:
        raise tech.KitError(f"pitch {pitch} um must be on the grid and at least {smallest_pitch(size)} um "
                            f"for {size} um units")
    lanes = (columns + 1) // 2
    if (lanes - 1) * LANE_PITCH / 2 + TAB_HEIGHT / 2 > size / 2 + 1e-9:
        raise tech.KitError(f"{columns} columns need {lanes} bit lanes, more than fit beside a {size} um unit")


def capunits(name, groups, rows, columns, size=SIZE, pitch=PITCH, ring=True, dummy_net="DUM",
             reach=TRACK_REACH, kit=tech.KIT, drawing=None, labels=True):
    """Draw a rows x columns block of equal cap_mim_m3_1 units, groups in common centroid.

    groups maps each top-plate net to the bit nets of its units, one per unit.
    A bit net named more than once puts those units in parallel. Top plates
    are joined by met4 tracks running along the columns and a met3 bus per
    group beyond them, and bottom plates leave on met2 routes under the
    plates towards the nearer side. With ring, a ring of dummy units one
    pitch outside the block has both plates on dummy_net.

    reach is how far the tracks run past the active plates. Below the
    extraction's coupling range, units of one group no longer see the same
    top-plate metal, which only parallel units can afford.
    """
    tech.check_kit(kit)
    check_request(groups, rows, columns, size, pitch, ring, dummy_net)
    if reach < 0:
        raise tech.KitError(f"track reach {reach} um must not be negative")
    tops = list(groups)
    grid = placement([len(bits) for bits in groups.values()], rows, columns)
    d = drawing or Drawing(name)
    half = size / 2
    plate = tech.snap(half + ENCLOSURE)
    lanes = (columns + 1) // 2

    def centre(row, column):
        return column * pitch, row * pitch

    def side_of(column):
        return -1 if 2 * column + 1 <= columns else 1

    def lane_y(column):
        index = column if side_of(column) < 0 else columns - 1 - column
        return tech.snap((index - (lanes - 1) / 2) * LANE_PITCH)

    # ---- units ----------------------------------------------------------------
    places = sorted((row, column) for row in range(rows) for column in range(columns))
    handed = {top: list(bits) for top, bits in groups.items()}
    units = []
    for row, column in places:
        top = tops[grid[row][column]]
        x, y = centre(row, column)
        units.append(Unit(row, column, top, handed[top].pop(0),
                          (x - half, y - half, x + half, y + half)))

    for unit in units:
        x, y = centre(unit.row, unit.column)
        side = side_of(unit.column)
        lane = y + lane_y(unit.column)
        draw_plates(d, x, y, half, plate, side, lane - TAB_HEIGHT / 2, lane + TAB_HEIGHT / 2)
        d.square("via2", x + side * (half + CUT_OFFSET + R["via2"] / 2), lane, R["via2"])

    # ---- bit routes -------------------------------------------------------------
    outer = 1 if ring else 0
    edges = {-1: tech.snap(-(outer + 0.5) * pitch), 1: tech.snap((columns - 1 + outer + 0.5) * pitch)}
    counts = {}
    for unit in units:
        counts[unit.bit] = counts.get(unit.bit, 0) + 1
    routes = {}
    for unit in units:
        x, y = centre(unit.row, unit.column)
        side = side_of(unit.column)
        lane = tech.snap(y + lane_y(unit.column))
        start = tech.snap(x + side * (half + CUT_OFFSET - R["met2_encl_via2_one"]))
        routes.setdefault(unit.bit, []).append((side, lane, start))
    bit_places = join_parallel(d, routes, counts, edges, units, pitch)

    # ---- top-plate tracks and buses --------------------------------------------
    top_places = draw_tracks(d, grid, tops, units, rows, columns, pitch, half, plate, ring, side_of, reach)

    # ---- dummy ring -------------------------------------------------------------
    dummies = []
    dummy_place = None
    if ring:
        dummies, dummy_place = draw_ring(d, rows, columns, pitch, half, plate, side_of, dummy_net)
        for box in dummies:
            d.box("mark_dummy", *box)
            d.text("mark_dummy", f"dummy {dummy_net}", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        x0 = min(unit.capm[0] for unit in units)
        y0 = min(unit.capm[1] for unit in units)
        x1 = max(unit.capm[2] for unit in units)
        y1 = max(unit.capm[3] for unit in units)
        d.box("mark_row", x0, y0, x1, y1)
        d.text("mark_row", f"array {dummy_net}", (x0 + x1) / 2, (y0 + y1) / 2)

    # ---- ports and netlist --------------------------------------------------------
    bit_order = list(dict.fromkeys(bit for bits in groups.values() for bit in bits))
    ports = tops + bit_order + ([dummy_net] if ring else [])
    pins = {**top_places, **bit_places}
    if ring:
        pins[dummy_net] = dummy_place
    for port in ports:
        metal, box = pins[port]
        d.port(port, metal, *box, label=labels)

    spice = subcircuit(name, units, len(dummies), size, ports, dummy_net)
    return CapUnits(d, size, pitch, grid, ports, spice, ring, dummy_net, units, dummies)


def draw_plates(d, x, y, half, plate, side, tab_y0, tab_y1):
    """capm, the met3 bottom plate around it and the tab on one side."""
    d.box("capm", x - half, y - half, x + half, y + half)
    d.box("met3", x - plate, y - plate, x + plate, y + plate)
    d.box("met3", x + side * plate, tab_y0, x + side * (half + TAB_REACH), tab_y1)


def join_parallel(d, routes, counts, edges, units, pitch):
    """Routes out to the array edge, and met1 straps that join units of one bit net.

    Returns the pin place of every bit net.
    """
    joined = [bit for bit in routes if counts[bit] > 1]
    offsets = {side: {} for side in edges}
    for bit in joined:
        for side in sorted({side for side, _, _ in routes[bit]}):
            offsets[side][bit] = len(offsets[side])

    half_route = ROUTE / 2
    places = {}
    straps = {}
    for bit, ends in routes.items():
        for side, lane, start in ends:
            edge = edges[side]
            if bit in offsets[side]:
                strap_x = tech.snap(edge + side * (STRAP_PITCH * (offsets[side][bit] + 1)))
                end = tech.snap(strap_x + side * (STRAP / 2 + R["met2_encl_via_one"]))
                d.box("met2", start, lane - half_route, end, lane + half_route)
                d.square("via", strap_x, lane, R["via"])
                straps.setdefault((bit, side), []).append((strap_x, lane))
            else:
                d.box("met2", start, lane - half_route, edge, lane + half_route)
                places.setdefault(bit, ("met2", (min(edge, edge - side * PIN), lane - half_route,
                                                 max(edge, edge - side * PIN), lane + half_route)))

    # straps on each side, and a line below the block for nets on both sides
    bottom = min(unit.capm[1] for unit in units) - pitch
    reach = R["via"] / 2 + R["met1_encl_via_one"]
    lines = sorted(joined, key=lambda bit: -max(offsets[side].get(bit, -1) for side in edges))
    for bit in joined:
        sides = [side for side in edges if (bit, side) in straps]
        line_y = None
        if len(sides) == 2:
            level = len(joined) - 1 - lines.index(bit)
            line_y = tech.snap(bottom - STRAP_PITCH * (level + 1))
        xs = []
        for side in sides:
            strap_x, _ = straps[(bit, side)][0]
            lanes = [lane for _, lane in straps[(bit, side)]]
            y0 = tech.snap(min(lanes) - reach)
            y1 = tech.snap(max(lanes) + reach)
            if line_y is not None:
                y0 = tech.snap(line_y - STRAP / 2)
            box = (strap_x - STRAP / 2, y0, strap_x + STRAP / 2, y1)
            d.box("met1", *box)
            places.setdefault(bit, ("met1", box))
            xs.append(strap_x)
        if line_y is not None:
            d.box("met1", min(xs), line_y - STRAP / 2, max(xs), line_y + STRAP / 2)
    return places


def snap_down(value):
    return round(math.floor(value / tech.GRID + 1e-6) * tech.GRID, 3)


def track_lanes(groups_here, size, left):
    """(group, x0, x1) of the tracks over one column, relative to its centre."""
    span = size - 2 * (TAB_REACH + R["met4_space"])
    count = len(groups_here)
    width = snap_down(min(TRACK, (span - (count - 1) * TRACK_GAP) / count))
    if width < R["via3"] + 2 * R["met4_encl_via3"] - 1e-9:
        raise tech.KitError(f"{count} top-plate tracks do not fit over a {size} um unit")
    used = count * width + (count - 1) * TRACK_GAP
    order = groups_here if left else list(reversed(groups_here))
    lanes = []
    for index, group in enumerate(order):
        x0 = tech.snap(-used / 2 + index * (width + TRACK_GAP))
        lanes.append((group, x0, tech.snap(x0 + width)))
    return lanes


def draw_tracks(d, grid, tops, units, rows, columns, pitch, half, plate, ring, side_of, reach):
    """met4 tracks along every column, via3 onto the capm of each unit, and a met3 bus per group."""
    size = 2 * half
    low = tech.snap(-plate - reach)
    high = tech.snap((rows - 1) * pitch + plate + reach)

    # buses beyond the reach and beyond Magic's capm.2b reach from the last capm
    last = (rows if ring else rows - 1) * pitch + half
    first = (-1 if ring else 0) * pitch - half
    room = R["bottom_plate_space"] + ENCLOSURE
    bus_y = {}
    for group in range(len(tops)):
        level = group // 2
        if group % 2 == 0:
            y0 = tech.snap(max(high, last + room) + level * (BUS + BUS_SPACE))
            bus_y[group] = (y0, tech.snap(y0 + BUS))
        else:
            y1 = tech.snap(min(low, first - room) - level * (BUS + BUS_SPACE))
            bus_y[group] = (tech.snap(y1 - BUS), y1)

    tracks = {group: [] for group in range(len(tops))}
    over = {}
    for column in range(columns):
        here = sorted({grid[row][column] for row in range(rows)})
        x = column * pitch
        for group, x0, x1 in track_lanes(here, size, side_of(column) < 0):
            y0, y1 = bus_y[group]
            d.box("met4", x + x0, min(low, y0), x + x1, max(high, y1))
            tracks[group].append((x + x0, x + x1))
            over[(column, group)] = (x + x0, x + x1)

    for unit in units:
        x0, x1 = over[(unit.column, tops.index(unit.top))]
        _, cy0, _, cy1 = unit.capm
        inset = R["capm_encl_via3"]
        for vx in spread(x0 + R["met4_encl_via3"], x1 - R["met4_encl_via3"], R["via3"], R["via3"] + R["via3_space"]):
            for vy in spread(cy0 + inset, cy1 - inset, R["via3"], R["via3"] + R["via3_space"]):
                d.square("via3", vx, vy, R["via3"])

    places = {}
    for group, top in enumerate(tops):
        y0, y1 = bus_y[group]
        xs = tracks[group]
        d.box("met3", min(x0 for x0, _ in xs) - R["met3_encl_via3_one"], y0,
              max(x1 for _, x1 in xs) + R["met3_encl_via3_one"], y1)
        for x0, x1 in xs:
            for vx in spread(x0 + R["met4_encl_via3"], x1 - R["met4_encl_via3"], R["via3"], R["via3"] + R["via3_space"]):
                for vy in spread(y0 + R["met3_encl_via3_one"], y1 - R["met3_encl_via3_one"], R["via3"],
                                 R["via3"] + R["via3_space"]):
                    d.square("via3", vx, vy, R["via3"])
        x0, x1 = xs[0]
        places[top] = ("met4", (x0, y0, x1, y1))
    return places


def draw_ring(d, rows, columns, pitch, half, plate, side_of, net):
    """Dummy units one pitch outside the block, both plates on net.

    Each dummy's met4 patch joins its capm and its tab. The patches of a side
    column are joined by a met4 spine, the tabs of a top or bottom row by a
    met2 line, and the corners belong to both.
    """
    sites = [(row, column) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
             if row in (-1, rows) or column in (-1, columns)]
    cut = R["via3"]
    boxes = []
    spines = {}
    lines = {}
    for row, column in sorted(sites):
        x, y = column * pitch, row * pitch
        side = side_of(column)
        draw_plates(d, x, y, half, plate, side, y - DUMMY_TAB, y + DUMMY_TAB)
        boxes.append((x - half, y - half, x + half, y + half))

        outside = x + side * (half + CUT_OFFSET + cut / 2)
        inside = x + side * (half - R["capm_encl_via3"] - cut / 2)
        via_y = y + DUMMY_VIA3_Y
        d.square("via3", outside, via_y, cut)
        d.square("via3", inside, via_y, cut)
        reach = cut / 2 + R["met4_encl_via3"]
        patch = (min(outside, inside) - reach, via_y - PATCH_HEIGHT / 2,
                 max(outside, inside) + reach, via_y + PATCH_HEIGHT / 2)
        d.box("met4", *patch)
        if column in (-1, columns):
            spines.setdefault(column, []).append(patch)
        if row in (-1, rows):
            line_y = y + DUMMY_VIA2_Y
            d.square("via2", outside, line_y, R["via2"])
            lines.setdefault(row, []).append((outside, line_y))

    for patches in spines.values():
        d.box("met4", patches[0][0], min(p[1] for p in patches), patches[0][2], max(p[3] for p in patches))
    landing = R["via2"] / 2 + R["met2_encl_via2_one"]
    for points in lines.values():
        line_y = points[0][1]
        d.box("met2", min(x for x, _ in points) - landing, line_y - ROUTE / 2,
              max(x for x, _ in points) + landing, line_y + ROUTE / 2)

    left = spines[-1]
    x0, x1 = left[0][0], left[0][2]
    place = ("met4", (x0, left[0][1], x1, left[-1][3]))
    return boxes, place


def subcircuit(name, units, dummies, size, ports, dummy_net):
    model = tech.model_name(MODEL)
    lines = []
    for top in dict.fromkeys(unit.top for unit in units):
        members = [unit for unit in units if unit.top == top]
        for index, unit in enumerate(members):
            lines.append(f"XC{top}_{index + 1} {top} {unit.bit} {model} W={size:g} L={size:g}")
    for index in range(dummies):
        lines.append(f"XCD{index + 1} {dummy_net} {dummy_net} {model} W={size:g} L={size:g}")
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"
