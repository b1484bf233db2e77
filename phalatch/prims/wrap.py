"""A primitive in its own guard ring, with the body track tied to the ring, for sign-off on its own."""

import klayout.db as kdb

from phalatch.prims import base
from phalatch.prims import geometry as geo
from phalatch.prims.ring import guard_ring

RING_MARGIN = 0.60


def in_ring(draw, name, ring_kind, layout=None, body="B"):
    """Draw a primitive with draw(layout=, name=, labels=) and put a ring round it.

    The ring carries the primitive's body net, so LVS sees the body as a port.
    """
    canvas = base.new_cell(layout, name)
    layout = canvas.layout
    core = draw(layout=layout, name=f"{name}_core", labels=False)
    canvas.cell.insert(kdb.DCellInstArray(core.cell.cell_index(), kdb.DTrans()))

    ring = guard_ring(ring_kind, box=core.cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN), net=body,
                      layout=layout, name=f"{name}_ring", labels=False)
    canvas.cell.insert(kdb.DCellInstArray(ring.cell.cell_index(), kdb.DTrans()))

    # body track stretched past its left end, where no via of the row stands, and dropped to the ring
    track = min((pin.box for pin in core.pins if pin.net == body), key=lambda box: box.bottom, default=None)
    if track is not None:
        x = track.left - 0.25
        y = track.center().y
        canvas.box("Metal2", x - geo.VIA / 2 - 0.05, track.bottom, track.left + 0.01, track.top)
        canvas.via1(x, y, horizontal=False)
        canvas.box("Metal1", x - geo.M1_WIDTH / 2, ring.pins[0].box.top - 0.01, x + geo.M1_WIDTH / 2, y)

    pins = [pin for pin in core.pins if pin.net != body] + [ring.pins[0]]
    base.label_pins(canvas, pins)
    lines = [line for line in core.netlist.splitlines() if line and not line.startswith((".subckt", ".ends"))]
    ports = core.netlist.splitlines()[0].split()[2:]
    return base.Primitive(canvas.cell, base.subckt(name, ports, lines), pins)
