# ==============================================================================
# test_lef.py    LEF abstracts against the layouts they come from
# ==============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from avel import tech
from avel.cells import BUILT as CELLS
from avel.draw import Drawing
from avel.views.lef import HEADER, LefError, abstract, write_lef

ROOT = Path(__file__).resolve().parent.parent


def read_lef(text):
    """SIZE, ORIGIN, PIN and OBS rectangles of the one macro in a LEF text."""
    macro = {"pins": {}, "obs": [], "layers": {}}
    shapes, layer, pin = None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif key == "PIN":
            pin = words[1]
            shapes = macro["pins"].setdefault(pin, [])
        elif key == "OBS":
            shapes = macro["obs"]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            shapes.append((layer, tuple(float(word) for word in words[1:5])))
        elif key == "POLYGON":
            raise AssertionError(f"unexpected POLYGON in {line.strip()}")
    return macro


def built(name, folder):
    """Layout of a library cell written to folder, with its boundary box."""
    device = CELLS[name]()
    outline = device.drawing.close()
    gds = folder / f"{name}.gds"
    device.drawing.write(gds)
    return gds, outline


def inside(rect, box):
    x0, y0, x1, y1 = rect
    return box.left - 1e-9 <= x0 < x1 <= box.right + 1e-9 and box.bottom - 1e-9 <= y0 < y1 <= box.top + 1e-9


# ---- small layouts -----------------------------------------------------------

def tiny(folder, metal=(), labels=(), boundary=(0, 0, 2, 1), name="tiny", names=()):
    """A cell of met1 rectangles and labels in a 2 by 1 um boundary.

    A label stands on a small pin shape, as every port does, and a name
    stands alone, as a label of an inner net does.
    """
    drawing = Drawing(name)
    for layer, *box in metal:
        drawing.box(layer, *box)
    for layer, text, x, y in labels:
        drawing.text(layer + "_label", text, x, y)
        drawing.square(layer + "_pin", x, y, 0.01)
    for layer, text, x, y in names:
        drawing.text(layer + "_label", text, x, y)
    if boundary:
        drawing.box("boundary", *boundary)
    gds = folder / f"{name}.gds"
    drawing.write(gds)
    return gds


PAD = ("met1", 0.2, 0.2, 0.8, 0.8)
OTHER = ("met1", 1.2, 0.2, 1.8, 0.8)


def test_labelled_and_bare_metal_give_one_pin_and_one_obstruction(tmp_path):
    gds = tiny(tmp_path, [PAD, OTHER], [("met1", "A", 0.5, 0.5)])
    macro = read_lef(abstract(gds, "tiny"))
    assert macro["size"] == (2.0, 1.0)
    assert macro["origin"] == (0.0, 0.0)
    assert macro["pins"] == {"A": [("met1", (0.2, 0.2, 0.8, 0.8))]}
    assert macro["obs"] == [("met1", (1.2, 0.2, 1.8, 0.8))]


def test_label_on_the_metal_edge_is_taken(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.8, 0.5)])
    assert read_lef(abstract(gds, "tiny"))["pins"] == {"A": [("met1", (0.2, 0.2, 0.8, 0.8))]}


def test_label_just_off_its_metal_fails(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.805, 0.5)])
    with pytest.raises(LefError, match="has no met1 under it"):
        abstract(gds, "tiny")


def test_label_over_metal_of_another_layer_fails(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met2", "A", 0.5, 0.5)])
    with pytest.raises(LefError, match="has no met2 under it"):
        abstract(gds, "tiny")


def test_one_name_on_two_nets_fails(tmp_path):
    gds = tiny(tmp_path, [PAD, OTHER], [("met1", "A", 0.5, 0.5), ("met1", "A", 1.5, 0.5)])
    with pytest.raises(LefError, match="one port on two nets"):
        abstract(gds, "tiny")


def test_one_name_on_two_pads_joined_by_a_via_is_one_pin(tmp_path):
    bridge = [("met2", 0.3, 0.3, 1.7, 0.7), ("via", 0.425, 0.425, 0.575, 0.575), ("via", 1.425, 0.425, 1.575, 0.575)]
    gds = tiny(tmp_path, [PAD, OTHER, *bridge], [("met1", "A", 0.5, 0.5), ("met1", "A", 1.5, 0.5)])
    macro = read_lef(abstract(gds, "tiny"))
    assert macro["pins"] == {"A": [("met1", (0.2, 0.2, 0.8, 0.8)), ("met1", (1.2, 0.2, 1.8, 0.8))]}
    assert macro["obs"] == [("met2", (0.3, 0.3, 1.7, 0.7))]


def test_two_names_on_one_net_fail(tmp_path):
    bridge = [("met2", 0.3, 0.3, 1.7, 0.7), ("via", 0.425, 0.425, 0.575, 0.575), ("via", 1.425, 0.425, 1.575, 0.575)]
    gds = tiny(tmp_path, [PAD, OTHER, *bridge], [("met1", "A", 0.5, 0.5), ("met1", "B", 1.5, 0.5)])
    with pytest.raises(LefError, match="two ports on one net"):
        abstract(gds, "tiny")


def test_pins_are_alphabetical_without_a_port_list(tmp_path):
    gds = tiny(tmp_path, [PAD, OTHER], [("met1", "Z", 0.5, 0.5), ("met1", "A", 1.5, 0.5)])
    assert list(read_lef(abstract(gds, "tiny"))["pins"]) == ["A", "Z"]


def test_pins_follow_the_port_list(tmp_path):
    gds = tiny(tmp_path, [PAD, OTHER], [("met1", "A", 0.5, 0.5), ("met1", "Z", 1.5, 0.5)])
    assert list(read_lef(abstract(gds, "tiny", ports=["Z", "A"]))["pins"]) == ["Z", "A"]


def test_port_without_a_label_fails(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.5, 0.5)])
    with pytest.raises(LefError, match="port B has no label"):
        abstract(gds, "tiny", ports=["A", "B"])


