# ==============================================================================
# test_cells.py    signed-off cells against their schematics and ring
# ==============================================================================

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from avel import tech
from avel.cells import CELLS
from avel.draw import Drawing
from avel.primitives.guardring import WIDTH, claim_ring, guardring, outline
from avel.views.symbol import read_ports
from netlist import devices

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", sorted(CELLS))
def test_schematic_matches_what_was_drawn(name):
    drawn = CELLS[name]()
    path = ROOT / "cells" / f"{name}.spice"
    assert read_ports(path, name) == list(drawn.ports)
    schematic = path.read_text()
    assert devices(schematic) == devices(drawn.spice)


def test_configuration_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(CELLS)


def test_devices_reader_sees_a_changed_size_or_net():
    drawn = CELLS["avel_fet_n"]()
    assert devices(drawn.spice) != devices(drawn.spice.replace("W=0.42", "W=0.5"))
    switch = CELLS["avel_bootstrap"]().spice
    assert devices(switch) != devices(switch.replace("W=5 L=5", "W=5 L=4", 1))
    assert devices(switch) != devices(switch.replace("XMS1 VOUT G VIN CB", "XMS1 VOUT CT VIN CB"))
    gate = CELLS["avel_tgate_lvt"]().spice
    assert devices(gate) != devices(gate.replace("ENB A VDD", "EN A VDD", 1))


# ---- guard ring ----------------------------------------------------------------

@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_and_contacted_all_round(kind):
    drawing = Drawing("ring")
    ring = guardring(drawing, (0, 0, 4, 3), kind=kind, net="VSS")
    tap = drawing.region("tap")
    assert tap.count() == 1
    assert next(tap.each()).holes() == 1
    for layer in ("li", "met1"):
        metal = drawing.region(layer)
        assert metal.count() == 1 and next(metal.each()).holes() == 1
    licon = drawing.region("licon")
    x0, y0, x1, y1 = ring.outer
    for side in ((x0, y0, x1, y0 + WIDTH), (x0, y1 - WIDTH, x1, y1),
                 (x0, y0, x0 + WIDTH, y1), (x1 - WIDTH, y0, x1, y1)):
        box = kdb.Region(kdb.Box(*(round(v / tech.DBU) for v in side)))
        assert (licon & box).count() >= 3
    implant = "psdm" if kind == "p" else "nsdm"
    assert (tap - drawing.region(implant)).is_empty()
    assert drawing.region("nwell").is_empty() == (kind == "p")
    assert drawing.region("mark_ring").is_empty()


def test_claim_is_drawn_apart_from_the_ring():
    drawing = Drawing("claim")
    claim_ring(drawing, outline((0, 0, 4, 3)), "p", "VSS")
    assert drawing.region("tap").is_empty()
    marker = drawing.region("mark_ring")
    assert marker.count() == 1
    assert marker.bbox().width() * tech.DBU == pytest.approx(4 + 2 * WIDTH)
    index = drawing.layout.find_layer(*tech.LAYERS["mark_ring"])
    assert [text.string for text in kdb.Texts(drawing.cell.begin_shapes_rec(index)).each()] == ["ring p VSS"]


def test_ring_refuses_other_kits_and_kinds():
    with pytest.raises(tech.KitError, match="nokit"):
        guardring(Drawing("r"), (0, 0, 4, 3), kit="nokit")
    with pytest.raises(tech.KitError, match="kind"):
        guardring(Drawing("r"), (0, 0, 4, 3), kind="x")
    with pytest.raises(tech.KitError, match="opening"):
        guardring(Drawing("r"), (0, 0, 0.265, 3))


def test_layouts_only_build_writes_no_views(tmp_path):
    from avel.build import build

    build(["avel_fet_n"], tmp_path, layouts_only=True)
    assert (tmp_path / "gds" / "avel_fet_n.gds").is_file()
    assert not (tmp_path / "lef").exists() and not (tmp_path / "symbols").exists()
