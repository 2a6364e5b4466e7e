# ==============================================================================
# resistor.py    segmented poly resistor with taps and dummies
# ==============================================================================

from dataclasses import dataclass, field

from avel import tech
from avel.draw import Drawing, contacts_column, contacts_row

R = tech.RULES

# ---- precision resistor rules --------------------------------------------------
# value, then the rule of the periphery rules that sets it; Magic's deck applies
# the rpm rules to urpm as well

SLOT_WIDTH    = 0.19              # licon.1b
SLOT_LENGTH   = 2.00              # licon.1c
SLOT_SPACE    = 0.51              # licon.2c, slots side by side
SLOT_BORDER   = 0.08              # li.5, poly and li beyond the slot
BAR_SPACE     = 0.21              # poly.2
TAP_SPACE     = 0.48              # poly.9
URPM_ENCL     = 0.20              # rpm.3
PSDM_ENCL     = 0.11              # rpm.4
NPC_ENCL      = 0.095             # rpm.5

# ---- devices -------------------------------------------------------------------
# Width of each kit device and its shortest L. Magic reads the body as poly_rs
# less 0.08 at each end and wants 0.35 of it (P+ poly.1a), so L starts at 0.51.

DEVICES = {
    "res_xhigh_po_0p35": {"w": 0.35, "l_min": 0.51},
}
L_MAX = 100.0                     # a bound of our own, the model sets none

HEAD            = tech.snap(SLOT_LENGTH + SLOT_BORDER)
TAP_HEIGHT      = tech.snap(R["licon"] + 2 * R["tap_encl_licon_one"])
RAIL_MIN_LENGTH = 0.40            # met1 rail of one contact over its least area


@dataclass
class Resistor:
    """What the resistor primitive drew: the cell, its netlist and its geometry."""

    drawing: Drawing
    device: str
    w: float
    l: float
    segments: int
    dummies: bool
    ports: list
    spice: str
    pitch: float
    bodies: list = field(default_factory=list)
    dummy_bodies: list = field(default_factory=list)
    tap_box: tuple = ()

    @property
    def cell(self):
        return self.drawing.cell


def pitch(device):
    """Bar pitch: the wider of the bar spacing and the spacing of the contact slots."""
    w = DEVICES[device]["w"]
    return tech.snap(max(w + BAR_SPACE, SLOT_WIDTH + SLOT_SPACE))


def check_size(device, l, segments, kit=tech.KIT):
    tech.check_kit(kit)
    if device not in DEVICES:
        raise tech.KitError(f"device '{device}' is not one of {', '.join(DEVICES)}")
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise tech.KitError(f"segment count {segments!r} must be a whole number of at least 1")
    l_min = DEVICES[device]["l_min"]
    if l < l_min - 1e-9:
        raise tech.KitError(f"{device}: L {l} um is under the kit's minimum {l_min} um")
    if l > L_MAX:
        raise tech.KitError(f"{device}: L {l} um is over the longest body of {L_MAX} um")
    if abs(tech.snap(l) - l) > 1e-9:
        raise tech.KitError(f"{device}: L {l} um must lie on the {tech.GRID} um grid")


