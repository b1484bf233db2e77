"""The StrongARM latch comparator: schematic and layout from one sizing table."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from phalatch import devices, prims, sizing
from phalatch.blocks import schematic
from phalatch.blocks.router import Router
from phalatch.prims import base
from phalatch.prims import geometry as geo

CELL = "strongarm"
PORTS = [("CLK", "in"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("VDD", "inout"), ("VSS", "inout")]
ROW_GAP = 0.25
SIDE_GAP = 0.50
RING_MARGIN = 0.60
TIE_GAP = 0.30
VIA_STEP = 0.80
ROUTE_ORDER = ["CLK", "OUTP", "OUTN", "tail", "b_p", "b_n", "a_p", "a_n", "VDD", "VSS", "INP", "INN"]
MIRRORS = {"OUTN": "OUTP", "b_n": "b_p", "a_n": "a_p", "INN": "INP"}


@dataclass
class Placed:
    name: str
    primitive: base.Primitive
    nets: dict          # pin name to block net
    x: float = 0.0
    y: float = 0.0

    @property
    def box(self):
        return self.primitive.cell.dbbox().moved(kdb.DVector(self.x, self.y))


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


def _pair_requests(device, units):
    return base.request(device.kind, device.w / units, device.l, device.nf // units)


def _requests(table):
    sizes = sizing.by_name(table)
    wanted = [_pair_requests(sizes[name], 2) for name in ("T1", "T5", "T3")]
    wanted += [base.request(sizes[name].kind, sizes[name].w, sizes[name].l, sizes[name].nf)
               for name in ("CT1", "T7", "IP1", "IN1")]
    return wanted


def _primitives(layout, table, cache):
    sizes = sizing.by_name(table)
    common = dict(layout=layout, labels=False, cache=cache)

    def switch(name):
        device = sizes[name]
        primitive = prims.switch(device.kind, device.w, device.l, device.nf,
                                 name=f"{CELL}_{name.lower()}", **common)
        return Placed(name, primitive, {"D": device.drain, "G": device.gate, "S": device.source})

    t1, t5, t3 = sizes["T1"], sizes["T5"], sizes["T3"]
    latch_p = Placed("T1T2", prims.cross_coupled(t1.kind, t1.w, t1.l, t1.nf, "ABBA", 1, "common",
                                                 name=f"{CELL}_t1t2", **common),
                     {"DA": "a_n", "DB": "a_p", "S": "VDD", "B": "VDD"})
    inputs = Placed("T5T6", prims.diff_pair(t5.kind, t5.w, t5.l, t5.nf, "ABBA", 1, "split",
                                            name=f"{CELL}_t5t6", **common),
                    {"DA": "a_p", "DB": "a_n", "GA": "INP", "GB": "INN", "SA": "b_p", "SB": "b_n", "B": "VSS"})
    latch_n = Placed("T3T4", prims.diff_pair(t3.kind, t3.w, t3.l, t3.nf, "ABBA", 1, "common",
                                             name=f"{CELL}_t3t4", **common),
                     {"DA": "b_n", "DB": "b_p", "GA": "a_p", "GB": "a_n", "S": "tail", "B": "VSS"})

    # rows from the bottom up; the n-well rows come last
    rows = [
        [switch("IN1"), switch("T7"), switch("IN2")],
        [latch_n],
        [inputs],
        [latch_p],
        [switch("IP1"), switch("CT1"), switch("CT2"), switch("IP2")],
    ]
    return rows


def _place(rows):
    y = 0.0
    for row in rows:
        boxes = [placed.primitive.cell.dbbox() for placed in row]
        width = sum(box.width() for box in boxes) + SIDE_GAP * (len(row) - 1)
        x = -width / 2
        bottom = min(box.bottom for box in boxes)
        for placed, box in zip(row, boxes):
            placed.x = geo.snap(x - box.left)
            placed.y = geo.snap(y - bottom)
            x += box.width() + SIDE_GAP
        y = max(placed.box.top for placed in row) + ROW_GAP


def _bridged_tracks(canvas, row):
    """Tracks of a row, with neighbours that carry the same net on the same line joined in Metal2."""
    tracks = []
    for placed in row:
        for pin in placed.primitive.pins:
            tracks.append([placed.nets[pin.name], pin.box.moved(kdb.DVector(placed.x, placed.y))])
    tracks.sort(key=lambda track: (track[1].center().y, track[1].left))
    joined = []
    for net, box in tracks:
        last = joined[-1] if joined else None
        if last and last[0] == net and abs(last[1].center().y - box.center().y) < 1e-6:
            canvas.box("Metal2", last[1].right - 0.01, box.bottom, box.left + 0.01, box.top)
            last[1] = last[1] + box
        else:
            joined.append([net, box])
    return [(net, box) for net, box in joined]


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


def draw(layout, table, cache=None):
    """Draw the latch into layout and return its top cell and outline."""
    cache = cache or devices.default_cache()
    cache.evaluate(list(dict.fromkeys(_requests(table))))
    rows = _primitives(layout, table, cache)
    _place(rows)

    top = layout.create_cell(CELL)
    canvas = geo.Canvas(layout, top)
    router = Router()
    for row in rows:
        for placed in row:
            top.insert(kdb.DCellInstArray(placed.primitive.cell.cell_index(), kdb.DTrans(placed.x, placed.y)))
        for net, box in _bridged_tracks(canvas, row):
            router.add(net, box)

    # n-well over the PMOS rows, tied to VDD by an ntap bar along the top
    pmos_rows = rows[3:]
    pmos_box = _bounds(placed.box for row in pmos_rows for placed in row)
    tie_y = pmos_box.top + TIE_GAP + prims.ring.RING_WIDTH / 2
    tie = prims.well_tie(canvas, pmos_box.left, pmos_box.right, tie_y)
    tie_track = canvas.box("Metal2", tie.left, tie_y - geo.TRACK_WIDTH / 2, tie.right, tie_y + geo.TRACK_WIDTH / 2)
    _vias_along(canvas, tie_track)
    router.add("VDD", tie_track)
    well_bottom = rows[3][0].y - 0.31
    canvas.box("NWell", pmos_box.left - 0.31, well_bottom, pmos_box.right + 0.31, tie.top + prims.ring.NWELL_ENCLOSURE)

    # substrate ring, reached by a VSS track over its lower side
    content = top.dbbox()
    ring = prims.guard_ring("ptap", box=content.enlarged(RING_MARGIN, RING_MARGIN), net="VSS",
                            layout=layout, name=f"{CELL}_ring", labels=False)
    top.insert(kdb.DCellInstArray(ring.cell.cell_index(), kdb.DTrans()))
    lower = ring.pins[0].box
    ring_track = canvas.box("Metal2", lower.left + 0.4, lower.center().y - geo.TRACK_WIDTH / 2,
                            lower.right - 0.4, lower.center().y + geo.TRACK_WIDTH / 2)
    _vias_along(canvas, ring_track)
    router.add("VSS", ring_track)

    router.route(ROUTE_ORDER, MIRRORS)
    router.draw(canvas)
    _label_ports(canvas, router, tie_track, lower)
    return top, top.dbbox()


def _label_ports(canvas, router, tie_track, ring_side):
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
                segment = next(segment for segment in router.segments if segment.net == name)
                canvas.label("Metal2", name, segment.box)


def build(variant="9t", folder=None, cache=None):
    """Write the latch's layout, schematic and LVS netlist into build/strongarm_<variant>/."""
    table = sizing.first_table(variant)
    folder = Path(folder or f"build/strongarm_{variant}")
    folder.mkdir(parents=True, exist_ok=True)

    layout = kdb.Layout()
    layout.dbu = 0.001
    top, outline = draw(layout, table, cache)
    gds = geo.write_gds(top, folder / f"{CELL}.gds")

    sch = folder / f"{CELL}.sch"
    schematic.write(sch, PORTS, table, f"phalatch.blocks.strongarm (variant {variant})")
    spice = folder / f"{CELL}.spice"
    schematic.netlist(sch, spice)
    (folder / "sizes.txt").write_text(sizing.format_table(table) + "\n")
    return Build(folder, gds, sch, spice, outline.width() * outline.height(), outline.width(),
                 outline.height(), table)
