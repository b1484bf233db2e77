"""Side-by-side pairs (pattern ADB): A and B drawn as mirror images about the axis dummy."""

import klayout.db as kdb

from phalatch.prims import base
from phalatch.prims import geometry as geo
from phalatch.prims.row import Unit, _device_geometry, draw_columns, draw_gate, drop, gate_bar, tie_dummy

CROSS_X = 0.45          # legs of a crossing at +-CROSS_X from the axis
CROSS_STEP = 0.50       # Metal3 leg from y_c - CROSS_STEP to y_c + CROSS_STEP
AXIS_FINGERS = 2        # the axis dummy is wide enough to carry a crossing
OUTER_FINGERS = 1
TRACK_END = 0.145       # Via2 or Via1 centre to the end of its track: 0.095 + 0.05 endcap
INNER_OVERHANG = 0.10


class Side:
    """Draws in distance u from the axis; sign -1 gives the mirror image on the left."""

    def __init__(self, canvas, sign):
        self.canvas = canvas
        self.sign = sign

    def box(self, name, u1, y1, u2, y2):
        return self.canvas.box(name, self.sign * u1, y1, self.sign * u2, y2)

    def via1(self, u, y, horizontal=True):
        self.canvas.via1(self.sign * u, y, horizontal)

    def via2(self, u, y):
        self.canvas.via2(self.sign * u, y)

    def contact(self, u, y):
        self.canvas.contact(self.sign * u, y)

    def place(self, cell, u):
        trans = kdb.DTrans(u, 0.0) if self.sign > 0 else kdb.DTrans(kdb.DTrans.M90, -u, 0.0)
        self.canvas.cell.insert(kdb.DCellInstArray(cell.cell_index(), trans))


def unit_at(canvas, cell, letter, nets, u):
    """A unit whose Activ starts at u, with its geometry in u."""
    activ, columns, gates = _device_geometry(canvas, cell)
    shift = kdb.DVector(geo.snap(u - activ.left), 0)
    return Unit(letter, cell, nets, x=shift.x, activ=activ.moved(shift),
                columns=[box.moved(shift) for box in columns], gates=[box.moved(shift) for box in gates])


def draw_crossing(canvas, sign, y_low, y_high):
    """Two nets crossing the axis as a twisted pair.

    The Metal2 net runs from -CROSS_X on the low track to +CROSS_X on the high track, and the other net
    from +CROSS_X low to -CROSS_X high on a Metal3 leg of fixed size; sign -1 mirrors both.
    """
    side = Side(canvas, sign)
    c, half = CROSS_X, geo.TRACK_WIDTH / 2
    y_c = geo.snap((y_low + y_high) / 2)
    y_n, y_a = y_c - CROSS_STEP, y_c + CROSS_STEP
    if y_n < y_low or y_a > y_high:
        raise base.ParameterError(f"the row is too short for a crossing: tracks at {y_low:.3f} and {y_high:.3f} um")

    # the Metal2 net, which hops onto Metal3 on its low leg so that both nets pass the same two Via2s
    # and the same length, and so the same resistance
    side.box("Metal2", -c - half, y_low - half, -c + half, y_n + TRACK_END)
    side.via2(-c, y_n)
    side.box("Metal3", -c - half, y_n - TRACK_END, -c + half, y_c + TRACK_END)
    side.via2(-c, y_c)
    side.box("Metal2", -c - TRACK_END, y_c - half, c + half, y_c + half)
    side.box("Metal2", c - half, y_c - half, c + half, y_high + half)

    # the Metal3 net, Metal2 legs at its ends; it climbs on the axis, so that it passes over the Metal2
    # net at one point only
    side.box("Metal2", c - half, y_low - half, c + half, y_n + TRACK_END)
    side.via2(c, y_n)
    side.box("Metal3", -half, y_n - half, c + TRACK_END, y_n + half)
    side.box("Metal3", -half, y_n - half, half, y_a + half)
    side.box("Metal3", -c - TRACK_END, y_a - half, half, y_a + half)
    side.via2(-c, y_a)
    side.box("Metal2", -c - half, y_a - TRACK_END, -c + half, y_high + half)
    return y_c


