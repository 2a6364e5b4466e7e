# ==============================================================================
# make_cases.py    layouts for the ring and dummy rule tests
# ==============================================================================
"""Write the GDS cases of tests/test_rules.py into a folder.

Run as `python3 tests/cases/rules/make_cases.py [FOLDER]`, by default into
this folder. The GDS files are generated and never committed.
"""

import random
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from avel.primitives import fet as fet_module
from avel import tech
from avel.draw import Drawing
from avel.primitives.fet import fet
from avel.primitives.guardring import METAL, WIDTH, claim_ring, guardring, opening_around, outline

R = tech.RULES
HERE = Path(__file__).resolve().parent
SEED = 7

# row of the ring and dummy cases
DEVICE = {"p": "nfet_01v8", "n": "pfet_01v8"}
W = 0.42
L = 0.15
FINGERS = 2

# edge-to-edge licon or mcon gaps on a ring side; with the 0.12 um margin to
# the side's edges the farthest tap point lies 0.4948 um and 0.5045 um away
GAP_UNDER = 0.96
GAP_OVER = 0.98

# MIM array: active block of 3 x 2 units inside a ring of 14 dummies on DUM
UNIT_W = 2.0
UNIT_H = 2.5
PITCH_X = 4.0
PITCH_Y = 4.5
COLUMNS = 3
ROWS = 2
STRAP = 0.5

# resistor row: four vertical bars in series, a dummy at each end on B
SEGMENT_W = 0.35
SEGMENT_L = 2.0
HEAD = 0.6
BAR_PITCH = 0.9
SEGMENTS = 4
BUS_Y = -1.4


# ---- editing -----------------------------------------------------------------

def index(drawing, name):
    return drawing.layout.layer(*tech.LAYERS[name])


def dbu_box(drawing, x0, y0, x1, y1):
    return kdb.DBox(x0, y0, x1, y1).to_itype(drawing.layout.dbu)


def remove(drawing, name, x0, y0, x1, y1, touching=False):
    """Delete the shapes of a layer inside a box of the top cell, or touching it."""
    box = dbu_box(drawing, x0, y0, x1, y1)
    shapes = drawing.cell.shapes(index(drawing, name))
    doomed = [shape for shape in shapes.each()
              if (shape.bbox().overlaps(box) if touching else shape.bbox().inside(box))]
    for shape in doomed:
        shapes.erase(shape)


def cut(drawing, name, x0, y0, x1, y1):
    shapes = drawing.cell.shapes(index(drawing, name))
    region = kdb.Region(shapes) - kdb.Region(dbu_box(drawing, x0, y0, x1, y1))
    shapes.clear()
    shapes.insert(region)


def move_layer(drawing, source, target):
    shapes = drawing.cell.shapes(index(drawing, source))
    drawing.cell.shapes(index(drawing, target)).insert(shapes)
    shapes.clear()


def stretch(drawing, x, dx):
    """Move every point beyond x, on the side dx points to, by dx."""
    step = round(dx / drawing.layout.dbu)
    edge = round(x / drawing.layout.dbu)

    def beyond(value):
        return value > edge if step > 0 else value < edge

    for layer in drawing.layout.layer_indexes():
        shapes = drawing.cell.shapes(layer)
        for shape in list(shapes.each()):
            if shape.is_text():
                point = shape.text.position()
                if beyond(point.x):
                    shape.transform(kdb.Trans(step, 0))
                continue
            polygon = shape.polygon
            points = [kdb.Point(point.x + step if beyond(point.x) else point.x, point.y)
                      for point in polygon.each_point_hull()]
            shapes.replace(shape, kdb.Polygon(points))


def shift(drawing, box, dx, dy):
    """Move every shape wholly inside a box."""
    area = dbu_box(drawing, *box)
    move = kdb.Trans(round(dx / drawing.layout.dbu), round(dy / drawing.layout.dbu))
    for layer in drawing.layout.layer_indexes():
        for shape in list(drawing.cell.shapes(layer).each()):
            if shape.bbox().inside(area):
                shape.transform(move)


def wipe(drawing, box, names):
    for name in names:
        remove(drawing, name, *box)


def widen_marker(drawing, layer, box, dx):
    """Move the right edge of the marker box that equals `box` by dx."""
    target = dbu_box(drawing, *box)
    shapes = drawing.cell.shapes(index(drawing, layer))
    found = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox() == target]
    assert len(found) == 1, box
    wider = kdb.Box(target.left, target.bottom, target.right + round(dx / drawing.layout.dbu), target.top)
    shapes.replace(found[0], wider)


# ---- cells -------------------------------------------------------------------

