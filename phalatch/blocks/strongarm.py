"""The StrongARM latch comparator: schematic and layout from one sizing table."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from phalatch import devices, prims, sizing
from phalatch.blocks import compact, schematic
from phalatch.blocks.router import route_mirrored
from phalatch.prims import base
from phalatch.prims import geometry as geo

CELL = "strongarm"
PORTS = [("CLK", "in"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("VDD", "inout"), ("VSS", "inout")]
ROW_GAP = 0.25
SIDE_GAP = 0.50
WELL_SIDE_GAP = -0.15      # PMOS switches in one n-well may overlap their well margins, tracks 0.27 um apart
AXIS_GAP = 1.80           # between CT1 and CT2, room for the two CLK spines
RING_MARGIN = 0.60
TIE_GAP = 0.30
VIA_STEP = 0.80
KEEPOUT = 0.80            # spines stay this far from the axis, clear of the crossings
ROUTE_ORDER = ["CLK", "VDD", "OUTP", "a_p", "b_p", "VSS", "INP"]
AXIS_NETS = ["tail"]
OUTER_NETS = ["OUTP"]      # the output's spine keeps to the cell's edge, away from A
TWINS = {"a_p": "a_n", "b_p": "b_n", "OUTP": "OUTN", "INP": "INN"}


@dataclass
class Placed:
    name: str
    primitive: base.Primitive
    nets: dict          # pin name to block net
    x: float = 0.0
    y: float = 0.0
    mirrored: bool = False

    @property
    def trans(self):
        if self.mirrored:
            return kdb.DTrans(kdb.DTrans.M90, self.x, self.y)
        return kdb.DTrans(self.x, self.y)

    @property
    def box(self):
        return self.trans * self.primitive.cell.dbbox()

    def pins(self):
        return [(self.nets[pin.name], self.trans * pin.box) for pin in self.primitive.pins]


@dataclass
class Build:
    folder: Path
    gds: Path
    schematic: Path
    netlist: Path
    area_um2: float
    width_um: float
    height_um: float
    table: list


def _primitives(layout, table, cache):
    """The 11T's rows from the bottom up, left to right; the n-well rows come last."""
    sizes = sizing.by_name(table)
    common = dict(layout=layout, labels=False, cache=cache)

    def switch(name, mirrored=False):
        device = sizes[name]
        primitive = prims.switch(device.kind, device.w, device.l, device.nf,
                                 name=f"{CELL}_{name.lower()}", **common)
        return Placed(name, primitive, {"D": device.drain, "G": device.gate, "S": device.source},
                      mirrored=mirrored)

    def pair(function, a, b, pins, **options):
        first, second = sizes[a], sizes[b]
        if (first.kind, first.l, first.nf) != (second.kind, second.l, second.nf):
            raise ValueError(f"{a} and {b}: a mirrored pair needs one device type, length and finger count")
        primitive = function(first.kind, first.w, first.l, first.nf, "ADB", 1, options.pop("sources"),
                             wb=second.w, name=f"{CELL}_{a.lower()}{b.lower()}", **options, **common)
        return Placed(a + b, primitive, pins)

    # a_n crosses on Metal2 at the NMOS pair and a_p at the PMOS pair
    latch_p = pair(prims.cross_coupled, "T1", "T2", {"DA": "a_p", "DB": "a_n", "S": "VDD", "B": "VDD"},
                   sources="common", metal2="DA")
    latch_n = pair(prims.cross_coupled, "T3", "T4",
                   {"DA": "a_p", "DB": "a_n", "SA": "b_p", "SB": "b_n", "B": "VSS"},
                   sources="split", metal2="DB")
    inputs = pair(prims.diff_pair, "T5", "T6",
                  {"DA": "b_p", "DB": "b_n", "GA": "INP", "GB": "INN", "S": "tail", "B": "VSS"},
                  sources="common")
    return [
        [switch("IN1", True), switch("T7"), switch("IN2")],
        [inputs],
        [latch_n],
        [latch_p],
        [switch("IP1", True), switch("CT1", True), switch("CT3", True), switch("CT4"), switch("CT2"),
         switch("IP2")],
    ]


