# ==============================================================================
# make_cases.py    layouts for the ring and dummy rule tests
# ==============================================================================
"""Write the GDS cases of tests/test_rules.py into a folder.

Run as `python3 tests/cases/rules/make_cases.py [FOLDER]`, by default into
this folder. The GDS files are generated and never committed.
"""

import random
import sys
from pathlib import Path

import klayout.db as kdb

from avel import fet as fet_module
from avel import tech
from avel.draw import Drawing
from avel.fet import fet
from avel.guardring import METAL, WIDTH, claim_ring, guardring, opening_around, outline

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
