# ==============================================================================
# rules.py    prove the guard-ring and dummy claims of layouts
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from avel import tech
from avel.draw import read_gds

CONTACT_REACH = 0.5               # um from any ring tap or li to a live contact
DUMMY_REACH = 1.0                 # um from a row end to its dummy
CIRCLE_POINTS = 128

# marker layer, first words it takes, words after the first
MARKERS = [
    ("mark_ring",  ("ring",),          2),
    ("mark_dummy", ("dummy",),         1),
    ("mark_row",   ("row", "array"),   1),
]
RING_KINDS = {"p": ("psdm", "nsdm"), "n": ("nsdm", "psdm")}

# device kinds a dummy or row marker can lie over: kind, region, name in reasons
KINDS = [
    ("mos",      "diff",  "diffusion"),
    ("mim",      "capm",  "capm"),
    ("resistor", "body",  "resistor body"),
]
ROW_WORDS = {"mos": "row", "mim": "array", "resistor": "row"}

# drawn layers read for nets
DRAWN = ["diff", "tap", "poly", "poly_rs", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
         "capm", "met4"]
CONDUCTORS = ["sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
              "capm_via", "capm", "met4"]
JOINS = [
    ("sd",       "licon"),
    ("tap",      "licon"),
    ("poly",     "licon"),
    ("licon",    "li"),
    ("li",       "mcon"),
    ("mcon",     "met1"),
    ("met1",     "via"),
    ("via",      "met2"),
    ("met2",     "via2"),
    ("via2",     "met3"),
    ("met3",     "via3"),
    ("via3",     "met4"),
    ("capm",     "capm_via"),
    ("capm_via", "met4"),
]


class RulesError(Exception):
    """A file or marker the checks cannot run on."""


@dataclass
class Claim:
    word: str
    net: str
    box: kdb.Box
    text: str
    at: str
    kind: str = ""
    reasons: list = field(default_factory=list)
    device: str = ""
    matched: kdb.Box = None

    @property
    def passed(self):
        return not self.reasons


# ---- reading -----------------------------------------------------------------