def resistor(name, segments, l, device="res_xhigh_po_0p35", dummies=True, body="B", prefix="T",
             kit=tech.KIT, drawing=None, labels=True):
    """Draw `segments` equal bars of body length l in series, with a tap at every joint.

    The bars stand side by side and are joined at alternate ends, so the taps
    alternate between the bottom edge (even) and the top edge (odd), and tap 0
    is the bottom of the first bar. A dummy bar at each end of the row has both
    heads on the body net, which reaches its port through the p+ tap strip
    below the row.

    The body of a bar is its poly under poly_rs, which stops at the contact
    slots, so that Magic extracts exactly l.
    """
    check_size(device, l, segments, kit)
    w = DEVICES[device]["w"]
    step = pitch(device)
    d = drawing or Drawing(name)
    taps = [f"{prefix}{index}" for index in range(segments + 1)]
    if body in taps:
        raise tech.KitError(f"body net {body} is also the name of a tap")

    # ---- bars ------------------------------------------------------------------
    count = segments + (2 if dummies else 0)
    lefts = [tech.snap(index * step) for index in range(count)]
    poly_y0 = -HEAD
    poly_y1 = tech.snap(l + HEAD)
    half_slot = SLOT_WIDTH / 2
    for x in lefts:
        centre = tech.snap(x + w / 2)
        d.box("poly", x, poly_y0, x + w, poly_y1)
        d.box("poly_rs", x, 0, x + w, l)
        d.box("licon", centre - half_slot, -SLOT_LENGTH, centre + half_slot, 0)
        d.box("licon", centre - half_slot, l, centre + half_slot, l + SLOT_LENGTH)
    active = lefts[1:-1] if dummies else lefts
    dummy_lefts = [lefts[0], lefts[-1]] if dummies else []
    bodies = [(x, 0.0, tech.snap(x + w), l) for x in active]
    dummy_bodies = [(x, 0.0, tech.snap(x + w), l) for x in dummy_lefts]

    # ---- heads joined in series --------------------------------------------------
    ends = {"bottom": (poly_y0, SLOT_BORDER), "top": (tech.snap(l - SLOT_BORDER), poly_y1)}
    heads = {}
    for index, x in enumerate(active):
        lower, upper = (taps[index], taps[index + 1]) if index % 2 == 0 else (taps[index + 1], taps[index])
        heads.setdefault(lower, ("bottom", []))[1].append(x)
        heads.setdefault(upper, ("top", []))[1].append(x)

    places = {}
    half = R["mcon"] / 2
    margin = R["met1_encl_mcon_one"]
    for net in taps:
        end, xs = heads[net]
        y0, y1 = ends[end]
        box = (min(xs), y0, tech.snap(max(xs) + w), y1)
        d.box("li", *box)
        d.box("met1", *box)
        for x in xs:
            contacts_column(d, "mcon", tech.snap(x + w / 2), y0 + margin, y1 - margin, R["mcon"], R["mcon_space"])
        places[net] = ("met1", box)

    # ---- tap strip -----------------------------------------------------------------
    tap_y1 = tech.snap(poly_y0 - TAP_SPACE)
    tap_y0 = tech.snap(tap_y1 - TAP_HEIGHT)
    tap_x0 = lefts[0]
    tap_x1 = tech.snap(lefts[-1] + w)
    if tap_x1 - tap_x0 < TAP_HEIGHT:
        mid = (tap_x0 + tap_x1) / 2
        tap_x0, tap_x1 = tech.snap(mid - TAP_HEIGHT / 2), tech.snap(mid + TAP_HEIGHT / 2)
    d.box("tap", tap_x0, tap_y0, tap_x1, tap_y1)
    tap_y = (tap_y0 + tap_y1) / 2
    inset = R["tap_encl_licon_one"]
    contacts_row(d, "licon", tap_x0 + inset, tap_x1 - inset, tap_y, R["licon"], R["licon_space"])
    li_tap = (tech.snap(tap_y - half), tech.snap(tap_y + half))
    d.box("li", tap_x0, li_tap[0], tap_x1, li_tap[1])
    mxs = contacts_row(d, "mcon", tap_x0 + inset, tap_x1 - inset, tap_y, R["mcon"], R["mcon_space"])
    rail_x0 = tech.snap(mxs[0] - half - R["met1_encl_mcon_one"])
    rail_x1 = tech.snap(mxs[-1] + half + R["met1_encl_mcon_one"])
    if rail_x1 - rail_x0 < RAIL_MIN_LENGTH:
        mid = (rail_x0 + rail_x1) / 2
        rail_x0, rail_x1 = tech.snap(mid - RAIL_MIN_LENGTH / 2), tech.snap(mid + RAIL_MIN_LENGTH / 2)
    rail_y0 = tech.snap(tap_y - half - R["met1_encl_mcon"])
    rail = (rail_x0, rail_y0, rail_x1, tech.snap(tap_y + half + R["met1_encl_mcon"]))
    d.box("met1", *rail)
    places[body] = ("met1", rail)

    # ---- dummies: li over the whole bar, down to the tap -----------------------------
    for x0, y0, x1, y1 in dummy_bodies:
        d.box("li", x0, li_tap[0], x1, poly_y1)
        d.box("mark_dummy", x0, y0, x1, y1)
        d.text("mark_dummy", f"dummy {body}", (x0 + x1) / 2, (y0 + y1) / 2)
    if dummies:
        row = (bodies[0][0], 0.0, bodies[-1][2], l)
        d.box("mark_row", *row)
        d.text("mark_row", f"row {body}", (row[0] + row[2]) / 2, l / 2)

    # ---- implants ------------------------------------------------------------------
    right = tech.snap(lefts[-1] + w)
    d.box("npc", -NPC_ENCL, poly_y0 - NPC_ENCL, right + NPC_ENCL, poly_y1 + NPC_ENCL)
    urpm_x0, urpm_x1 = -URPM_ENCL, right + URPM_ENCL
    if urpm_x1 - urpm_x0 < R["urpm_width"]:
        mid = right / 2
        urpm_x0, urpm_x1 = tech.snap(mid - R["urpm_width"] / 2), tech.snap(mid + R["urpm_width"] / 2)
    d.box("urpm", urpm_x0, poly_y0 - URPM_ENCL, urpm_x1, poly_y1 + URPM_ENCL)
    # one p+ implant over the bars and the tap, because the gap between them is under the implant spacing
    grow = R["implant_encl_diff"]
    d.box("psdm", min(-PSDM_ENCL, tap_x0 - grow), tap_y0 - grow, max(right + PSDM_ENCL, tap_x1 + grow),
          poly_y1 + PSDM_ENCL)

    # ---- ports ---------------------------------------------------------------------
    order = taps + [body]
    for port in order:
        metal, box = places[port]
        d.port(port, metal, *box, label=labels)

    spice = subcircuit(name, device, l, segments, dummies, body, prefix)
    return Resistor(d, device, w, l, segments, dummies, order, spice, step, bodies, dummy_bodies,
                    (tap_x0, tap_y0, tap_x1, tap_y1))


def device_lines(prefix, device, l, segments, dummies, body="B", tap="T"):
    model = tech.model_name(device)
    lines = [f"X{prefix}{index + 1} {tap}{index} {tap}{index + 1} {body} {model} L={l:g}"
             for index in range(segments)]
    if dummies:
        lines += [f"X{prefix}DUMMY{index + 1} {body} {body} {body} {model} L={l:g}" for index in range(2)]
    return lines


def subcircuit(name, device, l, segments, dummies, body="B", prefix="T"):
    ports = [f"{prefix}{index}" for index in range(segments + 1)] + [body]
    body_lines = "\n".join(device_lines("R", device, l, segments, dummies, body, prefix))
    return f".subckt {name} {' '.join(ports)}\n{body_lines}\n.ends {name}\n"
