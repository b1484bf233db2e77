"""A single multi-finger device used as a switch."""

from phalatch.prims import base
from phalatch.prims.row import Row, Unit


def switch(dev=base.DEFAULT_DEVICE, w=1.0, l=0.13, nf=1, dummies=0, layout=None, name="switch",
           labels=True, cache=None, kind=None):
    """One device of nf fingers with its drain and source below and its gate above."""
    kind = base.device_kind(dev, kind)
    base.check_common(kind, w, l, nf)
    base.check_dummies(dummies)
    canvas = base.new_cell(layout, name)

    device = base.request(kind, w, l, nf)
    dummy = base.request(kind, w / nf, l, 1)
    cells = base.device_cells(canvas.layout, [device, dummy] if dummies else [device], cache)
    tie = {"D": "B", "G": "B", "S": "B"}
    units = [Unit("D", cells[dummy], tie) for _ in range(dummies)]
    units.append(Unit("S", cells[device], {"D": "D", "G": "G", "S": "S"}))
    units += [Unit("D", cells[dummy], tie) for _ in range(dummies)]

    below = [("D", "D"), ("S", "S")] + ([("B", "B")] if dummies else [])
    row = Row(canvas, kind, units, below, [("G", "G")])
    row.draw()
    pins = row.pins()
    if labels:
        base.label_pins(canvas, pins)
    lines = [base.device_line("1", "D", "G", "S", "B", kind, w, l, nf)]
    return base.Primitive(canvas.cell, base.subckt(name, ["D", "G", "S", "B"], lines), pins)
