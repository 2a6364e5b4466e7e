# ==============================================================================
# guardring.py    contacted tap ring around a box
# ==============================================================================

from dataclasses import dataclass

from avel import tech
from avel.draw import Drawing, contacts_column, contacts_row

R = tech.RULES

WIDTH = tech.snap(R["licon"] + 2 * R["tap_encl_licon_one"])
METAL = tech.snap(R["mcon"] + 2 * R["met1_encl_mcon"])
GAP = 0.145


@dataclass
class Ring:
    drawing: Drawing
    kind: str
    net: str
    inner: tuple
    outer: tuple


def guardring(drawing, inner, kind="p", net="B", implant_inward=R["implant_encl_diff"], kit=tech.KIT):
    """Draw a closed tap ring whose inside edge is the box `inner` (x0, y0, x1, y1).

    kind "p" is a p+ ring in the substrate, kind "n" an n+ ring whose n-well
    covers the ring and everything inside it. The ring is contacted along its
    whole length to li and met1. The implant reaches `implant_inward` into
    the opening, so that it can meet the implant of the device inside.
    """
    tech.check_kit(kit)
    if kind not in ("p", "n"):
        raise tech.KitError(f"ring kind '{kind}' must be 'p' or 'n'")
    x0, y0, x1, y1 = (tech.snap(value) for value in inner)
    if x1 - x0 < R["diff_space"] or y1 - y0 < R["diff_space"]:
        raise tech.KitError("ring opening is smaller than the diffusion spacing")
    d = drawing
    ox0, oy0, ox1, oy1 = x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH
    inset = R["tap_encl_licon_one"]

    # ---- tap, li and met1 as four overlapping sides ------------------------
    sides = [
        (ox0, oy0, ox1, y0),
        (ox0, y1, ox1, oy1),
        (ox0, oy0, x0, oy1),
        (x1, oy0, ox1, oy1),
    ]
    metal_inset = (WIDTH - METAL) / 2
    for sx0, sy0, sx1, sy1 in sides:
        d.box("tap", sx0, sy0, sx1, sy1)
        d.box("li", sx0, sy0, sx1, sy1)
    d.box("met1", ox0 + metal_inset, oy0 + metal_inset, ox1 - metal_inset, y0 - metal_inset)
    d.box("met1", ox0 + metal_inset, y1 + metal_inset, ox1 - metal_inset, oy1 - metal_inset)
    d.box("met1", ox0 + metal_inset, oy0 + metal_inset, x0 - metal_inset, oy1 - metal_inset)
    d.box("met1", x1 + metal_inset, oy0 + metal_inset, ox1 - metal_inset, oy1 - metal_inset)

    # ---- contacts along every side ------------------------------------------
    centre_bottom = oy0 + WIDTH / 2
    centre_top = y1 + WIDTH / 2
    centre_left = ox0 + WIDTH / 2
    centre_right = x1 + WIDTH / 2
    for y in (centre_bottom, centre_top):
        contacts_row(d, "licon", ox0 + inset, ox1 - inset, y, R["licon"], R["licon_space"])
        contacts_row(d, "mcon", ox0 + metal_inset + R["met1_encl_mcon_one"], ox1 - metal_inset - R["met1_encl_mcon_one"],
                     y, R["mcon"], R["mcon_space"])
    # side runs stop a full pitch short of the corners already contacted
    run0 = oy0 + WIDTH + R["licon_space"]
    run1 = oy1 - WIDTH - R["licon_space"]
    mrun0 = oy0 + WIDTH + R["mcon_space"]
    mrun1 = oy1 - WIDTH - R["mcon_space"]
    for x in (centre_left, centre_right):
        contacts_column(d, "licon", x, run0, run1, R["licon"], R["licon_space"])
        contacts_column(d, "mcon", x, mrun0, mrun1, R["mcon"], R["mcon_space"])

    # ---- implant and well ---------------------------------------------------
    grow = R["implant_encl_diff"]
    reach = implant_inward
    implant = "psdm" if kind == "p" else "nsdm"
    d.box(implant, ox0 - grow, oy0 - grow, ox1 + grow, y0 + reach)
    d.box(implant, ox0 - grow, y1 - reach, ox1 + grow, oy1 + grow)
    d.box(implant, ox0 - grow, oy0 - grow, x0 + reach, oy1 + grow)
    d.box(implant, x1 - reach, oy0 - grow, ox1 + grow, oy1 + grow)
    if kind == "n":
        edge = R["nwell_encl_ntap"]
        d.box("nwell", ox0 - edge, oy0 - edge, ox1 + edge, oy1 + edge)

    return Ring(d, kind, net, (x0, y0, x1, y1), (ox0, oy0, ox1, oy1))


def opening_around(drawing, gap=GAP):
    """Ring opening that clears everything drawn by `gap`.

    The ring's implant must also keep the implant spacing from the implants of
    the devices inside, which usually reach further than their diffusion.
    """
    inside = drawing.bbox()
    implants = drawing.bbox(["nsdm", "psdm"])
    margin = R["implant_space"] + R["implant_encl_diff"]
    return (min(inside.left - gap, implants.left - margin),
            min(inside.bottom - gap, implants.bottom - margin),
            max(inside.right + gap, implants.right + margin),
            max(inside.top + gap, implants.top + margin))


def outline(inner):
    """Outer edge of the ring whose opening is `inner`."""
    x0, y0, x1, y1 = (tech.snap(value) for value in inner)
    return (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)


def claim_ring(drawing, outer, kind, net):
    """Marker that claims a ring of `kind` tied to `net` inside the box `outer`.

    The cell that promises a ring draws this, apart from the ring itself, so
    that the rule script can find a claimed ring that was never drawn.
    """
    x0, y0, x1, y1 = outer
    drawing.box("mark_ring", x0, y0, x1, y1)
    drawing.text("mark_ring", f"ring {kind} {net}", x0 + WIDTH / 2, y0 + WIDTH / 2)
