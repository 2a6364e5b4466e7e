# ==============================================================================
# cells.py    signed-off cells of the primitive library
# ==============================================================================

from avel import tech
from avel.draw import Drawing
from avel.fet import fet
from avel.guardring import METAL, WIDTH, claim_ring, guardring, opening_around, outline
from avel.mirror import mirror
from avel.pair import pair

R = tech.RULES


def avel_fet_n():
    return fet("avel_fet_n", "nfet_01v8", 0.42, 0.15, nf=2)


def avel_fet_p():
    return fet("avel_fet_p", "pfet_01v8", 2.0, 0.5, nf=8, dummies=True)


def avel_fet_nlvt():
    return fet("avel_fet_nlvt", "nfet_01v8_lvt", 1.0, 0.5, nf=4, dummies=True)


def avel_fet_plvt():
    return fet("avel_fet_plvt", "pfet_01v8_lvt", 0.42, 0.35, nf=3, dummies=True)


def avel_fet_nwide():
    return fet("avel_fet_nwide", "nfet_01v8", 5.0, 1.0, nf=1)


def avel_ring_n():
    """nfet_01v8_lvt of four fingers in a p+ ring, the input pair's form."""
    drawing = Drawing("avel_ring_n")
    device = fet("avel_ring_n", "nfet_01v8_lvt", 2.0, 0.5, nf=4, dummies=True, drawing=drawing)
    opening = opening_around(drawing)
    claim_ring(drawing, outline(opening), "p", "B")
    ring = guardring(drawing, opening, kind="p", net="B")
    # B rail runs out to both sides of the ring
    _, (_, b_y0, _, b_y1) = drawing.ports["B"]
    x0, _, x1, _ = ring.inner
    inset = (WIDTH - METAL) / 2
    drawing.box("met1", x0 - WIDTH + inset, b_y0, x1 + WIDTH - inset, b_y1)
    return device


def avel_mirror_n():
    """1:4 mirror, the reference in the middle of the row."""
    return mirror("avel_mirror_n", "nfet_01v8", 2.0, 1.0, ratios=(1, 4))


def avel_pair_nlvt():
    """Input pair, 8 fingers a side, ABBA over BAAB in a p+ ring."""
    return pair("avel_pair_nlvt", "nfet_01v8_lvt", 1.0, 0.5, fingers=8)


CELLS = {
    "avel_fet_n": avel_fet_n,
    "avel_fet_p": avel_fet_p,
    "avel_fet_nlvt": avel_fet_nlvt,
    "avel_fet_plvt": avel_fet_plvt,
    "avel_fet_nwide": avel_fet_nwide,
    "avel_ring_n": avel_ring_n,
    "avel_mirror_n": avel_mirror_n,
    "avel_pair_nlvt": avel_pair_nlvt,
}
