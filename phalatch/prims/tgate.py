"""Transmission gate: an NMOS and a PMOS in parallel, the PMOS in its own tied n-well."""

import klayout.db as kdb

from phalatch.prims import base
from phalatch.prims import geometry as geo
from phalatch.prims.mirrored import unit_at
from phalatch.prims.ring import NWELL_ENCLOSURE, RING_WIDTH, well_tie
from phalatch.prims.row import draw_columns, draw_gate

WELL_GAP = 0.80         # NMOS Activ to PMOS Activ: NW.d 0.31 outside the well, NW.c 0.31 inside it
WELL_ENCLOSURE = 0.31   # NW.c
PSD_ENCLOSURE = 0.18    # pSD.c
TIE_ABOVE_GATE = 0.60   # gate track to the well tie's centre


def transmission_gate(wn=1.0, wp=2.0, l=0.13, nf=1, layout=None, name="transmission_gate", labels=True,
                      cache=None):
    """NMOS (gate EN, body B) and PMOS (gate ENB, body VDD) both between A and Y.

    A and Y run on Metal2 below both devices, EN and ENB on Metal2 above their own devices, and the
    n-well's tie on a Metal2 track above the PMOS carries pin VDD.
    """
    base.check_common("nmos", wn, l, nf)
    base.check_common("pmos", wp, l, nf)
    canvas = base.new_cell(layout, name)
    requests = {kind: base.request(kind, width, l, nf) for kind, width in (("nmos", wn), ("pmos", wp))}
    cells = base.device_cells(canvas.layout, list(requests.values()), cache)

    # NMOS on the left, PMOS right of the well gap
    nmos = unit_at(canvas, cells[requests["nmos"]], "N", {"D": "Y", "G": "EN", "S": "A"}, 0.0)
    pmos = unit_at(canvas, cells[requests["pmos"]], "P", {"D": "Y", "G": "ENB", "S": "A"},
                   nmos.activ.right + WELL_GAP)
    for unit in (nmos, pmos):
        canvas.cell.insert(kdb.DCellInstArray(unit.cell.cell_index(), kdb.DTrans(unit.x, 0.0)))

    track_y = {"A": -geo.FIRST_TRACK_BELOW, "Y": -(geo.FIRST_TRACK_BELOW + geo.TRACK_PITCH)}
    top = max(nmos.top, pmos.top)
    gate_y = top + geo.FIRST_TRACK_ABOVE
    half = geo.TRACK_WIDTH / 2
    left, right = nmos.activ.left - 0.1, pmos.activ.right + 0.1
    pins = []

    for unit in (nmos, pmos):
        draw_columns(canvas, unit, lambda net: track_y[net])
        draw_gate(canvas, unit, gate_y)
        gate = unit.nets["G"]
        box = canvas.box("Metal2", unit.activ.left - 0.1, gate_y - half, unit.activ.right + 0.1, gate_y + half)
        pins.append(geo.Pin(gate, "Metal2", box, gate))
    for net, y in track_y.items():
        box = canvas.box("Metal2", left, y - half, right, y + half)
        pins.append(geo.Pin(net, "Metal2", box, net))

    # well tie above the PMOS gate track, its Metal2 track the VDD pin
    tie_y = gate_y + TIE_ABOVE_GATE
    bar = well_tie(canvas, pmos.activ.left, pmos.activ.right, tie_y, net="VDD")
    for x in geo.contacts_along(bar.width(), pitch=0.60, margin=0.20):
        canvas.via1(bar.left + x, tie_y)
    box = canvas.box("Metal2", bar.left, tie_y - half, bar.right, tie_y + half)
    pins.append(geo.Pin("VDD", "Metal2", box, "VDD"))

    # one well over the PMOS and its tie
    well_top = tie_y + RING_WIDTH / 2 + NWELL_ENCLOSURE
    canvas.box("pSD", pmos.activ.left - PSD_ENCLOSURE, -0.30, pmos.activ.right + PSD_ENCLOSURE, top + 0.30)
    canvas.box("NWell", pmos.activ.left - WELL_ENCLOSURE, -WELL_ENCLOSURE, pmos.activ.right + WELL_ENCLOSURE,
               well_top)

    if labels:
        base.label_pins(canvas, pins)
    lines = [
        base.device_line("N", "Y", "EN", "A", "B", "nmos", wn, l, nf),
        base.device_line("P", "Y", "ENB", "A", "VDD", "pmos", wp, l, nf),
    ]
    return base.Primitive(canvas.cell, base.subckt(name, ["A", "Y", "EN", "ENB", "VDD", "B"], lines), pins)
