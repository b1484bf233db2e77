"""Shared drawing rules and shape helpers for the primitives."""

from dataclasses import dataclass

import klayout.db as kdb

from phalatch import kit

GRID = kit.GRID_UM

# Wiring pitch, in um, from the kit's rules with a little margin
TRACK_WIDTH = 0.20          # Metal2 under a Via1 or Via2 of 0.19
TRACK_PITCH = 0.42          # M2.b 0.21 space
VIA = 0.19                  # V1.a and V2.a
VIA_PAD_LONG = 0.29         # Metal1 0.05 endcap on two sides (V1.c1)
VIA_PAD_SHORT = 0.21        # Metal1 0.01 on the other two (V1.c)
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.20           # Cnt.b is 0.18
M1_WIDTH = 0.16
SPINE_WIDTH = 0.20          # Metal3 under a Via2
SPINE_SPACE = 0.25          # M3.b 0.21
UNIT_GAP = 0.26             # Activ to Activ between units, Act.b 0.21
FIRST_TRACK_BELOW = 0.40    # below the Activ bottom edge
GATE_BAR_LOW = 0.18         # poly bar starts where the PCell's endcap ends
GATE_BAR_HIGH = 0.48
GATE_CONT_LOW = 0.25        # Cnt.e wants 0.14 to Activ
FIRST_TRACK_ABOVE = 0.70    # above the Activ top edge

_kit = None


def layer_numbers(name):
    """GDS layer and datatype of a layer name such as Metal1 or Metal1.pin, from the kit."""
    global _kit
    if _kit is None:
        _kit = kit.load()
    return _kit.layer(name)


def flat_region(cell, name):
    """Merged shapes of a kit layer in a cell and all below it, in the cell's database units."""
    layout = cell.layout()
    index = layout.find_layer(*layer_numbers(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def dbox(x1, y1, x2, y2):
    return kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: kdb.DBox
    net: str


class Canvas:
    """A cell with named layers, drawing in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = layer_numbers(name)
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x1, y1, x2, y2):
        shape_box = dbox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(shape_box)
        return shape_box

    def label(self, metal, text, box):
        self.cell.shapes(self.layer(metal + ".pin")).insert(box)
        self.cell.shapes(self.layer(metal + ".text")).insert(kdb.DText(text, kdb.DTrans(box.center().x, box.center().y)))

    def via1(self, x, y, horizontal=True):
        """Via1 with its Metal1 pad and Metal2 landing, centred on (x, y)."""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        if horizontal:
            self.box("Metal1", x - VIA_PAD_LONG / 2, y - VIA_PAD_SHORT / 2, x + VIA_PAD_LONG / 2, y + VIA_PAD_SHORT / 2)
        else:
            self.box("Metal1", x - VIA_PAD_SHORT / 2, y - VIA_PAD_LONG / 2, x + VIA_PAD_SHORT / 2, y + VIA_PAD_LONG / 2)

    def via2(self, x, y):
        half = VIA / 2
        self.box("Via2", x - half, y - half, x + half, y + half)

    def via3(self, x, y):
        half = VIA / 2
        self.box("Via3", x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        half = CONT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def shapes_bbox(self, name):
        region = kdb.Region(self.cell.begin_shapes_rec(self.layer(name)))
        return region.bbox().to_dtype(self.layout.dbu)


def contacts_along(length, pitch=CONT + CONT_SPACE, margin=0.1):
    """Centres of contacts spread over a run of the given length."""
    usable = length - 2 * margin - CONT
    if usable < 0:
        return []
    count = int(usable // pitch) + 1
    start = (length - (count - 1) * pitch) / 2
    return [snap(start + index * pitch) for index in range(count)]


def write_gds(cell, path):
    """Write a cell and its children to GDS under a temporary name, then rename it into place."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    partial = path.with_name(f".{path.name}.partial")
    cell.layout().write(str(partial), options)
    partial.replace(path)
    return path
