"""Both latches drawn compact, so that each latch node stays within two rows.

The INN half is drawn once, in a cell of its own, and placed twice: as it is on the right and as its
mirror image on the left. Only the three pairs, whose twisted gate crossings sit on the axis, are
placed whole in the top cell. The rows from the top down are the PMOS row (T1 and T2, CT1 and CT2,
IP1 and IP2), the pair whose drains are A with the inverter NMOS above its outer end, and the pair
whose drains are B upside down with the two halves of T7 at its ends. In the 9T the A row is the input
pair and the B row the NMOS latch pair; in the 11T the A row is the NMOS latch pair and the B row the
input pair, and CT3 and CT4 stand between T1 and T2 and the chargers of A, lifted so that their tracks
clear the A line.
"""

from dataclasses import dataclass

import klayout.db as kdb

from phalatch import prims, sizing
from phalatch.prims import geometry as geo

PITCH = geo.TRACK_PITCH
HALF = geo.TRACK_WIDTH / 2
PMOS_GAP = 0.30           # Activ to Activ between PMOS switches in the one n-well
NMOS_GAP = 0.30
TRACK_CLEAR = 0.35        # M2.b, and the 0.1 um that a switch's tracks reach past its Activ
IP_LIFT = 0.30            # IP1's Activ above the row, so that its gate track lands on the A line
CLK_ABOVE_GATES = 0.50    # the CLK line above the gate tracks of T1 and T2
TIE_ABOVE_CLK = 0.50      # Metal1 of the n-well tie clear of the CLK line's Via1 pads
PAD = 0.38                # a square Metal3 pad of M3.d's least area
RING_MARGIN = 0.35        # NW.f wants 0.24 from the n-well to the ring's tap
B_CHARGER_LIFT = 2 * PITCH    # CT3 and CT4 sit two tracks up, so their drain and source tracks pass over A's
PLATE_CLEAR = 0.12        # the 11T's A row: its axis plate reaches past its gate track, under T1 and T2's body via


@dataclass
class Placed:
    primitive: prims.Primitive
    trans: kdb.DTrans

    def pin(self, name):
        boxes = [self.trans * pin.box for pin in self.primitive.pins if pin.name == name]
        if not boxes:
            raise ValueError(f"{self.primitive.cell.name} has no pin {name}")
        return boxes[0]

    @property
    def box(self):
        return self.trans * self.primitive.cell.dbbox()

    def activ(self, canvas):
        region = kdb.Region(self.primitive.cell.begin_shapes_rec(canvas.layer("Activ")))
        return self.trans * region.bbox().to_dtype(canvas.layout.dbu)


def _metal2_top(placed, canvas):
    """Centre of the highest Metal2 track of a placed primitive."""
    region = kdb.Region(placed.primitive.cell.begin_shapes_rec(canvas.layer("Metal2")))
    top = max((placed.trans * polygon.bbox().to_dtype(canvas.layout.dbu)).top for polygon in region.each())
    return top - HALF


def _upright(u, y):
    return kdb.DTrans(u, y)


def _flipped(u, y):
    """Mirrored about the horizontal, so the tracks come above the device and the gate below."""
    return kdb.DTrans(kdb.DTrans.M0, u, y)


def _same(table, left, right):
    a, b = table[left], table[right]
    if (a.w, a.l, a.nf) != (b.w, b.l, b.nf):
        raise ValueError(f"{left} and {right} are drawn as mirror images and need one size, got "
                         f"{a.w}/{a.l}/{a.nf} and {b.w}/{b.l}/{b.nf}")
    return b


def _line(canvas, y, left, right):
    """A Metal2 track between two x, centred on y."""
    return canvas.box("Metal2", left, y - HALF, right, y + HALF)


def _join(canvas, boxes):
    """Metal2 over the gaps between tracks that lie on one line."""
    boxes = sorted(boxes, key=lambda box: box.left)
    for first, second in zip(boxes, boxes[1:]):
        if abs(first.center().y - second.center().y) > 1e-6:
            raise ValueError(f"tracks at y {first.center().y:.3f} and {second.center().y:.3f} are not on one line")
        if second.left > first.right:
            _line(canvas, first.center().y, first.right - 0.01, second.left + 0.01)


def _riser(canvas, x, y_from, y_to, layer="Metal3"):
    """A vertical Metal3 wire between two Metal2 tracks, with a Via2 on each."""
    low, high = sorted((y_from, y_to))
    end = geo.VIA / 2 + 0.05
    canvas.box(layer, x - HALF, low - end, x + HALF, high + end)
    canvas.via2(x, y_from)
    canvas.via2(x, y_to)