def test_label_that_is_no_port_fails(tmp_path):
    gds = tiny(tmp_path, [PAD, OTHER], [("met1", "A", 0.5, 0.5), ("met1", "C", 1.5, 0.5)])
    with pytest.raises(LefError, match="label C is no port"):
        abstract(gds, "tiny", ports=["A"])


def test_label_off_every_pin_names_an_inner_net(tmp_path):
    gds = tiny(tmp_path, [PAD, OTHER], [("met1", "A", 0.5, 0.5)], names=[("met1", "C", 1.5, 0.5)])
    macro = read_lef(abstract(gds, "tiny", ports=["A"]))
    assert macro["pins"] == {"A": [("met1", (0.2, 0.2, 0.8, 0.8))]}
    assert macro["obs"] == [("met1", (1.2, 0.2, 1.8, 0.8))]


def test_name_off_its_metal_still_fails(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.5, 0.5)], names=[("met1", "C", 1.5, 0.5)])
    with pytest.raises(LefError, match="has no met1 under it"):
        abstract(gds, "tiny", ports=["A"])


def test_size_is_widened_to_the_grid(tmp_path):
    drawing = Drawing("offgrid")
    drawing.box("met1", *PAD[1:])
    drawing.text("met1_label", "A", 0.5, 0.5)
    drawing.cell.shapes(drawing.layer("boundary")).insert(kdb.DBox(-0.003, 0, 2.002, 1))
    gds = tmp_path / "offgrid.gds"
    drawing.write(gds)
    macro = read_lef(abstract(gds, "offgrid"))
    assert macro["origin"] == (0.005, 0.0)
    assert macro["size"] == (2.01, 1.0)


# ---- unreadable layouts ------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(LefError, match="no such GDS file"):
        write_lef(tmp_path / "absent.gds", "tiny", tmp_path / "tiny.lef")
    assert not (tmp_path / "tiny.lef").exists()


def test_random_bytes_fail(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(LefError, match="not a GDS file"):
        abstract(gds, "tiny")


def test_cut_off_layout_fails(tmp_path):
    whole = tiny(tmp_path, [PAD], [("met1", "A", 0.5, 0.5)])
    gds = tmp_path / "cut.gds"
    gds.write_bytes(whole.read_bytes()[:len(whole.read_bytes()) // 2])
    with pytest.raises(LefError, match="cannot be read as GDS"):
        abstract(gds, "tiny")


def test_missing_top_cell_fails(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.5, 0.5)])
    with pytest.raises(LefError, match="has no cell absent_cell"):
        abstract(gds, "absent_cell")


def test_missing_boundary_fails(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.5, 0.5)], boundary=None)
    with pytest.raises(LefError, match="no boundary on 235/4"):
        abstract(gds, "tiny")


def test_command_exits_non_zero_on_a_fault(tmp_path):
    gds = tiny(tmp_path, [PAD], [("met1", "A", 0.805, 0.5)])
    run = subprocess.run([sys.executable, "-m", "avel.views.lef", str(gds), "tiny", str(tmp_path / "tiny.lef")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "has no met1 under it" in run.stderr
    assert not (tmp_path / "tiny.lef").exists()


# ---- library cells -----------------------------------------------------------

def test_fet_n_size_and_pins(tmp_path):
    gds, outline = built("avel_fet_n", tmp_path)
    write_lef(gds, "avel_fet_n", tmp_path / "avel_fet_n.lef")
    text = (tmp_path / "avel_fet_n.lef").read_text()
    assert text.splitlines()[0] == HEADER
    macro = read_lef(text)
    assert macro["size"] == (round(outline.width(), 3), round(outline.height(), 3))
    assert macro["origin"] == (round(-outline.left, 3), round(-outline.bottom, 3))
    assert sorted(macro["pins"]) == ["B", "D", "G", "S"]
    layers = {name: {layer for layer, _ in shapes} for name, shapes in macro["pins"].items()}
    assert layers == {"D": {"met2"}, "G": {"met1"}, "S": {"met1"}, "B": {"met1"}}
    for shapes in macro["pins"].values():
        assert all(inside(rect, outline) for _, rect in shapes)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pins_and_obstructions_cover_exactly_the_metal(name, tmp_path):
    gds, _ = built(name, tmp_path)
    macro = read_lef(abstract(gds, name))
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    shapes = macro["obs"] + [shape for pin in macro["pins"].values() for shape in pin]
    for metal in tech.METALS:
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal])))
        written = kdb.Region()
        for layer, rect in shapes:
            if layer == tech.LEF_NAMES[metal]:
                written.insert(kdb.DBox(*rect).to_itype(layout.dbu))
        assert (drawn ^ written).is_empty(), metal


def test_rebuilt_abstract_is_byte_identical(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    for folder in (first, second):
        gds, _ = built("avel_ring_n", folder)
        write_lef(gds, "avel_ring_n", folder / "avel_ring_n.lef")
    assert (first / "avel_ring_n.lef").read_bytes() == (second / "avel_ring_n.lef").read_bytes()