class Row:
    """A two-finger fet with end dummies, drawn flat at the origin."""

    def __init__(self, name):
        self.device = fet(name, DEVICE["p"], W, L, nf=FINGERS, dummies=True)
        self.drawing = self.device.drawing
        self.length = tech.snap(self.device.columns[-1] + fet_module.END / 2)
        self.left_cut = -R["diff_space"] / 2
        self.right_cut = tech.snap(self.length + R["diff_space"] / 2)
        self.left = (-10.0, -10.0, self.left_cut, 10.0)

    def write(self, path):
        self.drawing.write(path)


class Ringed:
    """The row in a sub-cell, inside a tap ring drawn in the top cell."""

    def __init__(self, name, kind="p", net="B", strap="B", ring=True, claim=None, first=None):
        self.drawing = Drawing(name)
        inner = Drawing(name + "_row", self.drawing.layout)
        self.device = fet(name + "_row", DEVICE[kind], W, L, nf=FINGERS, dummies=True, drawing=inner)
        self.drawing.place(inner)

        self.opening = tuple(tech.snap(value) for value in opening_around(inner))
        self.outer = outline(self.opening)
        claim_ring(self.drawing, self.outer, *(claim or (kind, net)))
        if first:
            first(self)
        if ring:
            guardring(self.drawing, self.opening, kind=kind, net=net)
        if strap:
            _, (_, y0, _, y1) = inner.ports[strap]
            x0, _, x1, _ = self.outer
            inset = (WIDTH - METAL) / 2
            self.drawing.box("met1", x0 + inset, y0, x1 - inset, y1)

    def write(self, path):
        self.drawing.write(path)

    @property
    def middle(self):
        return tech.snap((self.outer[1] + self.outer[3]) / 2)

    def left_side(self):
        x0, y0, _, y1 = self.outer
        return (x0, y0 + WIDTH, x0 + WIDTH, y1 - WIDTH)

    def rebuild_column(self, layer, gap):
        """Cuts down the left side at the usual pitch, with one gap of `gap` at mid height."""
        remove(self.drawing, layer, *self.left_side())
        x0, y0, _, y1 = self.outer
        x = x0 + WIDTH / 2
        size = R[layer]
        pitch = size + (R["licon_space"] if layer == "licon" else R["mcon_space"])
        low = y0 + WIDTH + pitch - size
        high = y1 - WIDTH - pitch + size
        y = self.middle + gap / 2 + size / 2
        while y + size / 2 <= high:
            self.drawing.square(layer, x, y, size)
            y += pitch
        y = self.middle - gap / 2 - size / 2
        while y - size / 2 >= low:
            self.drawing.square(layer, x, y, size)
            y -= pitch


# ---- ring cases --------------------------------------------------------------

def ring_p_good(path):
    Ringed("ring_p_good").write(path)


def ring_n_good(path):
    Ringed("ring_n_good", kind="n").write(path)


def ring_n_wrong_implant(path):
    cell = Ringed("ring_n_wrong_implant", kind="n")
    move_layer(cell.drawing, "nsdm", "psdm")
    cell.write(path)


def ring_p_claimed_n(path):
    Ringed("ring_p_claimed_n", claim=("n", "B")).write(path)


def ring_p_in_nwell(path):
    cell = Ringed("ring_p_in_nwell")
    cell.drawing.box("nwell", *(value + delta for value, delta in zip(cell.outer, (-0.2, -0.2, 0.2, 0.2))))
    cell.write(path)


def ring_gap(path):
    cell = Ringed("ring_gap")
    _, _, x1, _ = cell.outer
    band = (x1 - WIDTH - 0.05, cell.middle - 0.05, x1 + 0.05, cell.middle + 0.05)
    for name in ("licon", "mcon"):
        remove(cell.drawing, name, *band, touching=True)
    for name in ("tap", "li", "met1"):
        cut(cell.drawing, name, *band)
    cell.write(path)


def ring_none(path):
    Ringed("ring_none", ring=False, strap=None).write(path)


def ring_licon_side_bare(path):
    cell = Ringed("ring_licon_side_bare")
    remove(cell.drawing, "licon", *cell.left_side())
    cell.write(path)


def ring_mcon_side_bare(path):
    cell = Ringed("ring_mcon_side_bare")
    remove(cell.drawing, "mcon", *cell.left_side())
    cell.write(path)


def contact_gap(layer, gap):
    def build(path):
        cell = Ringed(path.stem)
        cell.rebuild_column(layer, gap)
        cell.write(path)
    return build


def ring_wrong_net(path):
    Ringed("ring_wrong_net", strap="S").write(path)


def ring_unknown_net(path):
    Ringed("ring_unknown_net", claim=("p", "VSS")).write(path)


def ring_floating(path):
    Ringed("ring_floating", strap=None).write(path)