def read_top(path):
    """Flattened top cell of a GDS file, in a layout of its own."""
    layout = read_gds(path, RulesError)
    tops = list(layout.top_cells())
    if not tops:
        raise RulesError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{path}: has {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    top.flatten(True)
    return layout, top


def parse(firsts, count, string, where):
    words = string.split()
    if not words or words[0] not in firsts or len(words) != count + 1:
        forms = ["ring p|n NET" if word == "ring" else f"{word} NET" for word in firsts]
        raise RulesError(f"marker text '{string}' {where} is not " + " or ".join(f"'{form}'" for form in forms))
    if words[0] == "ring" and words[1] not in RING_KINDS:
        raise RulesError(f"marker text '{string}' {where} names ring kind '{words[1]}', not p or n")
    return words


def read_claims(layout, top):
    """Claims of the marker layers, one text to each marker box."""
    dbu = layout.dbu
    claims = []
    for layer, firsts, count in MARKERS:
        index = layout.find_layer(*tech.LAYERS[layer])
        if index is None:
            continue
        boxes, texts = [], []
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append(shape.text)
                continue
            if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                raise RulesError(f"{layer} holds a shape that is neither a box nor a text")
            polygon = shape.polygon
            if not polygon.is_box() or polygon.area() == 0:
                raise RulesError(f"{layer} shape {place(polygon.bbox(), dbu)} is not a rectangle")
            boxes.append(polygon.bbox())

        # a text belongs to the smallest box holding it, so nested rings keep their own
        owned = [[] for _ in boxes]
        for text in texts:
            point = text.position()
            where = f"at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) on {layer}"
            holders = sorted((boxes[i].area(), i) for i, box in enumerate(boxes) if box.contains(point))
            if not holders:
                raise RulesError(f"marker text '{text.string}' {where} lies in no marker box")
            if len(holders) > 1 and holders[0][0] == holders[1][0]:
                raise RulesError(f"marker text '{text.string}' {where} lies in two marker boxes of one size")
            owned[holders[0][1]].append(text)

        for box, found in zip(boxes, owned):
            where = f"{place(box, dbu)} on {layer}"
            if len(found) != 1:
                words = ", ".join(f"'{text.string}'" for text in found)
                raise RulesError(f"marker box {where} holds {len(found)} texts{' (' + words + ')' if found else ''}, "
                                 "expected one")
            words = parse(firsts, count, found[0].string, where)
            claim = Claim(words[0], words[-1], box, " ".join(words), place(box, dbu))
            if claim.word == "ring":
                claim.kind = words[1]
            claims.append(claim)

    order = {word: rank for rank, (_, firsts, _) in enumerate(MARKERS) for word in firsts}
    claims.sort(key=lambda claim: (order[claim.word], claim.box.bottom, claim.box.left, claim.text))
    return claims


# ---- geometry ----------------------------------------------------------------

def place(box, dbu):
    return f"at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


def span(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def size(box, dbu):
    return f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um"


def listing(sizes, dbu):
    return ", ".join(f"{width * dbu:.3f} x {height * dbu:.3f}" for width, height in sizes)


def kind_names(kinds):
    names = {kind: name for kind, _, name in KINDS}
    return " and ".join(names[kind] for kind in kinds)


def ends(box):
    """The two ends of a bar, each with a strip one unit deep just beyond it."""
    if box.height() > box.width():
        return [("bottom", kdb.Box(box.left, box.bottom - 1, box.right, box.bottom)),
                ("top", kdb.Box(box.left, box.top, box.right, box.top + 1))]
    return [("left", kdb.Box(box.left - 1, box.bottom, box.left, box.top)),
            ("right", kdb.Box(box.right, box.bottom, box.right + 1, box.top))]


def plural(count, word):
    return word if count == 1 else word + "s"


def same_box(first, second, tolerance):
    return (abs(first.left - second.left) <= tolerance and abs(first.bottom - second.bottom) <= tolerance
            and abs(first.right - second.right) <= tolerance and abs(first.top - second.top) <= tolerance)


def disc(radius):
    """Polygon inside the circle of `radius` dbu, its vertices pulled in by a unit.

    The polygon lies wholly inside the circle, so a point it covers is never
    farther than the radius, and a point under the radius by less than two dbu
    can be reported as over it.
    """
    reach = radius - 1
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(kdb.Point(round(reach * math.cos(angle)), round(reach * math.sin(angle))))
    return kdb.Polygon(points)


def inner_point(polygon):
    """A point inside a polygon, away from its edges."""
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        if piece.area() > 0:
            x = sum(point.x for point in points) // len(points)
            y = sum(point.y for point in points) // len(points)
            return kdb.Point(x, y)
    raise RulesError("a polygon of no area was given to the net lookup")


# ---- one cell ----------------------------------------------------------------

class Cell:
    """Layers, nets and labels of one flattened cell."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.grid = round(tech.GRID / layout.dbu)
        self.regions = {}
        self.labels = {}
        self.extract()

    def region(self, name):
        if name not in self.regions:
            if name == "body":
                shapes = self.region("poly") & self.region("poly_rs")
            elif name == "poly_conductor":
                shapes = self.region("poly") - self.region("poly_rs")
            else:
                index = self.layout.find_layer(*tech.LAYERS[name])
                shapes = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()
        return self.regions[name]

    def kinds_under(self, box):
        marker = kdb.Region(box)
        return [kind for kind, region, _ in KINDS if not self.region(region).overlapping(marker).is_empty()]

    def um(self, value):
        return round(value / self.dbu)

    # ---- connectivity --------------------------------------------------------

    def extract(self):
        layout = self.layout
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, self.top, []))
        drawn = {}
        for name in DRAWN:
            drawn[name] = self.l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)
        layers = {name: drawn[name] for name in CONDUCTORS if name in drawn}

        # a resistor body joins neither head, and via3 over capm lands on the
        # top plate, never on the met3 under it
        derived = {
            "sd":       drawn["diff"] - drawn["poly"],
            "poly":     drawn["poly"] - drawn["poly_rs"],
            "via3":     drawn["via3"] - drawn["capm"],
            "capm_via": drawn["via3"] & drawn["capm"],
        }
        for name, shapes in derived.items():
            layers[name] = shapes
            self.l2n.register(shapes, name + "_conductor")

        for name in CONDUCTORS:
            self.l2n.connect(layers[name])
        for lower, upper in JOINS:
            self.l2n.connect(layers[lower], layers[upper])
        for metal in tech.METALS:
            labels = self.l2n.make_text_layer(layout.layer(*tech.LAYERS[metal + "_label"]), metal + "_label")
            self.l2n.connect(layers[metal], labels)
        self.l2n.extract_netlist()
        self.layers = layers

    def net_at(self, layer, polygon):
        return self.l2n.probe_net(self.layers[layer], inner_point(polygon))

    def label_net(self, name):
        """The one net that the port labels called `name` sit on, or a reason."""
        if name not in self.labels:
            self.labels[name] = self.find_label_net(name)
        return self.labels[name]

    def find_label_net(self, name):
        found = []
        for metal in tech.METALS:
            index = self.layout.find_layer(*tech.LAYERS[metal + "_label"])
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if not shape.is_text() or shape.text.string.strip() != name:
                    continue
                point = shape.text.position()
                net = self.l2n.probe_net(self.layers[metal], point)
                if net is None:
                    return None, (f"label {name} at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) "
                                  f"has no {metal} under it")
                found.append(net)
        if not found:
            return None, f"the cell has no port label {name}"
        if len({net.cluster_id for net in found}) > 1:
            return None, f"labels {name} lie on {len({net.cluster_id for net in found})} separate nets"
        return found[0], None

    def tied(self, layer, polygon, name, what, at=None):
        target, problem = self.label_net(name)
        if problem:
            return [problem]
        where = place(at or polygon.bbox(), self.dbu)
        net = self.net_at(layer, polygon)
        if net is None:
            return [f"{what} {where} is on no net"]
        if net.cluster_id != target.cluster_id:
            return [f"{what} {where} is on net {net.expanded_name()}, not on {name}"]
        return []

    # ---- rings ---------------------------------------------------------------

    def check_ring(self, claim):
        marker = kdb.Region(claim.box)
        taps = self.region("tap").overlapping(marker)
        spanning = [polygon for polygon in taps.each() if same_box(polygon.bbox(), claim.box, self.grid)]
        if not spanning:
            return [f"claims a ring and has none (no tap polygon spans the marker, {taps.count()} "
                    f"other tap {plural(taps.count(), 'polygon')} inside)"]
        if len(spanning) > 1:
            return [f"{len(spanning)} tap polygons span the marker, so the ring is open"]
        ring = spanning[0]
        reasons = []

        # closed round the devices
        if ring.holes() != 1:
            reasons.append("ring is open (its tap has no hole)" if ring.holes() == 0
                           else f"ring tap has {ring.holes()} holes, expected one")
        else:
            opening = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
            stray = self.region("diff").overlapping(marker) - opening
            if not stray.is_empty():
                reasons.append(f"diffusion {span(stray.bbox(), self.dbu)} lies outside the ring's opening")

        # contacted along its length
        tap = kdb.Region(ring)
        reach = disc(self.um(CONTACT_REACH))
        licon = self.region("licon").overlapping(tap).interacting(self.region("li"))
        bare = tap - licon.minkowski_sum(reach)
        if not bare.is_empty():
            reasons.append(f"ring tap {span(bare.bbox(), self.dbu)} lies over {CONTACT_REACH} um "
                           "from a licon under li")
        li = self.region("li") & tap
        mcon = self.region("mcon").overlapping(li).interacting(self.region("met1"))
        bare = li - mcon.minkowski_sum(reach)
        if not bare.is_empty():
            reasons.append(f"ring li {span(bare.bbox(), self.dbu)} lies over {CONTACT_REACH} um "
                           "from an mcon under met1")

        # implant and well
        implant, other = RING_KINDS[claim.kind]
        if not (tap - self.region(implant)).is_empty():
            reasons.append(f"ring tap is not all inside {implant}")
        if not (tap & self.region(other)).is_empty():
            reasons.append(f"ring tap overlaps {other}")
        well = self.region("nwell")
        if claim.kind == "p" and not (tap & well).is_empty():
            reasons.append("p ring tap lies in nwell")
        if claim.kind == "n" and not (tap - well).is_empty():
            reasons.append("n ring tap is not all inside nwell")

        reasons += self.tied("tap", ring, claim.net, "ring tap")
        return reasons

    # ---- dummies -------------------------------------------------------------

    def check_dummy(self, claim):
        kinds = self.kinds_under(claim.box)
        if not kinds:
            return ["claims a dummy and has no diffusion, capm or resistor body in the marker"]
        if len(kinds) > 1:
            return [f"the marker holds {kind_names(kinds)}, a dummy is one device"]
        claim.device = kinds[0]
        checks = {"mos": self.check_mos_dummy, "mim": self.check_mim_dummy, "resistor": self.check_resistor_dummy}
        return checks[claim.device](claim)

    def check_mos_dummy(self, claim):
        marker = kdb.Region(claim.box)
        islands = self.region("diff").overlapping(marker)
        if islands.count() > 1:
            return [f"{islands.count()} diffusion islands in the marker, a dummy is one"]
        island = next(islands.each())
        if not same_box(island.bbox(), claim.box, self.grid):
            return [f"diffusion {span(island.bbox(), self.dbu)} does not match the marker"]
        claim.matched = island.bbox()
        pieces = islands - self.region("poly")
        if pieces.count() != 2:
            return [f"poly leaves the island in {pieces.count()} {plural(pieces.count(), 'piece')}, "
                    "where a gate across it leaves two"]

        reasons = []
        for polygon in self.region("poly_conductor").overlapping(islands).each():
            reasons += self.tied("poly", polygon, claim.net, "dummy gate poly")
        for piece in pieces.each():
            reasons += self.tied("sd", piece, claim.net, "dummy diffusion")
        return reasons

    def check_mim_dummy(self, claim):
        plates = self.region("capm").overlapping(kdb.Region(claim.box))
        if plates.count() > 1:
            return [f"{plates.count()} capm polygons in the marker, a dummy is one"]
        plate = next(plates.each())
        box = plate.bbox()
        if not same_box(box, claim.box, self.grid):
            return [f"capm {span(box, self.dbu)} does not match the marker"]
        if not plate.is_box():
            return [f"dummy capm {span(box, self.dbu)} is not a rectangle"]
        claim.matched = box

        # top plate through via3 to met4, bottom plate the met3 under it
        top = kdb.Region(plate)
        reasons = []
        if self.region("via3").overlapping(top).is_empty():
            reasons.append(f"dummy top plate {place(box, self.dbu)} has no via3")
        reasons += self.tied("capm", plate, claim.net, "dummy top plate")
        bottoms = self.region("met3").overlapping(top)
        if bottoms.is_empty():
            reasons.append(f"dummy bottom plate {place(box, self.dbu)} has no met3 under the capm")
        for bottom in bottoms.each():
            reasons += self.tied("met3", bottom, claim.net, "dummy bottom plate", at=box)
        return reasons

    def check_resistor_dummy(self, claim):
        bodies = self.region("body").overlapping(kdb.Region(claim.box))
        if bodies.count() > 1:
            return [f"{bodies.count()} resistor bodies in the marker, a dummy is one"]
        body = next(bodies.each())
        box = body.bbox()
        if not same_box(box, claim.box, self.grid):
            return [f"resistor body {span(box, self.dbu)} does not match the marker"]
        if not body.is_box():
            return [f"dummy resistor body {span(box, self.dbu)} is not a rectangle"]
        if box.width() == box.height():
            return [f"dummy resistor body {span(box, self.dbu)} is square, so its ends are not defined"]
        claim.matched = box

        reasons = []
        for end, strip in ends(box):
            heads = self.region("poly_conductor").overlapping(kdb.Region(strip))
            if heads.is_empty():
                reasons.append(f"the {end} end of the dummy body has no poly head")
            for head in heads.each():
                if self.region("licon").overlapping(kdb.Region(head)).is_empty():
                    reasons.append(f"dummy {end} head {place(head.bbox(), self.dbu)} has no licon")
                reasons += self.tied("poly", head, claim.net, f"dummy {end} head")
        return reasons

    # ---- rows ----------------------------------------------------------------

    def check_row(self, claim, dummies):
        kinds = self.kinds_under(claim.box)
        if not kinds:
            return [f"no diffusion, capm or resistor body under the {claim.word} marker"]
        if len(kinds) > 1:
            return [f"the {claim.word} marker holds {kind_names(kinds)}, a {claim.word} is one kind of device"]
        claim.device = kinds[0]
        word = ROW_WORDS[claim.device]
        if claim.word != word:
            return [f"the marker says '{claim.word}' over {kind_names(kinds)}, which takes '{word} NET'"]

        # dummies that never matched a device stay in, so a row can name them
        mates = [dummy for dummy in dummies
                 if dummy.net == claim.net and (dummy.matched is None or dummy.device == claim.device)]
        checks = {"mos": self.check_mos_row, "mim": self.check_array, "resistor": self.check_resistor_row}
        return checks[claim.device](claim, mates)

    def check_mos_row(self, claim, dummies):
        row = self.region("diff").overlapping(kdb.Region(claim.box)).bbox()
        if not same_box(row, claim.box, self.grid):
            return [f"row diffusion {span(row, self.dbu)} does not match the row marker"]

        # distances run between the drawn diffusion, not the markers
        reasons = []
        limit = self.um(DUMMY_REACH)
        for side in ("left", "right"):
            found = []
            for dummy in dummies:
                island = dummy.matched
                if island is None:
                    continue
                if island.bottom != row.bottom or island.top != row.top:
                    continue
                gap = row.left - island.right if side == "left" else island.left - row.right
                if 0 <= gap <= limit:
                    found.append(dummy)
            if not found:
                reasons.append(f"no dummy {claim.net} level with the row within {DUMMY_REACH} um on the {side}")
            elif not any(dummy.passed for dummy in found):
                reasons.append(f"the {side} dummy {place(found[0].box, self.dbu)} fails its own claim")
        return reasons

    def check_resistor_row(self, claim, dummies):
        bodies = self.region("body").overlapping(kdb.Region(claim.box))
        row = bodies.bbox()
        if not same_box(row, claim.box, self.grid):
            return [f"resistor bodies {span(row, self.dbu)} do not match the row marker"]
        for body in bodies.each():
            if not body.is_box():
                return [f"segment body {span(body.bbox(), self.dbu)} is not a rectangle"]
        sizes = sorted({(body.bbox().width(), body.bbox().height()) for body in bodies.each()})
        if len(sizes) > 1:
            return [f"the segments come in {len(sizes)} sizes ({listing(sizes, self.dbu)} um)"]
        unit = kdb.Box(0, 0, *sizes[0])
        if unit.width() == unit.height():
            return ["the segments are square, so the row has no direction"]

        # vertical bars have their dummies left and right, level in y
        vertical = unit.height() > unit.width()
        reasons = []
        limit = self.um(DUMMY_REACH)
        for side in ("left", "right") if vertical else ("bottom", "top"):
            found = []
            for dummy in dummies:
                box = dummy.box if dummy.matched is None else dummy.matched
                gap = {"left": row.left - box.right, "right": box.left - row.right,
                       "bottom": row.bottom - box.top, "top": box.bottom - row.top}[side]
                if vertical:
                    beside = box.top > row.bottom and box.bottom < row.top
                else:
                    beside = box.right > row.left and box.left < row.right
                if beside and 0 <= gap <= limit:
                    found.append((gap, dummy))
            if not found:
                reasons.append(f"no dummy {claim.net} beside the row within {DUMMY_REACH} um on the {side}")
                continue
            # nearest first, so the nearest one's fault is the one reported
            found.sort(key=lambda pair: (pair[0], pair[1].box.bottom, pair[1].box.left))
            problems = [self.segment_problem(dummy, row, unit, vertical, side) for _, dummy in found]
            if None not in problems:
                reasons.append(problems[0])
        return reasons

    def segment_problem(self, dummy, row, unit, vertical, side):
        """Why a dummy beside a resistor row does not serve it, or None."""
        box = dummy.matched
        where = f"the {side} dummy {place(dummy.box, self.dbu)}"
        if box is None:
            return f"{where} fails its own claim"
        if box.width() != unit.width() or box.height() != unit.height():
            return f"{where} is {size(box, self.dbu)}, the segments {size(unit, self.dbu)}"
        offset = box.bottom - row.bottom if vertical else box.left - row.left
        if offset:
            return f"{where} is not level with the row (off by {offset * self.dbu:.3f} um)"
        if not dummy.passed:
            return f"{where} fails its own claim"
        return None

    # ---- MIM arrays ----------------------------------------------------------

    def check_array(self, claim, dummies):
        units = self.region("capm").overlapping(kdb.Region(claim.box))
        if not same_box(units.bbox(), claim.box, self.grid):
            return [f"capm {span(units.bbox(), self.dbu)} does not match the array marker"]
        boxes = []
        for unit in units.each():
            if not unit.is_box():
                return [f"active capm {span(unit.bbox(), self.dbu)} is not a rectangle"]
            boxes.append(unit.bbox())
        sizes = sorted({(box.width(), box.height()) for box in boxes})
        if len(sizes) > 1:
            return [f"the active units come in {len(sizes)} sizes ({listing(sizes, self.dbu)} um)"]
        unit = kdb.Box(0, 0, *sizes[0])

        # one pitch in x and one in y
        lines = []
        for axis, starts, shape in (("x", {box.left for box in boxes}, "column"),
                                    ("y", {box.bottom for box in boxes}, "row")):
            starts = sorted(starts)
            steps = sorted({high - low for low, high in zip(starts, starts[1:])})
            if not steps:
                return [f"the active units form one {shape}, so the {axis} pitch is not defined"]
            if len(steps) > 1:
                values = ", ".join(f"{step * self.dbu:.3f}" for step in steps)
                return [f"the active units are not on one {axis} pitch (steps {values} um)"]
            lines.append(starts)
        columns, rows = lines

        reasons = []
        taken = {(box.left, box.bottom) for box in boxes}
        for y in rows:
            for x in columns:
                if (x, y) not in taken:
                    reasons.append(f"active grid position {place(kdb.Box(x, y, x + 1, y + 1), self.dbu)} "
                                   "holds no unit")
        if reasons:
            return reasons

        # ring one pitch outside the block, corners included
        pitch_x = columns[1] - columns[0]
        pitch_y = rows[1] - rows[0]
        xs = [columns[0] - pitch_x] + columns + [columns[-1] + pitch_x]
        ys = [rows[0] - pitch_y] + rows + [rows[-1] + pitch_y]
        for y in ys:
            for x in xs:
                if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1]):
                    spot = kdb.Box(x, y, x + unit.width(), y + unit.height())
                    reasons += self.ring_unit(spot, unit, claim.net, dummies)
        return reasons

    def ring_unit(self, spot, unit, net, dummies):
        found = self.region("capm").overlapping(kdb.Region(spot))
        if found.is_empty():
            return [f"ring position {place(spot, self.dbu)} holds no unit"]
        if found.count() > 1:
            return [f"ring position {place(spot, self.dbu)} holds {found.count()} capm polygons"]
        box = next(found.each()).bbox()
        where = place(box, self.dbu)
        if box.width() != unit.width() or box.height() != unit.height():
            return [f"ring unit {where} is {size(box, self.dbu)}, the active units {size(unit, self.dbu)}"]
        if box != spot:
            dx = (box.left - spot.left) * self.dbu
            dy = (box.bottom - spot.bottom) * self.dbu
            return [f"ring unit {where} is off the pitch by ({dx:.3f}, {dy:.3f}) um"]
        mates = [dummy for dummy in dummies
                 if (dummy.box.overlaps(box) if dummy.matched is None else dummy.matched == box)]
        if not mates:
            return [f"ring unit {where} carries no 'dummy {net}' claim"]
        if not any(dummy.passed for dummy in mates):
            return [f"ring dummy {where} fails its own claim"]
        return []


# ---- checking ----------------------------------------------------------------

def check(path):
    """Cell name and the claims of one GDS file, each with its failure reasons."""
    layout, top = read_top(path)
    try:
        claims = read_claims(layout, top)
    except RulesError as error:
        raise RulesError(f"{path}: {error}") from None
    if not claims:
        return top.name, []
    cell = Cell(layout, top)
    dummies = [claim for claim in claims if claim.word == "dummy"]
    for claim in claims:
        if claim.word == "ring":
            claim.reasons = cell.check_ring(claim)
        elif claim.word == "dummy":
            claim.reasons = cell.check_dummy(claim)
    for claim in claims:
        if claim.word in ("row", "array"):
            claim.reasons = cell.check_row(claim, dummies)
        claim.reasons = list(dict.fromkeys(claim.reasons))
    return top.name, claims


def line(name, claim):
    verdict = "pass" if claim.passed else "fail: " + "; ".join(claim.reasons)
    return f"{name} {claim.text} {claim.at}: {verdict}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avel.checks.rules",
                                     description="prove the guard-ring and dummy claims of layouts")
    parser.add_argument("gds", nargs="+", help="layouts to check, one top cell each")
    args = parser.parse_args(argv)

    counts = {"cells": 0, "pass": 0, "fail": 0, "error": 0}
    for path in args.gds:
        try:
            name, claims = check(path)
        except RulesError as error:
            print(f"avel.checks.rules: {error}", file=sys.stderr)
            counts["error"] += 1
            continue
        except Exception as error:
            print(f"avel.checks.rules: {path}: check crashed ({type(error).__name__}: {error})", file=sys.stderr)
            counts["error"] += 1
            continue
        counts["cells"] += 1
        if not claims:
            print(f"{name}: claims no ring or dummy")
        for claim in claims:
            print(line(name, claim))
            counts["pass" if claim.passed else "fail"] += 1

    claims = counts["pass"] + counts["fail"]
    summary = (f"rules: {counts['cells']} {plural(counts['cells'], 'cell')}, {claims} {plural(claims, 'claim')}, "
               f"{counts['pass']} pass, {counts['fail']} fail")
    if counts["error"]:
        summary += f", {counts['error']} {plural(counts['error'], 'file')} not checked"
    print(summary)
    if counts["error"]:
        return 2
    return 1 if counts["fail"] else 0


if __name__ == "__main__":
    sys.exit(main())
