# ==============================================================================
# pair.py    common-centroid differential pair in a guard ring
# ==============================================================================

from dataclasses import dataclass

from avel import tech
from avel.draw import Drawing
from avel.primitives.fet import device_lines, fet
from avel.primitives.guardring import METAL, WIDTH, claim_ring, guardring, opening_around, outline

R = tech.RULES

ROW_GAP = R["met3_space"]
LINK = 0.33                       # side link width, room for the via's wider enclosure
LINK_SPACE = 0.3                  # from the rows to the side links
SIDES = {"A": ("D1", "G1"), "B": ("D2", "G2")}
PORTS = ["D1", "D2", "G1", "G2", "S", "B"]


@dataclass
class Pair:
    drawing: Drawing
    device: str
    w: float
    l: float
    fingers: int
    ports: list
    spice: str
    rows: list
    sources: list

    @property
    def cell(self):
        return self.drawing.cell


def patterns(units):
    """Unit order of the two rows, each side crossing over to the other row."""
    lower = "".join("AB" if index % 2 == 0 else "BA" for index in range(units))
    upper = lower.translate(str.maketrans("AB", "BA"))
    return lower, upper


def pair(name, device, w, l, fingers=8, kind="p", room=0.0, kit=tech.KIT, drawing=None, labels=True):
    """Draw two devices of `fingers` fingers each in two rows (ABBA over BAAB).

    Each row holds half of every side in units of two fingers sharing a drain.
    The upper row is mirrored, so the tracks of both rows face each other, and
    side 1 is joined on the left and side 2 on the right. Sources run out to
    both sides, and the whole pair sits in a ring tied to B. room widens the
    ring's opening on both sides, so that a block can bring the side links
    out on higher metal inside the ring.
    """
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise tech.KitError(f"{fingers!r} fingers per side must be a multiple of 4")
    d = drawing or Drawing(name)

    # ---- rows ---------------------------------------------------------------
    rows = []
    for index, pattern in enumerate(patterns(fingers // 4)):
        row_name = f"{name}_row{index + 1}"
        rows.append(fet(row_name, device, w, l, nf=2 * len(pattern), dummies=True, kit=kit,
                        drawing=Drawing(row_name, d.layout),
                        gate_nets=[SIDES[side][1] for side in pattern for _ in range(2)],
                        drain_nets=[SIDES[side][0] for side in pattern],
                        ports=PORTS, labels=False))
    lower, upper = rows
    row_box = lower.drawing.bbox()
    shift = tech.snap(2 * row_box.top + ROW_GAP)
    d.place(lower.drawing)
    d.place(upper.drawing, dy=shift, mirror=True)

    def flipped(place):
        metal, (x0, y0, x1, y1) = place
        return metal, (x0, tech.snap(shift - y1), x1, tech.snap(shift - y0))

    places = [dict(lower.drawing.ports), {net: flipped(place) for net, place in upper.drawing.ports.items()}]

    # ---- side links -----------------------------------------------------------
    left = tech.snap(row_box.left - LINK_SPACE - LINK)
    right = tech.snap(row_box.right + LINK_SPACE)
    ports = {}
    for link_x0, drain, gate in ((left, "D1", "G1"), (right, "D2", "G2")):
        link_x1 = tech.snap(link_x0 + LINK)
        for net in (drain, gate):
            boxes = [row[net][1] for row in places]
            metal = places[0][net][0]
            for x0, y0, x1, y1 in boxes:
                d.box(metal, min(link_x0, x1), y0, max(link_x1, x0), y1)
            link = (link_x0, min(box[1] for box in boxes), link_x1, max(box[3] for box in boxes))
            d.box(metal, *link)
            ports[net] = (metal, link)

        # source bus of each row out to a met2 link
        buses = [row["S"][1] for row in places]
        for x0, y0, x1, y1 in buses:
            d.box("met1", min(link_x0, x1), y0, max(link_x1, x0), y1)
            d.square("via", (link_x0 + link_x1) / 2, (y0 + y1) / 2, R["via"])
        link = (link_x0, min(box[1] for box in buses), link_x1, max(box[3] for box in buses))
        d.box("met2", *link)
        ports.setdefault("S", []).append(("met2", link))

    # ---- ring -----------------------------------------------------------------
    x0, y0, x1, y1 = opening_around(d)
    opening = (tech.snap(x0 - room), y0, tech.snap(x1 + room), y1)
    claim_ring(d, outline(opening), kind, "B")
    guardring(d, opening, kind=kind, net="B")
    inset = (WIDTH - METAL) / 2
    for row in places:
        _, (_, y0, _, y1) = row["B"]
        d.box("met1", opening[0] - WIDTH + inset, y0, opening[2] + WIDTH - inset, y1)
    ring_y0 = tech.snap(opening[1] - WIDTH + inset)
    ports["B"] = ("met1", (opening[0], ring_y0, opening[2], tech.snap(ring_y0 + METAL)))

    # ---- ports ----------------------------------------------------------------
    for port in PORTS:
        for metal, box in ports[port] if port == "S" else [ports[port]]:
            d.port(port, metal, *box, label=labels)

    lines = []
    for index, row in enumerate(rows):
        lines += device_lines(f"R{index + 1}M", device, w, l, row.nf, True,
                              gate_nets=row.gate_nets, drain_nets=row.drain_nets)
    spice = f".subckt {name} {' '.join(PORTS)}\n" + "\n".join(lines) + f"\n.ends {name}\n"
    return Pair(d, device, w, l, fingers, PORTS, spice, rows, ports["S"])
