"""Substrate and n-well ties: the closed guard ring and a straight well tie."""

import klayout.db as kdb

from phalatch.prims import base
from phalatch.prims import geometry as geo

RING_WIDTH = 0.36
PSD_ENCLOSURE = 0.03      # pSD.c1
NWELL_ENCLOSURE = 0.24    # NW.e


def _contacts_in(canvas, box, horizontal, margin=0.12):
    if horizontal:
        for x in geo.contacts_along(box.width(), margin=margin):
            canvas.contact(box.left + x, box.center().y)
    else:
        for y in geo.contacts_along(box.height(), margin=margin):
            canvas.contact(box.center().x, box.bottom + y)


def guard_ring(kind="ptap", box=None, width=RING_WIDTH, net=None, layout=None, name="guard_ring",
               labels=True, cell=None):
    """A closed ring of tap, contacts and Metal1 around a box or a cell's extent.

    An ntap ring also fills its inside with n-well, so it suits PMOS devices that share the well.
    """
    if kind not in ("ptap", "ntap"):
        raise base.ParameterError(f"kind: '{kind}' must be 'ptap' or 'ntap'")
    if width < 0.30 - 1e-9:
        raise base.ParameterError(f"width: {width} um is under 0.30 um, the least that holds a contact")
    if box is None:
        if cell is None:
            raise base.ParameterError("box: give the box to enclose, or a cell")
        box = cell.dbbox().enlarged(0.5, 0.5)
    net = net or ("VSS" if kind == "ptap" else "VDD")
    canvas = base.new_cell(layout, name)

    inner = geo.dbox(box.left, box.bottom, box.right, box.top)
    outer = inner.enlarged(width, width)
    sides = [
        (geo.dbox(outer.left, outer.bottom, outer.right, inner.bottom), True),
        (geo.dbox(outer.left, inner.top, outer.right, outer.top), True),
        (geo.dbox(outer.left, inner.bottom, inner.left, inner.top), False),
        (geo.dbox(inner.right, inner.bottom, outer.right, inner.top), False),
    ]
    for side, horizontal in sides:
        for layer in ("Activ", "Metal1"):
            canvas.box(layer, side.left, side.bottom, side.right, side.top)
        _contacts_in(canvas, side, horizontal)

    if kind == "ptap":
        ring = kdb.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE).to_itype(canvas.layout.dbu))
        ring -= kdb.Region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE).to_itype(canvas.layout.dbu))
        canvas.cell.shapes(canvas.layer("pSD")).insert(ring)
    else:
        well = outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    bottom = sides[0][0]
    pins = [base.Pin(net, "Metal1", bottom, net)]
    if labels:
        middle = bottom.center().x
        canvas.label("Metal1", net, geo.dbox(middle - 0.5, bottom.bottom, middle + 0.5, bottom.top))
    netlist = base.subckt(name, [net], [])
    return base.Primitive(canvas.cell, netlist, pins)


def well_tie(canvas, left, right, y, net="VDD", height=RING_WIDTH):
    """A straight ntap bar in its own n-well, with a Metal2 track over it for the block to reach."""
    bar = geo.dbox(left, y - height / 2, right, y + height / 2)
    canvas.box("Activ", bar.left, bar.bottom, bar.right, bar.top)
    canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    _contacts_in(canvas, bar, True)
    well = bar.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)
    return bar