def _units(placed, canvas):
    """Each Activ island of a placed primitive, left to right, with the x of its contact columns."""
    dbu = canvas.layout.dbu
    cell = placed.primitive.cell
    contacts = kdb.Region(cell.begin_shapes_rec(canvas.layer("Cont")))
    units = []
    for polygon in kdb.Region(cell.begin_shapes_rec(canvas.layer("Activ"))).merged().each():
        box = (placed.trans * polygon.bbox().to_dtype(dbu))
        inside = contacts.interacting(kdb.Region(polygon))
        columns = sorted({round((placed.trans * contact.bbox().to_dtype(dbu)).center().x, 4)
                          for contact in inside.each()})
        units.append((box, columns))
    return sorted(units, key=lambda unit: unit[0].left)


def _unit_over(placed, canvas, track):
    """The Activ island whose centre lies within a track's span, and its columns."""
    for box, columns in _units(placed, canvas):
        if track.left <= box.center().x <= track.right:
            return box, columns
    raise ValueError(f"{placed.primitive.cell.name} has no device under the track at x {track.left:.3f} "
                     f"to {track.right:.3f} um")


def primitives(layout, table, cache, variant="9t"):
    """The three pairs and the INN half's switches, drawn but not placed."""
    sizes = sizing.by_name(table)
    common = dict(layout=layout, labels=False, cache=cache)

    def pair(function, a, b, **options):
        first, second = sizes[a], sizes[b]
        if (first.kind, first.l, first.nf) != (second.kind, second.l, second.nf):
            raise ValueError(f"{a} and {b}: a mirrored pair needs one device type, length and finger count")
        return function(first.kind, first.w, first.l, first.nf, "ADB", 1, options.pop("sources"), wb=second.w,
                        name=f"strongarm_{a.lower()}{b.lower()}", reach="device", **options, **common)

    def switch(name, w=None, nf=None):
        device = sizes[name]
        return prims.switch(device.kind, w or device.w, device.l, nf or device.nf,
                            name=f"strongarm_{name.lower()}", **common)

    twins = [("CT1", "CT2"), ("IP1", "IP2"), ("IN1", "IN2")] + ([("CT3", "CT4")] if variant == "11t" else [])
    for left, right in twins:
        _same(sizes, left, right)
    tail = sizes["T7"]
    if tail.nf % 2:
        raise ValueError(f"T7 is drawn as two halves at the ends of the lowest row and needs an even "
                         f"number of fingers, got {tail.nf}")
    parts = {
        "p_pair": pair(prims.cross_coupled, "T1", "T2", sources="common", metal2="DA"),
        "charger": switch("CT2"),
        "inv_p": switch("IP2"),
        "inv_n": switch("IN2"),
        "tail": switch("T7", w=tail.w / 2, nf=tail.nf // 2),
    }
    if variant == "9t":
        parts["a_pair"] = pair(prims.diff_pair, "T5", "T6", sources="split")
        parts["b_pair"] = pair(prims.diff_pair, "T3", "T4", sources="common", crossed=True, metal2="GA")
    else:
        parts["a_pair"] = pair(prims.cross_coupled, "T3", "T4", sources="split", metal2="DB")
        parts["b_pair"] = pair(prims.diff_pair, "T5", "T6", sources="common")
        parts["b_charger"] = switch("CT4")
    return parts


@dataclass
class Plan:
    """Every placement of the floorplan and the lines the wiring runs on.

    a_pair is the pair whose drains are A (the 9T's input pair, the 11T's NMOS latch pair) and b_pair the
    one whose drains are B; b_charger is CT4, which only the 11T has.
    """
    p_pair: Placed
    a_pair: Placed
    b_pair: Placed
    charger: Placed
    inv_p: Placed
    inv_n: Placed
    tail: Placed
    a_line: float
    clk_line: float
    tie_line: float
    b_charger: Placed | None = None


def place(parts, canvas):
    """Rows from the PMOS row down; y = 0 is the bottom of the PMOS Activ."""
    p_pair = Placed(parts["p_pair"], _upright(0, 0))
    a_line = p_pair.pin("DB").center().y
    lowest = min(p_pair.pin(name).center().y for name in ("DB", "S", "B"))
    right_edge = p_pair.activ(canvas).right

    # PMOS row: CT4 (11T) and the charger beside T2's dummy, IP2 beyond them upside down with its gate
    # on the A line
    b_charger = None
    if "b_charger" in parts:
        b_charger = Placed(parts["b_charger"], _upright(0, 0))
        b_charger.trans = _upright(geo.snap(right_edge + PMOS_GAP - b_charger.activ(canvas).left), B_CHARGER_LIFT)
        right_edge = b_charger.activ(canvas).right
    charger = Placed(parts["charger"], _upright(0, 0))
    charger.trans = _upright(geo.snap(right_edge + PMOS_GAP - charger.activ(canvas).left), 0)

    # A row: its highest track one pitch under the PMOS row's lowest, a little more where its gates cross
    # (the 11T's NMOS latch pair)
    a_pair = Placed(parts["a_pair"], _upright(0, 0))
    gap = PITCH + (PLATE_CLEAR if b_charger else 0.0)
    a_pair.trans = _upright(0, geo.snap(lowest - gap - _metal2_top(a_pair, canvas)))
    body = a_pair.pin("B").center().y

    # IP2 upside down with its gate track on the A line, IN2 under it with its own there too, so that
    # one via joins both gates; the column stands clear of the chargers and of the A row
    inv_p = Placed(parts["inv_p"], _flipped(0, 0))
    lift = geo.snap(a_line - inv_p.pin("G").center().y)
    inv_n = Placed(parts["inv_n"], _upright(0, 0))
    drop = geo.snap(a_line - inv_n.pin("G").center().y)
    charger_tracks = max(charger.pin(name).right for name in ("D", "S", "G"))
    column = max(charger.activ(canvas).right + PMOS_GAP, charger_tracks + TRACK_CLEAR,
                 a_pair.box.right + NMOS_GAP)
    inv_p.trans = _flipped(geo.snap(column - inv_p.activ(canvas).left), lift)
    inv_n.trans = _upright(geo.snap(column - inv_n.activ(canvas).left), drop)

    # B row upside down, its body track one pitch under the A row's. One shared body track would put
    # the two pairs' dummy vias too close
    b_pair = Placed(parts["b_pair"], _flipped(0, 0))
    b_pair.trans = _flipped(0, geo.snap(body - PITCH - b_pair.pin("B").center().y))
    body = b_pair.pin("B").center().y
    tail_line = b_pair.pin("S").center().y

    # tail halves at the ends of the row, drain on the tail line and source on the body line
    tail = Placed(parts["tail"], _flipped(0, 0))
    shift = geo.snap(tail_line - tail.pin("D").center().y)
    tail.trans = _flipped(0, shift)
    tail.trans = _flipped(geo.snap(b_pair.activ(canvas).right + NMOS_GAP - tail.activ(canvas).left), shift)
    if abs(tail.pin("S").center().y - body) > 1e-6:
        raise ValueError("T7's source track misses the body line of the NMOS pairs")

    # CLK runs over the gate tracks of T1 and T2 and the chargers, at a charger's own gate track or a
    # pitch clear of it, and the n-well tie over CLK
    gates = _metal2_top(p_pair, canvas)
    charger_gates = [placed.pin("G").center().y for placed in (charger, b_charger) if placed]
    clk_line = max(*charger_gates, gates + CLK_ABOVE_GATES,
                   max(inv_p.pin(name).center().y for name in ("D", "S")) + PITCH)
    for gate in sorted(charger_gates):
        if gate + 1e-6 < clk_line < gate + PITCH:
            clk_line = gate + PITCH
    clk_line = geo.snap(clk_line)
    tie_line = geo.snap(clk_line + TIE_ABOVE_CLK)
    return Plan(p_pair, a_pair, b_pair, charger, inv_p, inv_n, tail, a_line, clk_line, tie_line, b_charger)


def _reach(canvas, track, x):
    """The track lengthened on its own line until a via at x lands on it."""
    end = geo.VIA / 2 + 0.05
    y = track.center().y
    if x + end > track.right:
        _line(canvas, y, track.right - 0.01, x + end)
    if x - end < track.left:
        _line(canvas, y, x - end, track.left + 0.01)


def _stack(canvas, x, y):
    """Via2, a Metal3 pad and Via3 from a Metal2 track up to Metal4."""
    pad = PAD / 2
    canvas.via2(x, y)
    canvas.box("Metal3", x - pad, y - pad, x + pad, y + pad)
    canvas.via3(x, y)


def _riser_at(canvas, x, levels, layer="Metal3"):
    """A vertical Metal3 wire over the given Metal2 tracks, with a Via2 on each."""
    low, high = min(levels), max(levels)
    end = geo.VIA / 2 + 0.05
    canvas.box(layer, x - HALF, low - end, x + HALF, high + end)
    for y in levels:
        canvas.via2(x, y)


def _lift_gate(canvas, placed, clk_line):
    """A switch's gate track joined to the CLK line above it by Metal1 over the gate."""
    gate = placed.pin("G")
    if gate.center().y < clk_line - 1e-6:
        x = geo.snap(_unit_over(placed, canvas, gate)[0].center().x)
        canvas.box("Metal1", x - geo.M1_WIDTH / 2, gate.center().y, x + geo.M1_WIDTH / 2, clk_line)
        canvas.via1(x, clk_line)


def draw_half(canvas, plan):
    """The INN half: its switches and every wire of the half, in x >= 0."""
    switches = [plan.charger, plan.inv_p, plan.inv_n, plan.tail] + ([plan.b_charger] if plan.b_charger else [])
    for placed in switches:
        canvas.cell.insert(kdb.DCellInstArray(placed.primitive.cell.cell_index(), placed.trans))

    # one pSD over the chargers and IP2, whose own pSD boxes stand closer than pSD.b allows
    pmos = [placed.activ(canvas) for placed in (plan.b_charger, plan.charger, plan.inv_p) if placed]
    canvas.box("pSD", min(box.left for box in pmos) - 0.18, min(box.bottom for box in pmos) - 0.30,
               max(box.right for box in pmos) + 0.18, max(box.top for box in pmos) + 0.30)

    # A line: T2's drain track, the charger's drain, both inverter gates
    _join(canvas, [plan.p_pair.pin("DB"), plan.charger.pin("D"), plan.inv_p.pin("G"), plan.inv_n.pin("G")])

    # VDD line under it: T2's source track and the charger's
    _join(canvas, [plan.p_pair.pin("S"), plan.charger.pin("S")])

    # columns of the A row's INN device; the drain in the middle takes the A riser, the outer source
    # the B riser
    source_track = plan.a_pair.pin("SB")
    columns = _unit_over(plan.a_pair, canvas, source_track)[1]
    drains = columns[1::2]
    middle = (columns[0] + columns[-1]) / 2
    a_x = min(drains, key=lambda x: (abs(x - middle), x))
    b_x = columns[-1]
    if b_x - a_x < geo.TRACK_WIDTH + geo.SPINE_SPACE:
        raise ValueError(f"the A row's device is too narrow for its A and B risers ({a_x:.3f} and {b_x:.3f} um)")
    a_tracks = [plan.p_pair.pin("DB"), plan.a_pair.pin("DB")]
    if plan.b_charger is None:
        a_tracks.append(plan.b_pair.pin("GA"))
    b_tracks = [source_track, plan.b_pair.pin("DB")]
    for x, tracks in ((a_x, a_tracks), (b_x, b_tracks)):
        for track in tracks:
            _reach(canvas, track, x)
        _riser_at(canvas, x, [track.center().y for track in tracks])

    # CT4's drain: B's source track runs out under it and climbs to its drain track
    if plan.b_charger:
        drain = plan.b_charger.pin("D")
        x = _unit_over(plan.b_charger, canvas, drain)[1][-1]
        _reach(canvas, source_track, x)
        _riser_at(canvas, x, [source_track.center().y, drain.center().y])

    # tail and body lines of the B row reach the tail half
    _join(canvas, [plan.b_pair.pin("S"), plan.tail.pin("D")])
    _join(canvas, [plan.b_pair.pin("B"), plan.tail.pin("S")])

    # output: IP2's drain over IN2's
    inverter = plan.inv_p.pin("D")
    out_x = _unit_over(plan.inv_p, canvas, inverter)[1][-1]
    output = [plan.inv_n.pin("D").center().y, inverter.center().y]
    _riser_at(canvas, out_x, output)

    # VDD risers to the tie: over T2's outer dummy, with CT4's source track run in to it, and from
    # IP2's source
    vdd_x = geo.snap(_units(plan.p_pair, canvas)[-1][0].center().x)
    levels = [plan.p_pair.pin("B").center().y, plan.p_pair.pin("S").center().y, plan.tie_line]
    if plan.b_charger:
        source = plan.b_charger.pin("S")
        _reach(canvas, source, vdd_x)
        levels.append(source.center().y)
    _riser_at(canvas, vdd_x, levels)
    source = plan.inv_p.pin("S")
    ip_x = _unit_over(plan.inv_p, canvas, source)[1][0]
    _riser_at(canvas, ip_x, [source.center().y, plan.tie_line])

    # CLK: the chargers' gate line out to the inverter column, each gate lifted onto the line where it
    # is lower, and a Metal4 spine over the column from T7's gate up to the strap over the n-well tie
    end = out_x + geo.VIA / 2 + 0.05
    chargers = [placed for placed in (plan.b_charger, plan.charger) if placed]
    _line(canvas, plan.clk_line, min(placed.pin("G").left for placed in chargers), end)
    for placed in chargers:
        _lift_gate(canvas, placed, plan.clk_line)
    tail_gate = plan.tail.pin("G")
    _reach(canvas, tail_gate, out_x)
    for y in (tail_gate.center().y, plan.clk_line):
        _stack(canvas, out_x, y)
    canvas.box("Metal4", out_x - HALF, tail_gate.center().y - geo.VIA / 2 - 0.05, out_x + HALF,
               plan.tie_line + HALF)
    canvas.box("Metal4", 0.0, plan.tie_line - HALF, out_x + HALF, plan.tie_line + HALF)
    return geo.dbox(out_x - HALF, min(output), out_x + HALF, max(output))


def reach_ring(canvas, plan, ring_side):
    """VSS tracks of the half run out to the ring's Metal1 and drop onto it."""
    x = geo.snap(ring_side.center().x)
    for track in (plan.a_pair.pin("B"), plan.tail.pin("S"), plan.inv_n.pin("S")):
        y = track.center().y
        _line(canvas, y, track.right - 0.01, x + geo.VIA / 2 + 0.05)
        canvas.via1(x, y, horizontal=False)


def draw(layout, table, cache, cell="strongarm", variant="9t"):
    """Draw a latch into a new top cell and return it with its outline."""
    parts = primitives(layout, table, cache, variant)
    top = layout.create_cell(cell)
    canvas = geo.Canvas(layout, top)
    plan = place(parts, canvas)
    for placed in (plan.p_pair, plan.a_pair, plan.b_pair):
        top.insert(kdb.DCellInstArray(placed.primitive.cell.cell_index(), placed.trans))

    half = layout.create_cell(f"{cell}_half")
    half_canvas = geo.Canvas(layout, half)
    output = draw_half(half_canvas, plan)
    top.insert(kdb.DCellInstArray(half.cell_index(), kdb.DTrans()))
    top.insert(kdb.DCellInstArray(half.cell_index(), kdb.DTrans(kdb.DTrans.M90, 0, 0)))

    # n-well over the PMOS row, tied to VDD along the top
    pmos = max(plan.inv_p.activ(canvas).right, plan.charger.activ(canvas).right, plan.p_pair.activ(canvas).right)
    tie = prims.well_tie(canvas, -pmos, pmos, plan.tie_line)
    tie_track = _line(canvas, plan.tie_line, tie.left, tie.right)
    for x in geo.contacts_along(tie_track.width(), pitch=0.8, margin=0.2):
        canvas.via1(tie_track.left + x, plan.tie_line)
    well_bottom = min(placed.activ(canvas).bottom for placed in (plan.p_pair, plan.charger, plan.inv_p)) - 0.31
    canvas.box("NWell", -pmos - 0.31, well_bottom, pmos + 0.31, tie.top + prims.ring.NWELL_ENCLOSURE)

    # substrate ring, with the VSS tracks of both halves dropped onto its sides
    content = top.dbbox()
    ring = prims.guard_ring("ptap", box=content.enlarged(RING_MARGIN, RING_MARGIN), net="VSS", layout=layout,
                            name=f"{cell}_ring", labels=False)
    top.insert(kdb.DCellInstArray(ring.cell.cell_index(), kdb.DTrans()))
    inner = content.enlarged(RING_MARGIN, RING_MARGIN)
    side = geo.dbox(inner.right, inner.bottom, inner.right + prims.ring.RING_WIDTH, inner.top)
    reach_ring(half_canvas, plan, side)

    # ports
    inputs = plan.a_pair if variant == "9t" else plan.b_pair
    canvas.label("Metal2", "INP", inputs.pin("GA"))
    canvas.label("Metal2", "INN", inputs.pin("GB"))
    canvas.label("Metal3", "OUTN", output)
    canvas.label("Metal3", "OUTP", kdb.DTrans(kdb.DTrans.M90, 0, 0) * output)
    canvas.label("Metal4", "CLK", geo.dbox(-0.5, plan.tie_line - HALF, 0.5, plan.tie_line + HALF))
    canvas.label("Metal2", "VDD", tie_track)
    lower = ring.pins[0].box
    middle = lower.center().x
    canvas.label("Metal1", "VSS", geo.dbox(middle - 0.5, lower.bottom, middle + 0.5, lower.top))
    return top, top.dbbox()