def _place_row(row, y, gap=SIDE_GAP):
    """Place a row symmetric about x = 0; a mirrored cell takes the place of its right twin's image."""
    boxes = [placed.primitive.cell.dbbox() for placed in row]
    if len(row) == 1:
        row[0].x, row[0].y = 0.0, y - boxes[0].bottom
        return

    half = len(row) // 2
    right = list(zip(row[half:], boxes[half:]))
    centre = None
    if len(row) % 2:
        centre, centre_box = right.pop(0)
        centre.x = geo.snap(-centre_box.center().x)
        edge = centre_box.width() / 2 + gap
    else:
        edge = AXIS_GAP / 2
    for placed, box in right:
        placed.x = geo.snap(edge - box.left)
        edge += box.width() + gap
    for placed, (twin, box) in zip(reversed(row[:half]), right):
        if not placed.mirrored:
            raise ValueError(f"{placed.name} must be drawn mirrored, as the image of {twin.name}")
        placed.x = -twin.x
    bottom = min(box.bottom for box in boxes)
    for placed in row:
        placed.y = geo.snap(y - bottom)


def _place(rows):
    y = 0.0
    for index, row in enumerate(rows):
        packed = index == len(rows) - 1
        _place_row(row, y, WELL_SIDE_GAP if packed else SIDE_GAP)
        y = max(placed.box.top for placed in row) + ROW_GAP

    # output NMOS under its PMOS, so that one OUTP spine joins them
    for lower, upper in ((rows[0][-1], rows[-1][-1]), (rows[0][0], rows[-1][0])):
        lower.x = geo.snap(lower.x + upper.box.center().x - lower.box.center().x)


def _bridged_tracks(canvas, row):
    """Tracks of a row, with neighbours that carry the same net on the same line joined in Metal2."""
    tracks = sorted(([net, box] for placed in row for net, box in placed.pins()),
                    key=lambda track: (track[1].center().y, track[1].left))
    joined = []
    for net, box in tracks:
        last = joined[-1] if joined else None
        if last and last[0] == net and abs(last[1].center().y - box.center().y) < 1e-6:
            canvas.box("Metal2", last[1].right - 0.01, box.bottom, box.left + 0.01, box.top)
            last[1] = last[1] + box
        else:
            joined.append([net, box])
    return [(net, box) for net, box in joined]


def _widen(canvas, segments, nets, edge):
    """Stretch the tracks of nets and their twins outwards to +-edge in Metal2, where the line is free.

    The 11T latch's top row is wider than its pairs, so its outer devices are out of the pairs' reach.
    """
    widened = []
    for net, box in segments:
        if net in nets and (box.right <= 0 or box.left >= 0):
            span = geo.dbox(-edge, box.bottom, box.left, box.top) if box.right <= 0 else \
                geo.dbox(box.right, box.bottom, edge, box.top)
            others = [other for name, other in segments if other is not box and other.overlaps(
                span.enlarged(geo.TRACK_PITCH - geo.TRACK_WIDTH, 0))]
            if span.width() > 0 and not others:
                canvas.box("Metal2", span.left, span.bottom, span.right, span.top)
                box = box + span
        widened.append((net, box))
    return widened


def _bounds(boxes):
    total = kdb.DBox()
    for box in boxes:
        total += box
    return total


