# ==============================================================================
# cells.py    signed-off cells of the primitive library
# ==============================================================================

from avel import sizing, tech
from avel.blocks import comp, ladder, ota
from avel.primitives.bootstrap import Part, bootstrap
from avel.primitives.capunits import capunits
from avel.draw import Drawing
from avel.primitives.fet import fet
from avel.primitives.guardring import METAL, WIDTH, claim_ring, guardring, opening_around, outline
from avel.primitives.mirror import mirror
from avel.primitives.pair import pair
from avel.primitives.resistor import resistor
from avel.primitives.tgate import tgate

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


def avel_res_ladder():
    """Threshold ladder of 32 res_xhigh_po_0p35 segments, about 6.24 kOhm each at tt."""
    return resistor("avel_res_ladder", 32, 0.875)


def avel_tgate_lvt():
    """Unit gate of a Cs1 unit, two LVT NMOS fingers against five LVT PMOS fingers."""
    return tgate("avel_tgate_lvt", "nfet_01v8_lvt", "pfet_01v8_lvt", 2.0, 0.5, 2, 2.0, 0.35, 5)


def avel_capunits_dac():
    """Two groups of eight DAC units, A and B in common centroid, inside a dummy ring."""
    bits = {"TA": [f"A{index}" for index in range(1, 9)], "TB": [f"B{index}" for index in range(1, 9)]}
    unit = sizing.read("unit_cap", ["unit.size_um", "unit.pitch_um"])
    return capunits("avel_capunits_dac", bits, rows=4, columns=4,
                    size=unit["unit.size_um"], pitch=unit["unit.pitch_um"])


def avel_bootstrap():
    """Bootstrapped input switch, the switch devices and the discharge cascodes in isolated p-wells."""
    parts = [
        Part("MS",   "nfet_01v8_lvt", 1.0,  0.15, 1, "VOUT", "G",   "VIN", "CB"),
        Part("MB",   "nfet_01v8",     0.42, 0.15, 1, "CB",   "G",   "VIN", "CB"),
        Part("MCB",  "nfet_01v8",     2.0,  0.15, 1, "CB",   "CKB", "VSS", "VSS"),
        Part("MCT",  "pfet_01v8",     2.0,  0.15, 4, "CT",   "G",   "VDD", "CT"),
        Part("MTOP", "pfet_01v8",     0.42, 0.15, 1, "G",    "X",   "CT",  "CT"),
        Part("MXP",  "pfet_01v8",     0.42, 0.15, 1, "X",    "G",   "CT",  "CT"),
        Part("MXU",  "pfet_01v8",     1.0,  0.15, 1, "X",    "CK",  "VDD", "VDD"),
        Part("MX1",  "nfet_01v8",     1.0,  0.15, 1, "X",    "CK",  "CB",  "CB"),
        Part("MX2",  "nfet_01v8",     0.42, 0.15, 1, "X",    "G",   "CB",  "CB"),
        Part("MD1",  "nfet_01v8",     0.42, 0.15, 1, "G",    "CT",  "N1",  "N1"),
        Part("MD2",  "nfet_01v8_lvt", 1.0,  0.15, 1, "N1",   "VDD", "N2",  "N2"),
        Part("MD3",  "nfet_01v8",     0.42, 0.15, 1, "N2",   "CKB", "VSS", "VSS"),
    ]
    return bootstrap("avel_bootstrap", parts, units=8, hold=1, rows=2)


def avel_ota1():
    return ota.layout("avel_ota1", ota.read_sizes())


def avel_ota2():
    return ota.layout("avel_ota2", ota.read_sizes(), half=True)


def avel_ladder():
    return ladder.layout("avel_ladder")


def avel_comp():
    return comp.layout("avel_comp", comp.read_sizes())


CELLS = {
    "avel_fet_n": avel_fet_n,
    "avel_fet_p": avel_fet_p,
    "avel_fet_nlvt": avel_fet_nlvt,
    "avel_fet_plvt": avel_fet_plvt,
    "avel_fet_nwide": avel_fet_nwide,
    "avel_ring_n": avel_ring_n,
    "avel_mirror_n": avel_mirror_n,
    "avel_pair_nlvt": avel_pair_nlvt,
    "avel_tgate_lvt": avel_tgate_lvt,
    "avel_bootstrap": avel_bootstrap,
    "avel_res_ladder": avel_res_ladder,
    "avel_capunits_dac": avel_capunits_dac,
}

# blocks built from the cells above, each signed off in its own configuration
BLOCKS = {
    "avel_ota1": avel_ota1,
    "avel_ota2": avel_ota2,
    "avel_ladder": avel_ladder,
    "avel_comp": avel_comp,
}

BUILT = {**CELLS, **BLOCKS}