class Half:
    """One device and its outer dummies on one side of the axis."""

    def __init__(self, canvas, sign, device_cell, dummy_cell, nets, dummies, inner):
        self.side = Side(canvas, sign)
        self.units = [unit_at(canvas, device_cell, "A" if sign < 0 else "B", nets, inner)]
        for _ in range(dummies):
            u = self.units[-1].activ.right + geo.UNIT_GAP
            self.units.append(unit_at(canvas, dummy_cell, "D", {"D": "B", "G": "B", "S": "B"}, u))
        for unit in self.units:
            self.side.place(unit.cell, unit.x)

    @property
    def device(self):
        return self.units[0]

    @property
    def outer(self):
        return self.units[-1].activ.right

    def draw(self, below, gate_y, body_y):
        device = self.device
        draw_columns(self.side, device, below)
        draw_gate(self.side, device, gate_y)
        for dummy in self.units[1:]:
            tie_dummy(self.side, dummy, body_y)

    def track(self, u_in, y, full=True):
        """A track of the device's own net from u_in outwards, over the outer dummies where full."""
        half = geo.TRACK_WIDTH / 2
        end = self.outer if full else self.device.activ.right
        return self.side.box("Metal2", u_in, y - half, end + INNER_OVERHANG, y + half)


def check_metal2(gates, metal2):
    allowed = {"drains": ("DA", "DB"), "crossed": ("GA", "GB")}.get(gates)
    if allowed is None:
        return
    if metal2 not in allowed:
        raise base.ParameterError(f"metal2: '{metal2}' must name the gate net that crosses on Metal2, "
                                  f"{allowed[0]} or {allowed[1]}")