def _vias_along(canvas, box):
    count = max(1, int((box.width() - 0.4) // VIA_STEP) + 1)
    span = (count - 1) * VIA_STEP
    start = box.center().x - span / 2
    for index in range(count):
        canvas.via1(start + index * VIA_STEP, box.center().y)


def draw(layout, table, cache=None, variant="9t"):
    """Draw the latch as one half and that half's mirror image about x = 0.

    The 9T is drawn by phalatch.blocks.compact; the 11T by rows and Metal3 spines here.
    """
    cache = cache or devices.default_cache()
    if variant == "9t":
        return compact.draw(layout, table, cache, CELL)
    rows = _primitives(layout, table, cache)
    _place(rows)

    top = layout.create_cell(CELL)
    canvas = geo.Canvas(layout, top)
    segments = []
    for row in rows:
        for placed in row:
            top.insert(kdb.DCellInstArray(placed.primitive.cell.cell_index(), placed.trans))
        segments += _bridged_tracks(canvas, row)

    # n-well over the PMOS rows, tied to VDD by an ntap bar along the top
    pmos_rows = rows[3:]
    pmos_box = _bounds(placed.box for row in pmos_rows for placed in row)
    tie_y = pmos_box.top + TIE_GAP + prims.ring.RING_WIDTH / 2
    tie = prims.well_tie(canvas, pmos_box.left, pmos_box.right, tie_y)
    tie_track = canvas.box("Metal2", tie.left, tie_y - geo.TRACK_WIDTH / 2, tie.right, tie_y + geo.TRACK_WIDTH / 2)
    _vias_along(canvas, tie_track)
    segments.append(("VDD", tie_track))
    well_bottom = rows[3][0].box.bottom
    canvas.box("NWell", pmos_box.left - 0.31, well_bottom, pmos_box.right + 0.31, tie.top + prims.ring.NWELL_ENCLOSURE)

    # the packed top row's pSD boxes stand closer than pSD.b allows, so one box joins them
    implant = _bounds(placed.trans * region.bbox().to_dtype(layout.dbu) for placed in rows[-1]
                      for region in [kdb.Region(placed.primitive.cell.begin_shapes_rec(canvas.layer("pSD")))])
    canvas.box("pSD", implant.left, implant.bottom, implant.right, implant.top)

    # substrate ring, reached by a VSS track over its lower side
    content = top.dbbox()
    ring = prims.guard_ring("ptap", box=content.enlarged(RING_MARGIN, RING_MARGIN), net="VSS",
                            layout=layout, name=f"{CELL}_ring", labels=False)
    top.insert(kdb.DCellInstArray(ring.cell.cell_index(), kdb.DTrans()))
    lower = ring.pins[0].box
    ring_track = canvas.box("Metal2", lower.left + 0.4, lower.center().y - geo.TRACK_WIDTH / 2,
                            lower.right - 0.4, lower.center().y + geo.TRACK_WIDTH / 2)
    _vias_along(canvas, ring_track)
    segments.append(("VSS", ring_track))

    reach = max(placed.box.right for placed in rows[-1]) - geo.TRACK_WIDTH
    segments = _widen(canvas, segments, {"a_p", "a_n", "b_p", "b_n"}, reach)
    router = route_mirrored(segments, ROUTE_ORDER, TWINS, KEEPOUT, AXIS_NETS, outer=OUTER_NETS)
    router.draw(canvas)
    _label_ports(canvas, router, segments, tie_track, lower)
    return top, top.dbbox()


def _label_ports(canvas, router, segments, tie_track, ring_side):
    for name, _ in PORTS:
        if name == "VSS":
            middle = ring_side.center().x
            canvas.label("Metal1", name, geo.dbox(middle - 0.5, ring_side.bottom, middle + 0.5, ring_side.top))
        elif name == "VDD":
            canvas.label("Metal2", name, tie_track)
        else:
            spine = router.spine_of(name)
            if spine is not None:
                canvas.label("Metal3", name, spine.box())
            else:
                box = next(box for net, box in segments if net == name)
                canvas.label("Metal2", name, box)


def build(variant="9t", folder=None, cache=None, sizes=None):
    """Write the latch's layout, schematic and LVS netlist into build/strongarm_<variant>/.

    sizes (a phalatch.sizing.phases.Sizes) replaces the committed sizes, for trials of the sizing loop.
    """
    table = sizing.table(variant) if sizes is None else sizing.from_sizes(sizes, variant)
    folder = Path(folder or f"build/strongarm_{variant}")
    folder.mkdir(parents=True, exist_ok=True)

    layout = kdb.Layout()
    layout.dbu = 0.001
    top, outline = draw(layout, table, cache, variant)
    gds = geo.write_gds(top, folder / f"{CELL}.gds")

    sch = folder / f"{CELL}.sch"
    schematic.write(sch, PORTS, table, f"phalatch.blocks.strongarm (variant {variant})")
    spice = folder / f"{CELL}.spice"
    schematic.netlist(sch, spice)
    (folder / "sizes.txt").write_text(sizing.format_table(table) + "\n")
    return Build(folder, gds, sch, spice, outline.width() * outline.height(), outline.width(),
                 outline.height(), table)
