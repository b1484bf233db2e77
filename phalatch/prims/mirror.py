"""Current mirror: a diode-connected reference and outputs of integer ratios, interdigitated in one row."""

from phalatch.prims import base
from phalatch.prims.row import Row, Unit

LINK_MARGIN = 0.70
MAX_UNITS = 16


def check_ratios(ratios):
    if not isinstance(ratios, (tuple, list)) or len(ratios) < 2:
        raise base.ParameterError(f"ratios: {ratios!r} must list the reference and at least one output, "
                                  f"such as (1, 2)")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise base.ParameterError(f"ratios: {ratio!r} in {tuple(ratios)} must be a whole number of units, "
                                      f"1 or more")
    if sum(ratios) > MAX_UNITS:
        raise base.ParameterError(f"ratios: {tuple(ratios)} needs {sum(ratios)} units, more than the "
                                  f"{MAX_UNITS} a row holds")


def centroid_order(counts):
    """Device indices in row order, mirror-symmetric about the middle where the counts allow.

    Each device puts half its units on either side; the odd units left over go in the middle.
    """
    slots = []
    for device, count in enumerate(counts):
        half = count // 2
        slots += [((index + 0.5) / half, device) for index in range(half)]
    left = [device for _, device in sorted(slots)]
    middle = [device for device, count in enumerate(counts) if count % 2]
    return left + middle + left[::-1]


def mirror(kind="nmos", w=1.0, l=0.5, nf=1, ratios=(1, 1), dummies=1, layout=None, name="mirror",
           labels=True, cache=None):
    """A reference and outputs in unit devices of width w and nf fingers, ratios[0] units for the reference.

    The reference's gate is tied to its drain in the primitive, so its drain pin is G. Output k has its
    drain on pin Dk. The netlist gives one line per device with the total width and fingers of its units.
    """
    kind = base.device_kind(kind)
    base.check_common(kind, w, l, nf)
    check_ratios(ratios)
    if dummies not in (1, 2):
        raise base.ParameterError(f"dummies: {dummies!r} must be 1 or 2")
    canvas = base.new_cell(layout, name)

    # units and their nets
    drains = ["G"] + [f"D{index}" for index in range(1, len(ratios))]
    request = base.request(kind, w, l, nf)
    cell = base.device_cells(canvas.layout, [request], cache)[request]
    tie = {"D": "B", "G": "B", "S": "B"}
    order = centroid_order(ratios)
    units = [Unit("D", cell, tie) for _ in range(dummies)]
    units += [Unit(str(device), cell, {"D": drains[device], "G": "G", "S": "S"}) for device in order]
    units += [Unit("D", cell, tie) for _ in range(dummies)]

    # drain tracks nearest the row, the reference's first for the diode link
    below = [(net, net) for net in drains] + [("S", "S"), ("B", "B")]
    row = Row(canvas, kind, units, below, [("G", "G")], link_margin=LINK_MARGIN)
    row.draw()
    row.link("left", "G", "G")

    pins = row.pins()
    if labels:
        base.label_pins(canvas, pins)
    lines = [base.device_line(str(device), drains[device], "G", "S", "B", kind, w * count, l, nf * count)
             for device, count in enumerate(ratios)]
    ports = drains + ["S", "B"]
    return base.Primitive(canvas.cell, base.subckt(name, ports, lines), pins)