def ring_diffusion_across(path):
    cell = Ringed("ring_diffusion_across")
    x0, _, _, _ = cell.outer
    cell.drawing.box("diff", x0 + 0.1, cell.middle - 0.2, x0 + 0.6, cell.middle + 0.2)
    cell.write(path)


def extra_tap(corner, first):
    """A loose tap square in a corner of the opening, drawn before or after the ring."""
    def build(path):
        def draw(cell):
            x0, y0, x1, y1 = cell.opening
            size = 0.41
            if corner == "low":
                cell.drawing.box("tap", x0 + 0.1, y0 + 0.1, x0 + 0.1 + size, y0 + 0.1 + size)
            else:
                cell.drawing.box("tap", x1 - 0.1 - size, y1 - 0.1 - size, x1 - 0.1, y1 - 0.1)
        cell = Ringed(path.stem, first=draw if first else None)
        if not first:
            draw(cell)
        cell.write(path)
    return build


def labels_split(first):
    """A second B label on the S bus, at its left end before the row is placed or its right end after."""
    def build(path):
        drawing = Drawing(path.stem)
        inner = Drawing(path.stem + "_row", drawing.layout)
        device = fet(path.stem + "_row", DEVICE["p"], W, L, nf=FINGERS, dummies=True, drawing=inner)
        _, (x0, y0, x1, y1) = device.drawing.ports["S"]
        if not first:
            drawing.place(inner)
        drawing.text("met1_label", "B", x0 + 0.1 if first else x1 - 0.1, (y0 + y1) / 2)
        if first:
            drawing.place(inner)
        drawing.write(path)
    return build


# ---- dummy and row cases -----------------------------------------------------

def plain_fet(path):
    fet("plain_fet", DEVICE["p"], W, L, nf=FINGERS).drawing.write(path)


def row_good(path):
    Row("row_good").write(path)


def dummy_missing(path):
    row = Row("dummy_missing")
    remove(row.drawing, "diff", *row.left)
    row.write(path)


def row_no_left_dummy(path):
    row = Row("row_no_left_dummy")
    wipe(row.drawing, row.left, ["diff", "poly", "licon", "li", "mcon", "mark_dummy"])
    row.write(path)


def dummy_floating_gate(path):
    row = Row("dummy_floating_gate")
    remove(row.drawing, "licon", row.left[0], W, row.left_cut, 10.0)
    row.write(path)


def dummy_floating_diffusion(path):
    row = Row("dummy_floating_diffusion")
    x0 = row.device.dummy_gates[0][0] - fet_module.END
    remove(row.drawing, "licon", x0, 0, x0 + fet_module.END, W)
    row.write(path)


def dummy_no_gate(path):
    row = Row("dummy_no_gate")
    remove(row.drawing, "poly", *row.left)
    row.write(path)


def dummy_away(dx):
    def build(path):
        row = Row(path.stem)
        stretch(row.drawing, row.left_cut, -dx)
        row.write(path)
    return build


def dummy_off_level(path):
    row = Row("dummy_off_level")
    shift(row.drawing, (row.left[0], -0.001, row.left_cut, W + 0.001), 0, tech.GRID)
    row.write(path)


def row_decoy(side):
    """A bare island under a dummy marker, nearer the row than the true dummy moved out to 1.0 um."""
    def build(path):
        row = Row(path.stem)
        reach = tech.snap(1.0 - R["diff_space"])
        if side == "left":
            stretch(row.drawing, row.left_cut, -reach)
            box = (-0.5, 0.0, -0.3, W)
        else:
            stretch(row.drawing, row.right_cut, reach)
            box = (row.length + 0.3, 0.0, row.length + 0.5, W)
        row.drawing.box("diff", *box)
        row.drawing.box("mark_dummy", *box)
        row.drawing.text("mark_dummy", "dummy B", (box[0] + box[2]) / 2, W / 2)
        row.write(path)
    return build


# ---- MIM arrays --------------------------------------------------------------