def adb_pair(kind, w, wb, l, nf, dummies, sources, gates, metal2, canvas, cache, reach="dummies"):
    """Draw the pair into canvas and return its pins, ports and device lines.

    gates: 'own' brings GA and GB out above each device, 'drains' ties each gate to the other drain, and
    'crossed' takes each gate across the axis to a pin under the other device. reach: the drain tracks
    and the crossed gates' low tracks run out over the outer dummies ('dummies') or stop at the device.
    """
    full = reach == "dummies"
    source_a, source_b = ("S", "S") if sources == "common" else ("SA", "SB")
    gate_a, gate_b = {"own": ("GA", "GB"), "drains": ("DB", "DA"), "crossed": ("GA", "GB")}[gates]
    nets_a = {"D": "DA", "G": gate_a, "S": source_a}
    nets_b = {"D": "DB", "G": gate_b, "S": source_b}

    axis_width = max(w, wb) / nf
    requests = {
        "A": base.request(kind, w, l, nf),
        "B": base.request(kind, wb, l, nf),
        "DA": base.request(kind, w / nf * OUTER_FINGERS, l, OUTER_FINGERS),
        "DB": base.request(kind, wb / nf * OUTER_FINGERS, l, OUTER_FINGERS),
        "axis": base.request(kind, axis_width * AXIS_FINGERS, l, AXIS_FINGERS),
    }
    cells = base.device_cells(canvas.layout, list(requests.values()), cache)

    # axis dummy centred on x = 0
    axis = unit_at(canvas, cells[requests["axis"]], "D", {"D": "B", "G": "B", "S": "B"}, 0.0)
    axis_shift = kdb.DVector(geo.snap(-axis.activ.width() / 2), 0)
    axis = unit_at(canvas, axis.cell, "D", axis.nets, axis_shift.x)
    canvas.cell.insert(kdb.DCellInstArray(axis.cell.cell_index(), kdb.DTrans(axis.x, 0.0)))

    inner = axis.activ.right + geo.UNIT_GAP
    left = Half(canvas, -1, cells[requests["A"]], cells[requests["DA"]], nets_a, dummies, inner)
    right = Half(canvas, 1, cells[requests["B"]], cells[requests["DB"]], nets_b, dummies, inner)
    top = max(unit.top for unit in [axis, *left.units, *right.units])

    # tracks from the row outwards; the crossing's low track comes first
    names_below = (["X"] if gates == "crossed" else []) + ["D", "S", "B"]
    below_y = {name: -(geo.FIRST_TRACK_BELOW + index * geo.TRACK_PITCH) for index, name in enumerate(names_below)}
    gate_y = top + geo.FIRST_TRACK_ABOVE
    below_of = {"DA": "D", "DB": "D", "S": "S", "SA": "S", "SB": "S", "B": "B"}

    left.draw(lambda net: below_y[below_of[net]], gate_y, below_y["B"])
    right.draw(lambda net: below_y[below_of[net]], gate_y, below_y["B"])

    crossing = gates != "own"
    low = "X" if gates == "crossed" else "D"
    pins = []

    # drain tracks and the low tracks of crossed gates reach over the dummies, where the block lands its
    # spines; gate and split source tracks stop at the device
    def own_track(half, name, y, net, linked, pin=True, full=False):
        u_in = CROSS_X - TRACK_END if linked else half.device.activ.left - INNER_OVERHANG
        box = half.track(u_in, y, full)
        if pin:
            pins.append(geo.Pin(name, "Metal2", box, net))

    own_track(left, "DA", below_y["D"], "DA", crossing and low == "D", full=full)
    own_track(right, "DB", below_y["D"], "DB", crossing and low == "D", full=full)
    if gates == "crossed":
        own_track(left, "GB", below_y["X"], "GB", True, full=full)
        own_track(right, "GA", below_y["X"], "GA", True, full=full)
    own_track(left, "GA", gate_y, gate_a, crossing, pin=not crossing)
    own_track(right, "GB", gate_y, gate_b, crossing, pin=not crossing)

    span = (-left.outer - INNER_OVERHANG, right.outer + INNER_OVERHANG)
    half = geo.TRACK_WIDTH / 2
    if sources == "split":
        own_track(left, "SA", below_y["S"], "SA", False)
        own_track(right, "SB", below_y["S"], "SB", False)
    else:
        box = canvas.box("Metal2", span[0], below_y["S"] - half, span[1], below_y["S"] + half)
        pins.append(geo.Pin("S", "Metal2", box, "S"))
    box = canvas.box("Metal2", span[0], below_y["B"] - half, span[1], below_y["B"] + half)
    pins.append(geo.Pin("B", "Metal2", box, "B"))

    # axis dummy: one body-tied Metal1 plate from the body track up past the crossing
    _, bar_top = gate_bar(canvas, axis)
    first, last = axis.columns[0], axis.columns[-1]
    plate_top = gate_y + geo.TRACK_WIDTH / 2 + 0.10 if crossing else bar_top
    canvas.box("Metal1", first.left, first.bottom, last.right, plate_top)
    middle = min(axis.columns, key=lambda column: abs(column.center().x))
    if abs(middle.center().x) < 1e-6:
        drop(canvas, middle, below_y["B"])
    else:
        drop(canvas, first, below_y["B"])
        drop(canvas, last, below_y["B"])
    if crossing:
        canvas.box("Metal1", first.left, below_y["B"], last.right, first.bottom + 0.01)
        canonical = "DA" if gates == "drains" else "GB"
        draw_crossing(canvas, 1 if metal2 == canonical else -1, below_y[low], gate_y)

    if kind == "pmos":
        canvas.box("pSD", -left.outer - 0.18, -0.30, right.outer + 0.18, top + 0.30)
        canvas.box("NWell", -left.outer - 0.31, -0.31, right.outer + 0.31, top + 0.31)

    ports = ["DA", "DB"] + ([] if gates == "drains" else ["GA", "GB"]) + sorted({source_a, source_b}) + ["B"]
    lines = [
        base.device_line("A", "DA", gate_a, source_a, "B", kind, w, l, nf),
        base.device_line("B", "DB", gate_b, source_b, "B", kind, wb, l, nf),
    ]
    return pins, ports, lines
