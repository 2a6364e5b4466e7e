# ==============================================================================
# draw.py    drawing helpers on klayout.db
# ==============================================================================

from pathlib import Path

import klayout.db as kdb

from avel import tech

GDS_MAGIC = b"\x00\x06\x00\x02"


class Drawing:
    """A klayout.db cell with rectangle, contact and port helpers in um."""

    def __init__(self, name, layout=None):
        self.layout = layout or new_layout()
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.ports = {}

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        shape = kdb.DBox(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def polygon(self, layer, points):
        poly = kdb.DPolygon([kdb.DPoint(tech.snap(x), tech.snap(y)) for x, y in points])
        self.cell.shapes(self.layer(layer)).insert(poly)

    def square(self, layer, x, y, size):
        half = size / 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, label, x, y):
        self.cell.shapes(self.layer(layer)).insert(kdb.DText(label, tech.snap(x), tech.snap(y)))

    def port(self, name, metal, x0, y0, x1, y1, label=True):
        """Pin shape and label of a port, over metal already drawn.

        A cell placed inside another is drawn without labels, because only the
        top cell may name nets.
        """
        if label:
            self.box(metal + "_pin", x0, y0, x1, y1)
            self.text(metal + "_label", name, (x0 + x1) / 2, (y0 + y1) / 2)
        self.ports[name] = (metal, (x0, y0, x1, y1))

    def place(self, other, dx=0.0, dy=0.0, mirror=False, flip=False):
        """Place another drawing of the same layout.

        mirror turns it over the x axis and flip over the y axis, before the shift.
        """
        trans = kdb.DTrans(2 if flip else 0, mirror != flip, tech.snap(dx), tech.snap(dy))
        self.cell.insert(kdb.DCellInstArray(other.cell.cell_index(), trans))
        return trans

    def region(self, name):
        """Merged shapes of one layer in this cell and everything placed in it."""
        return layer_region(self.layout, self.cell, name)

    def texts(self, name, nested=True):
        """Texts of one layer in this cell, and in everything placed in it unless nested is False."""
        return layer_texts(self.layout, self.cell, name, nested)

    def bbox(self, layers=None):
        box = kdb.DBox()
        names = layers or [n for n in tech.LAYERS if n != "boundary" and not n.startswith("mark")]
        for name in names:
            index = self.layout.find_layer(*tech.LAYERS[name])
            if index is None:
                continue
            region = kdb.Region(self.cell.begin_shapes_rec(index))
            if not region.is_empty():
                box += region.bbox().to_dtype(self.layout.dbu)
        return box

    def close(self):
        """Draw the boundary around everything drawn."""
        outline = self.bbox()
        self.box("boundary", outline.left, outline.bottom, outline.right, outline.top)
        return outline

    def write(self, path):
        self.layout.write(str(path))


def layer_region(layout, cell, name):
    """Merged shapes of one layer in `cell` and everything placed in it."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def layer_texts(layout, cell, name, nested=True):
    """Texts of one layer in `cell`, and in everything placed in it unless nested is False."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    if nested:
        return list(kdb.Texts(cell.begin_shapes_rec(index)).each())
    return [shape.text for shape in cell.shapes(index).each(kdb.Shapes.STexts)]


def read_gds(path, error):
    """A GDS file in a layout of its own, or `error` raised with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_MAGIC:
            raise error(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot be read as GDS ({problem})") from None
    return layout


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def spread(low, high, size, pitch):
    """Centres of as many cuts of `size` at `pitch` as fit in [low, high], centred."""
    span = high - low
    if span < size - 1e-9:
        return []
    count = int((span - size) / pitch + 1e-9) + 1
    used = (count - 1) * pitch + size
    # snap the first centre alone, so that every gap keeps the full pitch
    first = tech.snap_down(low + (span - used) / 2 + size / 2)
    return [tech.snap(first + index * pitch) for index in range(count)]


def contacts_row(drawing, layer, x0, x1, y, size, space):
    """Cuts along a horizontal run, centred, returns their centres."""
    xs = spread(x0, x1, size, size + space)
    for x in xs:
        drawing.square(layer, x, y, size)
    return xs


def contacts_column(drawing, layer, x, y0, y1, size, space):
    ys = spread(y0, y1, size, size + space)
    for y in ys:
        drawing.square(layer, x, y, size)
    return ys