class Array:
    """Active MIM units on a grid inside a ring of dummy units, drawn flat.

    Grid positions run from -1 to COLUMNS in x and -1 to ROWS in y, the
    active block filling 0 .. COLUMNS - 1 and 0 .. ROWS - 1. A change moves
    and resizes the capm of one position by (dx, dy, dw, dh) um.
    """

    def __init__(self, name, columns=COLUMNS, rows=ROWS, changes=None, skip=(), unclaimed=()):
        self.drawing = Drawing(name)
        self.columns = columns
        self.rows = rows
        changes = changes or {}
        ring = [(i, j) for j in range(-1, rows + 1) for i in range(-1, columns + 1)
                if i in (-1, columns) or j in (-1, rows)]

        # active units, their bottom plates on A1, A2 ..., top plates joined on T
        actives = []
        for j in range(rows):
            for i in range(columns):
                if (i, j) in skip:
                    continue
                box = self.unit(i, j, *changes.get((i, j), (0, 0, 0, 0)))
                actives.append(box)
                self.drawing.text("met3_label", f"A{len(actives)}", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        block = (min(box[0] for box in actives), min(box[1] for box in actives),
                 max(box[2] for box in actives), max(box[3] for box in actives))
        self.block = block
        self.drawing.box("met4", *block)
        self.drawing.text("met4_label", "T", (block[0] + block[2]) / 2, (block[1] + block[3]) / 2)
        self.drawing.box("mark_row", *block)
        self.drawing.text("mark_row", "array DUM", (block[0] + block[2]) / 2, (block[1] + block[3]) / 2)

        # ring dummies and the met3 and met4 straps that join them
        for i, j in ring:
            if (i, j) in skip:
                continue
            box = self.unit(i, j, *changes.get((i, j), (0, 0, 0, 0)))
            if (i, j) not in unclaimed:
                self.drawing.box("mark_dummy", *box)
                self.drawing.text("mark_dummy", "dummy DUM", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        for first, second in zip(ring, ring[1:]):
            if second[1] == first[1] and second[0] == first[0] + 1 and first[1] in (-1, rows):
                self.strap(first, second)
        for i in (-1, columns):
            for j in range(-1, rows):
                self.strap((i, j), (i, j + 1))

        # one via3 off the capm ties the bottom plates to the top plates
        x = -PITCH_X + UNIT_W + (PITCH_X - UNIT_W) / 2
        self.drawing.square("via3", x, -PITCH_Y + UNIT_H / 2, R["via3"])
        self.drawing.text("met4_label", "DUM", -PITCH_X + UNIT_W / 2, -PITCH_Y + UNIT_H / 2)

    def corner(self, i, j):
        return i * PITCH_X, j * PITCH_Y

    def box(self, i, j):
        x, y = self.corner(i, j)
        return x, y, x + UNIT_W, y + UNIT_H

    def unit(self, i, j, dx=0.0, dy=0.0, dw=0.0, dh=0.0):
        x, y = self.corner(i, j)
        box = (x + dx, y + dy, x + dx + UNIT_W + dw, y + dy + UNIT_H + dh)
        margin = R["met3_encl_capm"]
        self.drawing.box("capm", *box)
        self.drawing.box("met3", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
        self.drawing.square("via3", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, R["via3"])
        self.drawing.box("met4", *box)
        return box

    def strap(self, first, second):
        """met3 and met4 from the centre of one position to the next."""
        x0, y0 = self.corner(*first)
        x1, y1 = self.corner(*second)
        x0, y0, x1, y1 = x0 + UNIT_W / 2, y0 + UNIT_H / 2, x1 + UNIT_W / 2, y1 + UNIT_H / 2
        if y0 == y1:
            box = (x0, y0 - STRAP / 2, x1, y0 + STRAP / 2)
        else:
            box = (x0 - STRAP / 2, y0, x0 + STRAP / 2, y1)
        self.drawing.box("met3", *box)
        self.drawing.box("met4", *box)

    def gaps_beside(self, i, j):
        """The spaces between the capm of a bottom ring position and its neighbours."""
        x, y = self.corner(i, j)
        return [(x - PITCH_X + UNIT_W + 0.05, y, x - 0.05, y + UNIT_H),
                (x + UNIT_W + 0.05, y, x + PITCH_X - 0.05, y + UNIT_H)]

    def write(self, path):
        self.drawing.write(path)


def array(**options):
    def build(path):
        Array(path.stem, **options).write(path)
    return build


def mim_plate_wrong_net(plate):
    """The dummy under the middle column, cut from the ring on one plate and bridged to its active neighbour."""
    def build(path):
        cell = Array(path.stem)
        layer = "met4" if plate == "top" else "met3"
        for gap in cell.gaps_beside(1, -1):
            x0, y0, x1, y1 = gap
            if layer == "met3":
                x0, x1 = x0 + R["met3_encl_capm"], x1 - R["met3_encl_capm"]
            cut(cell.drawing, layer, x0, y0, x1, y1)
        x, _ = cell.corner(1, 0)
        margin = 0 if layer == "met4" else R["met3_encl_capm"]
        cell.drawing.box(layer, x + 0.5, -PITCH_Y + UNIT_H + margin, x + 1.5, -margin)
        cell.write(path)
    return build


def mim_dummy_no_via(path):
    cell = Array(path.stem)
    x, y = cell.corner(-1, 1)
    remove(cell.drawing, "via3", x, y, x + UNIT_W, y + UNIT_H)
    cell.write(path)


def mim_dummy_no_bottom(path):
    cell = Array(path.stem)
    x0, y0, x1, y1 = cell.box(COLUMNS, ROWS)
    margin = R["met3_encl_capm"]
    cut(cell.drawing, "met3", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    cell.write(path)


def mim_dummy_notched(path):
    cell = Array(path.stem)
    x0, y0, _, _ = cell.box(-1, ROWS)
    cut(cell.drawing, "capm", x0, y0, x0 + 0.3, y0 + 0.3)
    cell.write(path)


def mim_dummy_split(path):
    cell = Array(path.stem)
    x0, y0, x1, y1 = cell.box(COLUMNS, -1)
    cut(cell.drawing, "capm", x0, y0 + 0.3, x1, y0 + 0.6)
    cell.write(path)


def mim_marker_two_kinds(path):
    cell = Array(path.stem)
    x, y = cell.corner(-1, -1)
    cell.drawing.box("diff", x + 0.5, y + 0.5, x + 1.0, y + 1.0)
    cell.write(path)


def mim_row_word(path):
    cell = Array(path.stem)
    remove(cell.drawing, "mark_row", -1.0, -1.0, COLUMNS * PITCH_X, ROWS * PITCH_Y)
    cell.drawing.box("mark_row", 0, 0, (COLUMNS - 1) * PITCH_X + UNIT_W, (ROWS - 1) * PITCH_Y + UNIT_H)
    cell.drawing.text("mark_row", "row DUM", UNIT_W / 2, UNIT_H / 2)
    cell.write(path)


def mim_marker_garbled(path):
    cell = Array(path.stem)
    remove(cell.drawing, "mark_row", -1.0, -1.0, COLUMNS * PITCH_X, ROWS * PITCH_Y)
    cell.drawing.box("mark_row", 0, 0, (COLUMNS - 1) * PITCH_X + UNIT_W, (ROWS - 1) * PITCH_Y + UNIT_H)
    cell.drawing.text("mark_row", "array DUM T", UNIT_W / 2, UNIT_H / 2)
    cell.write(path)


# ---- resistor rows -----------------------------------------------------------

@dataclass
class Segment:
    """One dummy bar beside the row: its side, body gap to the row and changes."""

    side: str
    gap: float = tech.snap(BAR_PITCH - SEGMENT_W)
    dy: float = 0.0
    dl: float = 0.0
    dw: float = 0.0
    fault: str = ""
    claimed: bool = True


class Ladder:
    """Resistor bars of poly under poly_rs joined in series on li, with dummies on B, drawn flat."""

    def __init__(self, name, dummies=None, longer=None):
        self.drawing = Drawing(name)
        if dummies is None:
            dummies = [Segment("left"), Segment("right")]
        longer = longer or {}

        # active bars in series, a tap label on every joint
        heads = []
        for index in range(SEGMENTS):
            heads.append(self.bar(index * BAR_PITCH, 0.0, SEGMENT_L + longer.get(index, 0.0), SEGMENT_W))
        self.drawing.text("li_label", "T0", *centre(heads[0][0]))
        for index in range(SEGMENTS - 1):
            end = 1 if index % 2 == 0 else 0
            first, second = heads[index][end], heads[index + 1][end]
            joint = (first[0], first[1], second[2], second[3])
            self.drawing.box("li", *joint)
            self.drawing.text("li_label", f"T{index + 1}", *centre(joint))
        last = heads[-1][1 if SEGMENTS % 2 == 0 else 0]
        self.drawing.text("li_label", f"T{SEGMENTS}", *centre(last))
        self.row = (0.0, 0.0, (SEGMENTS - 1) * BAR_PITCH + SEGMENT_W, SEGMENT_L + max(longer.values(), default=0.0))
        self.drawing.box("mark_row", *self.row)
        self.drawing.text("mark_row", "row B", *centre(self.row))
        self.first_top = heads[0][1]

        # dummies, each head to met1 over the bar and the bottom head down to the B bus
        self.bodies = []
        xs = []
        for dummy in dummies:
            width = SEGMENT_W + dummy.dw
            if dummy.side == "left":
                x = -dummy.gap - width
            else:
                x = self.row[2] + dummy.gap
            xs += [x, x + width]
            bottom, top = self.bar(x, dummy.dy, SEGMENT_L + dummy.dl, width, fault=dummy.fault)
            for head in (bottom, top):
                if dummy.fault == "top_net" and head is top:
                    continue
                self.drawing.square("mcon", *centre(head), R["mcon"])
            self.drawing.box("met1", x, bottom[1], x + width, top[3])
            self.drawing.box("li", bottom[0], BUS_Y, bottom[2], bottom[3])
            if dummy.fault == "top_net":
                self.drawing.box("li", top[0], top[1], self.first_top[2], top[3])
            body = (x, dummy.dy, x + width, dummy.dy + SEGMENT_L + dummy.dl)
            self.bodies.append(body)
            if dummy.claimed:
                self.drawing.box("mark_dummy", *body)
                self.drawing.text("mark_dummy", "dummy B", *centre(body))
        if xs:
            self.drawing.box("li", min(xs), BUS_Y, max(xs), BUS_Y + 0.3)
            self.drawing.text("li_label", "B", min(xs) + 0.1, BUS_Y + 0.15)
        outline = self.drawing.bbox()
        self.drawing.box("urpm", outline.left - 0.2, -0.4, outline.right + 0.2, SEGMENT_L + 0.4)

    def bar(self, x, y, length, width, fault=""):
        """One bar with a contacted head at each end; returns the li of the heads."""
        self.drawing.box("poly", x, y - HEAD, x + width, y + length + (0 if fault == "no_top_head" else HEAD))
        self.drawing.box("poly_rs", x, y, x + width, y + length)
        heads = []
        for y0, y1 in ((y - HEAD, y), (y + length, y + length + HEAD)):
            if not (fault == "bottom_floating" and y0 < y):
                inset = (width - R["licon"] - 0.02) / 2
                self.drawing.box("licon", x + inset, y0 + 0.1, x + width - inset, y1 - 0.1)
            li = (x, y0 + 0.05, x + width, y1 - 0.05)
            self.drawing.box("li", *li)
            heads.append(li)
        return heads

    def write(self, path):
        self.drawing.write(path)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def ladder(*dummies, rotate=False, longer=None):
    def build(path):
        cell = Ladder(path.stem, list(dummies), longer)
        if rotate:
            cell.drawing.cell.transform(kdb.Trans(kdb.Trans.R90))
        cell.write(path)
    return build


def widened(make, layer, box_of, dx):
    """A good cell with one marker box wider than what it covers by dx."""
    def build(path):
        cell = make(path.stem)
        widen_marker(cell.drawing, layer, box_of(cell), dx)
        cell.write(path)
    return build


def ladder_with(extra):
    """The good row with one more shape drawn over it."""
    def build(path):
        cell = Ladder(path.stem)
        extra(cell)
        cell.write(path)
    return build


def dummy_over_nothing(cell):
    cell.drawing.box("mark_dummy", 0.0, 4.0, 0.35, 6.0)
    cell.drawing.text("mark_dummy", "dummy B", 0.175, 5.0)


def row_over_nothing(cell):
    cell.drawing.box("mark_row", 0.0, 4.0, 3.0, 6.0)
    cell.drawing.text("mark_row", "row B", 1.5, 5.0)


def diffusion_under_dummy(cell):
    x = -BAR_PITCH
    cell.drawing.box("diff", x - 0.2, 0.5, x + 0.2, 1.0)


def marker_over_two_bodies(cell):
    cell.drawing.box("mark_dummy", -BAR_PITCH, 0.0, SEGMENT_W, SEGMENT_L)
    cell.drawing.text("mark_dummy", "dummy B", -0.3, 1.0)


def diffusion_under_row(cell):
    cell.drawing.box("diff", BAR_PITCH + SEGMENT_W + 0.1, 0.5, 2 * BAR_PITCH - 0.1, 1.0)


def array_word_over_row(cell):
    remove(cell.drawing, "mark_row", *cell.row)
    cell.drawing.box("mark_row", *cell.row)
    cell.drawing.text("mark_row", "array B", *centre(cell.row))


def dummy_text_garbled(cell):
    box = (-BAR_PITCH, 0.0, -BAR_PITCH + SEGMENT_W, SEGMENT_L)
    remove(cell.drawing, "mark_dummy", *box)
    cell.drawing.box("mark_dummy", *box)
    cell.drawing.text("mark_dummy", "dummy", *centre(box))


# ---- marker faults -----------------------------------------------------------

def marker_bad_kind(path):
    Ringed("marker_bad_kind", claim=("x", "B")).write(path)


def marker_two_texts(path):
    row = Row("marker_two_texts")
    row.drawing.text("mark_dummy", "dummy S", row.device.dummy_gates[0][0], W / 2)
    row.write(path)


def marker_no_text(path):
    row = Row("marker_no_text")
    remove(row.drawing, "mark_dummy", *row.left)
    row.drawing.box("mark_dummy", row.device.dummy_gates[0][0] - fet_module.END, 0, -R["diff_space"], W)
    row.write(path)


def marker_stray_text(path):
    row = Row("marker_stray_text")
    row.drawing.text("mark_row", "row B", row.length / 2, -2.0)
    row.write(path)


def marker_short(path):
    row = Row("marker_short")
    remove(row.drawing, "mark_row", 0, 0, row.length, W)
    row.drawing.box("mark_row", 0, 0, row.length, W)
    row.drawing.text("mark_row", "row", row.length / 2, W / 2)
    row.write(path)


def marker_not_box(path):
    row = Row("marker_not_box")
    row.drawing.polygon("mark_ring", [(-3, -3), (6, -3), (6, 0), (0, 0), (0, 4), (-3, 4)])
    row.drawing.text("mark_ring", "ring p B", -2, -2)
    row.write(path)


# ---- file faults -------------------------------------------------------------

def garbled_random(path):
    path.write_bytes(random.Random(SEED).randbytes(4096))


def garbled_after_header(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(SEED).randbytes(4096))


def garbled_truncated(path):
    whole = path.with_name(path.stem + "_whole.gds")
    Ringed("garbled_truncated").write(whole)
    data = whole.read_bytes()
    whole.unlink()
    path.write_bytes(data[: len(data) // 2])


def no_cell(path):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    layout.write(str(path))


def two_tops(path):
    first = Row("two_tops_a").drawing
    Drawing("two_tops_b", first.layout).box("diff", 0, 0, 1, 1)
    first.write(path)


CASES = {
    "ring_p_good": ring_p_good,
    "ring_n_good": ring_n_good,
    "ring_n_wrong_implant": ring_n_wrong_implant,
    "ring_p_claimed_n": ring_p_claimed_n,
    "ring_p_in_nwell": ring_p_in_nwell,
    "ring_gap": ring_gap,
    "ring_none": ring_none,
    "ring_licon_side_bare": ring_licon_side_bare,
    "ring_mcon_side_bare": ring_mcon_side_bare,
    "ring_licon_gap_under": contact_gap("licon", GAP_UNDER),
    "ring_licon_gap_over": contact_gap("licon", GAP_OVER),
    "ring_mcon_gap_under": contact_gap("mcon", GAP_UNDER),
    "ring_mcon_gap_over": contact_gap("mcon", GAP_OVER),
    "ring_wrong_net": ring_wrong_net,
    "ring_unknown_net": ring_unknown_net,
    "ring_floating": ring_floating,
    "ring_diffusion_across": ring_diffusion_across,
    "ring_extra_tap_low_first": extra_tap("low", True),
    "ring_extra_tap_high_last": extra_tap("high", False),
    "labels_split_first": labels_split(True),
    "labels_split_last": labels_split(False),
    "plain_fet": plain_fet,
    "row_good": row_good,
    "dummy_missing": dummy_missing,
    "row_no_left_dummy": row_no_left_dummy,
    "dummy_floating_gate": dummy_floating_gate,
    "dummy_floating_diffusion": dummy_floating_diffusion,
    "dummy_no_gate": dummy_no_gate,
    "row_dummy_at_reach": dummy_away(tech.snap(1.0 - R["diff_space"])),
    "row_dummy_past_reach": dummy_away(tech.snap(1.0 - R["diff_space"] + tech.GRID)),
    "dummy_off_level": dummy_off_level,
    "row_decoy_left": row_decoy("left"),
    "row_decoy_right": row_decoy("right"),
    "mim_good": array(),
    "mim_missing_edge": array(skip={(1, ROWS)}),
    "mim_missing_corner": array(skip={(COLUMNS, ROWS)}),
    "mim_unclaimed": array(unclaimed={(-1, 0)}),
    "mim_top_wrong_net": mim_plate_wrong_net("top"),
    "mim_bottom_wrong_net": mim_plate_wrong_net("bottom"),
    "mim_dummy_no_via": mim_dummy_no_via,
    "mim_ring_wider": array(changes={(COLUMNS, 0): (0, 0, tech.GRID, 0)}),
    "mim_ring_shorter": array(changes={(-1, -1): (0, 0, 0, -tech.GRID)}),
    "mim_ring_off_right": array(changes={(COLUMNS, 1): (tech.GRID, 0, 0, 0)}),
    "mim_ring_off_down": array(changes={(0, -1): (0, -tech.GRID, 0, 0)}),
    "mim_active_off_pitch": array(changes={(1, 0): (tech.GRID, 0, 0, 0), (1, 1): (tech.GRID, 0, 0, 0)}),
    "mim_active_two_sizes": array(changes={(2, 1): (0, 0, tech.GRID, 0)}),
    "mim_active_hole": array(skip={(1, 1)}),
    "mim_one_column": array(columns=1),
    "mim_dummy_no_bottom": mim_dummy_no_bottom,
    "mim_dummy_notched": mim_dummy_notched,
    "mim_dummy_split": mim_dummy_split,
    "mim_marker_two_kinds": mim_marker_two_kinds,
    "mim_row_word": mim_row_word,
    "mim_marker_garbled": mim_marker_garbled,
    "mim_dummy_marker_at_tolerance": widened(Array, "mark_dummy", lambda cell: cell.box(-1, 0), tech.GRID),
    "mim_dummy_marker_past_tolerance": widened(Array, "mark_dummy", lambda cell: cell.box(-1, 0), 2 * tech.GRID),
    "mim_array_marker_at_tolerance": widened(Array, "mark_row", lambda cell: cell.block, tech.GRID),
    "mim_array_marker_past_tolerance": widened(Array, "mark_row", lambda cell: cell.block, 2 * tech.GRID),
    "res_good": ladder(Segment("left"), Segment("right")),
    "res_no_left_dummy": ladder(Segment("right")),
    "res_no_right_dummy": ladder(Segment("left")),
    "res_top_head_wrong_net": ladder(Segment("left", fault="top_net"), Segment("right")),
    "res_bottom_head_floating": ladder(Segment("left"), Segment("right", fault="bottom_floating")),
    "res_at_reach": ladder(Segment("left", gap=1.0), Segment("right", gap=1.0)),
    "res_left_past_reach": ladder(Segment("left", gap=1.0 + tech.GRID), Segment("right")),
    "res_right_past_reach": ladder(Segment("left"), Segment("right", gap=1.0 + tech.GRID)),
    "res_left_shorter": ladder(Segment("left", dl=-tech.GRID), Segment("right")),
    "res_right_longer": ladder(Segment("left"), Segment("right", dl=tech.GRID)),
    "res_left_wider": ladder(Segment("left", dw=tech.GRID), Segment("right")),
    "res_left_low": ladder(Segment("left", dy=-tech.GRID), Segment("right")),
    "res_right_high": ladder(Segment("left"), Segment("right", dy=tech.GRID)),
    "res_square_dummy": ladder(Segment("left", dl=SEGMENT_W - SEGMENT_L), Segment("right")),
    "res_no_top_head": ladder(Segment("left"), Segment("right", fault="no_top_head")),
    "res_segments_two_sizes": ladder(Segment("left"), Segment("right"), longer={2: tech.GRID}),
    "res_marker_two_bodies": ladder_with(marker_over_two_bodies),
    "res_row_two_kinds": ladder_with(diffusion_under_row),
    "res_unclaimed": ladder(Segment("left", claimed=False), Segment("right")),
    "res_bad_nearer_left": ladder(Segment("left", gap=0.3, fault="bottom_floating"), Segment("left", gap=0.9),
                                  Segment("right")),
    "res_bad_farther_right": ladder(Segment("left"), Segment("right", gap=0.3),
                                    Segment("right", gap=0.9, fault="bottom_floating")),
    "res_nearest_short": ladder(Segment("left", gap=0.3, dl=-tech.GRID),
                                Segment("left", gap=0.9, fault="bottom_floating"), Segment("right")),
    "res_nearest_failing": ladder(Segment("left", gap=0.3, fault="bottom_floating"),
                                  Segment("left", gap=0.9, dl=-tech.GRID), Segment("right")),
    "res_rotated_good": ladder(Segment("left"), Segment("right"), rotate=True),
    "res_rotated_no_left_dummy": ladder(Segment("right"), rotate=True),
    "res_rotated_past_reach": ladder(Segment("left"), Segment("right", gap=1.0 + tech.GRID), rotate=True),
    "res_dummy_marker_at_tolerance": widened(Ladder, "mark_dummy", lambda cell: cell.bodies[0], tech.GRID),
    "res_dummy_marker_past_tolerance": widened(Ladder, "mark_dummy", lambda cell: cell.bodies[0], 2 * tech.GRID),
    "res_row_marker_at_tolerance": widened(Ladder, "mark_row", lambda cell: cell.row, tech.GRID),
    "res_row_marker_past_tolerance": widened(Ladder, "mark_row", lambda cell: cell.row, 2 * tech.GRID),
    "res_dummy_over_nothing": ladder_with(dummy_over_nothing),
    "res_row_over_nothing": ladder_with(row_over_nothing),
    "res_marker_two_kinds": ladder_with(diffusion_under_dummy),
    "res_array_word": ladder_with(array_word_over_row),
    "res_marker_garbled": ladder_with(dummy_text_garbled),
    "marker_bad_kind": marker_bad_kind,
    "marker_two_texts": marker_two_texts,
    "marker_no_text": marker_no_text,
    "marker_stray_text": marker_stray_text,
    "marker_short": marker_short,
    "marker_not_box": marker_not_box,
    "garbled_random": garbled_random,
    "garbled_after_header": garbled_after_header,
    "garbled_truncated": garbled_truncated,
    "no_cell": no_cell,
    "two_tops": two_tops,
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, build in CASES.items():
        path = folder / f"{name}.gds"
        build(path)
        paths[name] = path
    return paths


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    for path in write(out).values():
        print(path)
