"""One row of PCell devices on a common pitch, wired to Metal2 tracks."""

from dataclasses import dataclass, field

import klayout.db as kdb

from phalatch.prims import geometry as geo


@dataclass
class Unit:
    letter: str                 # A or B for a matched device, D for a dummy, S for a switch
    cell: kdb.Cell
    nets: dict                  # terminal (D, G, S) to net
    x: float = 0.0
    activ: kdb.DBox = None
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def top(self):
        """Where the gate bar starts, less the endcap: the Activ top, or above a narrow finger's pads."""
        return max(gate.top for gate in self.gates) - geo.GATE_BAR_LOW


@dataclass
class Track:
    name: str
    net: str
    y: float
    box: kdb.DBox = None


def _device_geometry(canvas, cell):
    dbu = canvas.layout.dbu

    def boxes(name):
        found = set()
        for shape in cell.each_shape(canvas.layer(name)):
            if shape.is_box():
                found.add(shape.box.to_dtype(dbu))
        return sorted(found, key=lambda box: (box.left, box.bottom))

    activ = kdb.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).bbox().to_dtype(dbu)
    contacts = boxes("Cont")
    columns = [box for box in boxes("Metal1") if any(box.contains(contact.center()) for contact in contacts)]
    gates = boxes("GatPoly")
    if activ.empty() or not columns or not gates:
        raise ValueError(f"device cell {cell.name} has no Activ, contact columns or gates")
    return activ, columns, gates


class Row:
    """Units placed left to right with their Metal2 tracks below and above."""

    def __init__(self, canvas, kind, units, below, above, link_margin=0.0):
        self.canvas = canvas
        self.kind = kind
        self.units = units
        self.link_margin = link_margin
        self._place()
        top = max(unit.top for unit in units)
        self.top = top
        self.below = [Track(name, net, -(geo.FIRST_TRACK_BELOW + index * geo.TRACK_PITCH))
                      for index, (name, net) in enumerate(below)]
        self.above = [Track(name, net, top + geo.FIRST_TRACK_ABOVE + index * geo.TRACK_PITCH)
                      for index, (name, net) in enumerate(above)]

    # placement
    def _place(self):
        x = 0.0
        for unit in self.units:
            activ, columns, gates = _device_geometry(self.canvas, unit.cell)
            unit.x = geo.snap(x - activ.left)
            shift = kdb.DVector(unit.x, 0)
            unit.activ = activ.moved(shift)
            unit.columns = [box.moved(shift) for box in columns]
            unit.gates = [box.moved(shift) for box in gates]
            self.canvas.cell.insert(kdb.DCellInstArray(unit.cell.cell_index(), kdb.DTrans(unit.x, 0)))
            x = unit.activ.right + geo.UNIT_GAP

    @property
    def left(self):
        return self.units[0].activ.left

    @property
    def right(self):
        return self.units[-1].activ.right

    def track(self, net, side):
        for track in (self.below if side == "below" else self.above):
            if track.net == net:
                return track
        raise KeyError(f"no {side} track carries net {net}")

    # wiring
    def draw(self):
        below = lambda net: self.track(net, "below").y  # noqa: E731
        for unit in self.units:
            if unit.letter == "D":
                tie_dummy(self.canvas, unit, below(unit.nets["S"]))
            else:
                draw_columns(self.canvas, unit, below)
                draw_gate(self.canvas, unit, self.track(unit.nets["G"], "above").y)
        self._draw_tracks()
        if self.kind == "pmos":
            self._draw_implants()

    def _draw_tracks(self):
        left = self.left - self.link_margin - 0.1
        right = self.right + self.link_margin + 0.1
        half = geo.TRACK_WIDTH / 2
        for track in self.below + self.above:
            track.box = self.canvas.box("Metal2", left, track.y - half, right, track.y + half)

    def _draw_implants(self):
        self.canvas.box("pSD", self.left - 0.18, -0.30, self.right + 0.18, self.top + 0.30)
        self.canvas.box("NWell", self.left - 0.31, -0.31, self.right + 0.31, self.top + 0.31)

    def link(self, side, net_below, net_above):
        """Metal1 riser beyond one end of the row from a lower track to an upper one."""
        x = self.left - self.link_margin / 2 if side == "left" else self.right + self.link_margin / 2
        low = self.track(net_below, "below").y
        high = self.track(net_above, "above").y
        self.canvas.box("Metal1", x - geo.M1_WIDTH / 2, low, x + geo.M1_WIDTH / 2, high)
        self.canvas.via1(x, low)
        self.canvas.via1(x, high)

    def pins(self):
        return [geo.Pin(track.name, "Metal2", track.box, track.net) for track in self.below + self.above]


# unit wiring, shared with the mirrored rows (the canvas may map x)

def drop(canvas, column, y):
    """Metal1 strip from a contact column down to a track, with its Via1."""
    canvas.box("Metal1", column.left, y, column.right, column.bottom + 0.01)
    canvas.via1(column.center().x, y)


def draw_columns(canvas, unit, track_y):
    """Source columns (even) and drain columns (odd) dropped to their tracks."""
    for index, column in enumerate(unit.columns):
        net = unit.nets["S"] if index % 2 == 0 else unit.nets["D"]
        drop(canvas, column, track_y(net))


def gate_bar(canvas, unit):
    """Poly bar over the finger ends with one contact on each finger."""
    top = unit.top
    centres = [gate.center().x for gate in unit.gates]
    left = min(unit.gates[0].left, centres[0] - 0.15)
    right = max(unit.gates[-1].right, centres[-1] + 0.15)
    canvas.box("GatPoly", left, top + geo.GATE_BAR_LOW - 0.01, right, top + geo.GATE_BAR_HIGH)
    contact_y = top + geo.GATE_CONT_LOW + geo.CONT / 2
    for centre in centres:
        canvas.contact(centre, contact_y)
    low = top + geo.GATE_CONT_LOW
    canvas.box("Metal1", centres[0] - geo.CONT / 2 - 0.05, low, centres[-1] + geo.CONT / 2 + 0.05, low + geo.CONT)
    return centres, low + geo.CONT


def draw_gate(canvas, unit, track_y):
    """Gate bar and a riser from the middle of its strap up to the gate track."""
    centres, bar_top = gate_bar(canvas, unit)
    x = geo.snap((centres[0] + centres[-1]) / 2)
    canvas.box("Metal1", x - geo.M1_WIDTH / 2, bar_top - 0.05, x + geo.M1_WIDTH / 2, track_y)
    canvas.via1(x, track_y)


def tie_dummy(canvas, unit, body_y):
    """Gate, source and drain of a dummy tied to the body track by one Metal1 plate."""
    centres, bar_top = gate_bar(canvas, unit)
    first, last = unit.columns[0], unit.columns[-1]
    canvas.box("Metal1", first.left, first.bottom, last.right, bar_top)
    drop(canvas, first, body_y)
    return bar_top
