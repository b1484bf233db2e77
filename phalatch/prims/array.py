"""Array of one unit device with a gate pin per unit, shared rails and a dummy border."""

import klayout.db as kdb

from phalatch.prims import base
from phalatch.prims import geometry as geo
from phalatch.prims.mirrored import unit_at
from phalatch.prims.row import draw_columns, draw_gate, tie_dummy

RISER_IN = 0.35         # source and drain risers from the outer dummies' Activ
RISER_OUT = 0.95        # body riser on the left, outside the source riser
TRACK_LEFT = 1.45        # keeps the ring tie's Via1 at the body track's end clear of the body riser
TRACK_RIGHT = 0.70
STUB_HEIGHT = 0.30      # gate pins on Metal2, tall enough for M2's least area on a one-finger unit
MAX_UNITS = 64


class Shifted:
    """A canvas seen from a row drawn at height dy."""

    def __init__(self, canvas, dy):
        self.canvas = canvas
        self.dy = dy

    def box(self, name, x1, y1, x2, y2):
        return self.canvas.box(name, x1, y1 + self.dy, x2, y2 + self.dy)

    def via1(self, x, y, horizontal=True):
        self.canvas.via1(x, y + self.dy, horizontal)

    def contact(self, x, y):
        self.canvas.contact(x, y + self.dy)


def check_shape(rows, columns):
    for label, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise base.ParameterError(f"{label}: {value!r} must be a whole number, 1 or more")
    if rows * columns > MAX_UNITS:
        raise base.ParameterError(f"rows, columns: {rows} x {columns} is {rows * columns} units, more than "
                                  f"{MAX_UNITS}")


def centroid_order(rows, columns):
    """(row, column) of the units in gate order.

    The middle unit comes first where both counts are odd, then each unit followed by its image through
    the centre, nearest the centre first, so every prefix of even length (odd, with a middle unit) has
    its centroid on the centre.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    places = [(row, column) for row in range(rows) for column in range(columns)]

    def distance(place):
        return (place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2

    order, taken = [], set()
    for place in sorted(places, key=lambda place: (distance(place), place)):
        if place in taken:
            continue
        image = (rows - 1 - place[0], columns - 1 - place[1])
        for item in dict.fromkeys([place, image]):
            order.append(item)
            taken.add(item)
    return order


def unit_array(kind="nmos", w=1.0, l=0.13, nf=1, rows=2, columns=2, layout=None, name="unit_array",
               labels=True, cache=None):
    """rows x columns units of width w and nf fingers, unit k's gate on pin Gk, in a ring of dummy units.

    Sources and drains run on Metal2 tracks below each row, joined at the ends of the rows by Metal1
    risers into pins S and D. Dummies are tied to the body B.
    """
    kind = base.device_kind(kind)
    base.check_common(kind, w, l, nf)
    check_shape(rows, columns)
    canvas = base.new_cell(layout, name)
    request = base.request(kind, w, l, nf)
    cell = base.device_cells(canvas.layout, [request], cache)[request]

    gate_of = {place: index for index, place in enumerate(centroid_order(rows, columns))}
    tie = {"D": "B", "G": "B", "S": "B"}

    # one row of units to learn the pitch
    probe = unit_at(canvas, cell, "D", tie, 0.0)
    pitch_x = probe.activ.width() + geo.UNIT_GAP
    top = probe.top
    track_y = {net: -(geo.FIRST_TRACK_BELOW + index * geo.TRACK_PITCH) for index, net in enumerate("DSB")}
    gate_y = top + geo.FIRST_TRACK_ABOVE
    pitch_y = geo.snap(gate_y - track_y["B"] + geo.TRACK_PITCH + STUB_HEIGHT / 2)

    left = 0.0
    right = left + (columns + 2) * pitch_x - geo.UNIT_GAP
    track_left, track_right = left - TRACK_LEFT - 0.1, right + TRACK_RIGHT + 0.1
    half = geo.TRACK_WIDTH / 2
    pins = []

    for line in range(rows + 2):
        dy = geo.snap(line * pitch_y)
        row_canvas = Shifted(canvas, dy)
        border = line in (0, rows + 1)
        for slot in range(columns + 2):
            unit = unit_at(canvas, cell, "D", tie, left + slot * pitch_x)
            canvas.cell.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(unit.x, dy)))
            if border or slot in (0, columns + 1):
                tie_dummy(row_canvas, unit, track_y["B"])
                continue
            gate = f"G{gate_of[(line - 1, slot - 1)]}"
            unit.letter, unit.nets = gate, {"D": "D", "G": gate, "S": "S"}
            draw_columns(row_canvas, unit, lambda net: track_y[net])
            draw_gate(row_canvas, unit, gate_y)
            stub = geo.dbox(unit.activ.left, dy + gate_y - STUB_HEIGHT / 2,
                            unit.activ.right, dy + gate_y + STUB_HEIGHT / 2)
            canvas.box("Metal2", stub.left, stub.bottom, stub.right, stub.top)
            pins.append(geo.Pin(gate, "Metal2", stub, gate))

        # rails of this row
        for net in ("B",) if border else "DSB":
            y = dy + track_y[net]
            box = canvas.box("Metal2", track_left, y - half, track_right, y + half)
            pins.append(geo.Pin(net, "Metal2", box, net))

    # risers joining the rows' rails
    unit_rows = range(1, rows + 1)
    _riser(canvas, left - RISER_IN, [track_y["S"] + line * pitch_y for line in unit_rows])
    _riser(canvas, right + RISER_IN, [track_y["D"] + line * pitch_y for line in unit_rows])
    _riser(canvas, left - RISER_OUT, [track_y["B"] + step * pitch_y for step in range(rows + 2)])

    if kind == "pmos":
        height = (rows + 1) * pitch_y + top
        canvas.box("pSD", left - 0.18, -0.30, right + 0.18, height + 0.30)
        canvas.box("NWell", left - 0.31, -0.31, right + 0.31, height + 0.31)

    pins.sort(key=lambda pin: (pin.name[0] != "G", len(pin.name), pin.name))
    if labels:
        base.label_pins(canvas, pins)
    count = rows * columns
    gates = [f"G{index}" for index in range(count)]
    lines = [base.device_line(str(index), "D", gate, "S", "B", kind, w, l, nf) for index, gate in enumerate(gates)]
    ports = gates + ["D", "S", "B"]
    return base.Primitive(canvas.cell, base.subckt(name, ports, lines), pins)


def _riser(canvas, x, ys):
    ys = [geo.snap(y) for y in ys]
    canvas.box("Metal1", x - geo.M1_WIDTH / 2, min(ys), x + geo.M1_WIDTH / 2, max(ys))
    for y in ys:
        canvas.via1(x, y)
