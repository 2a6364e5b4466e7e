# ==============================================================================
# tgate.py    transmission gate from two fet rows
# ==============================================================================

from dataclasses import dataclass

import klayout.db as kdb

from avel import tech
from avel.draw import Drawing
from avel.primitives.fet import Fet, device_lines, fet

R = tech.RULES

LINK       = 0.33                 # side link width, room for the via's wider enclosure
LINK_SPACE = 0.3                  # from the rows' metal to the side link
PORTS      = ["A", "Z", "EN", "ENB", "VDD", "VSS"]


@dataclass
class Tgate:
    drawing: Drawing
    ports: list
    spice: str
    nmos: Fet
    pmos: Fet

    @property
    def cell(self):
        return self.drawing.cell


def check_devices(n_device, p_device):
    for device, kind in ((n_device, "n"), (p_device, "p")):
        if device not in tech.DEVICES:
            raise tech.KitError(f"device '{device}' is not one of {', '.join(tech.DEVICES)}")
        if tech.DEVICES[device]["type"] != kind:
            raise tech.KitError(f"device '{device}' is no {kind}-channel device")


def tgate(name, n_device, p_device, w_n, l_n, nf_n, w_p, l_p, nf_p, dummies=False, kit=tech.KIT,
          drawing=None, labels=True):
    """Draw a transmission gate between A and Z, the NMOS gate on EN and the PMOS gate on ENB.

    The NMOS row keeps its own tap on VSS and the PMOS row, mirrored above it,
    its n-well tap on VDD. The drain buses face each other and join as Z, and
    the source buses meet at a met2 link on the left as A.
    """
    tech.check_kit(kit)
    check_devices(n_device, p_device)
    d = drawing or Drawing(name)

    # ---- rows -----------------------------------------------------------------
    n_name, p_name = f"{name}_n", f"{name}_p"
    nmos = fet(n_name, n_device, w_n, l_n, nf=nf_n, dummies=dummies, kit=kit,
               drawing=Drawing(n_name, d.layout), labels=False)
    pmos = fet(p_name, p_device, w_p, l_p, nf=nf_p, dummies=dummies, kit=kit,
               drawing=Drawing(p_name, d.layout), labels=False)
    claim_net(nmos.drawing, "B", "VSS")
    claim_net(pmos.drawing, "B", "VDD")
    n_top = nmos.drawing.bbox().top
    p_top = pmos.drawing.bbox().top
    shift = tech.snap(n_top + p_top)
    d.place(nmos.drawing)
    d.place(pmos.drawing, dy=shift, mirror=True)

    def flipped(place):
        metal, (x0, y0, x1, y1) = place
        return metal, (x0, tech.snap(shift - y1), x1, tech.snap(shift - y0))

    lower = dict(nmos.drawing.ports)
    upper = {net: flipped(place) for net, place in pmos.drawing.ports.items()}

    # ---- drain buses meet as Z -------------------------------------------------
    _, (nx0, ny0, nx1, ny1) = lower["D"]
    _, (px0, py0, px1, py1) = upper["D"]
    z_box = (min(nx0, px0), ny0, max(nx1, px1), py1)
    d.box("met2", *z_box)

    # ---- source buses out to the link on the left --------------------------------
    metal = d.bbox(["li", "met1", "met2"])
    link_x1 = tech.snap(metal.left - LINK_SPACE)
    link_x0 = tech.snap(link_x1 - LINK)
    buses = [lower["S"][1], upper["S"][1]]
    for x0, y0, x1, y1 in buses:
        d.box("met1", link_x0, y0, x1, y1)
        d.square("via", (link_x0 + link_x1) / 2, (y0 + y1) / 2, R["via"])
    a_box = (link_x0, min(box[1] for box in buses), link_x1, max(box[3] for box in buses))
    d.box("met2", *a_box)

    # ---- supply rails across the whole cell ---------------------------------------
    right = tech.snap(max(metal.right, z_box[2]))
    rails = {}
    for port, side in (("VSS", lower), ("VDD", upper)):
        _, (_, y0, _, y1) = side["B"]
        rails[port] = ("met1", (link_x0, y0, right, y1))
        d.box("met1", *rails[port][1])

    # ---- ports --------------------------------------------------------------------
    places = {
        "A": ("met2", a_box),
        "Z": ("met2", z_box),
        "EN": lower["G"],
        "ENB": upper["G"],
        "VDD": rails["VDD"],
        "VSS": rails["VSS"],
    }
    for port in PORTS:
        metal_name, box = places[port]
        d.port(port, metal_name, *box, label=labels)

    spice = subcircuit(name, nmos, pmos)
    return Tgate(d, list(PORTS), spice, nmos, pmos)


def claim_net(drawing, old, new):
    """Rename the net of a row's dummy and row markers.

    The fet row claims its dummies on its own bulk port B, which this cell
    calls VSS or VDD, and the rule script looks the claimed net up by label.
    """
    for layer in ("mark_ring", "mark_dummy", "mark_row"):
        shapes = drawing.cell.shapes(drawing.layer(layer))
        for shape in list(shapes.each(kdb.Shapes.STexts)):
            words = shape.text_string.split()
            if words[-1] == old:
                shape.text_string = " ".join(words[:-1] + [new])


def subcircuit(name, nmos, pmos):
    lines = device_lines("MN", nmos.device, nmos.w, nmos.l, nmos.nf, nmos.dummies,
                         d="Z", g="EN", s="A", b="VSS")
    lines += device_lines("MP", pmos.device, pmos.w, pmos.l, pmos.nf, pmos.dummies,
                          d="Z", g="ENB", s="A", b="VDD")
    body = "\n".join(lines)
    return f".subckt {name} {' '.join(PORTS)}\n{body}\n.ends {name}\n"
