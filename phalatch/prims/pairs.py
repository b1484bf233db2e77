"""Matched pairs: the differential pair and the cross-coupled pair, common-centroid or mirrored (ADB)."""

import dataclasses

from phalatch.prims import base, mirrored
from phalatch.prims.row import Row, Unit

LINK_MARGIN = 0.70


def _check(kind, w, l, nf, pattern, dummies, sources):
    base.check_common(kind, w, l, nf)
    units = base.check_pattern(pattern, nf)
    base.check_dummies(dummies)
    if sources not in ("common", "split"):
        raise base.ParameterError(f"sources: '{sources}' must be 'common' or 'split'")
    fingers = nf // units
    base.check_common(kind, w / units, l, fingers)
    return units, fingers


def _source_nets(sources):
    return ("S", "S") if sources == "common" else ("SA", "SB")


def _units(canvas, kind, w, l, nf, pattern, dummies, nets, cache):
    fingers = nf // pattern.count("A")
    unit_width = w / pattern.count("A")
    letters = "D" * dummies + pattern + "D" * dummies
    request = base.request(kind, unit_width, l, fingers)
    cells = base.device_cells(canvas.layout, [request], cache)
    return [Unit(letter, cells[request], nets[letter]) for letter in letters]


def _mirrored(kind, w, wb, l, nf, dummies, sources, gates, metal2, layout, name, labels, cache, reach):
    base.check_common(kind, w, l, nf)
    base.check_common(kind, wb, l, nf)
    base.check_dummies(dummies)
    if sources not in ("common", "split"):
        raise base.ParameterError(f"sources: '{sources}' must be 'common' or 'split'")
    mirrored.check_metal2(gates, metal2)
    if reach not in ("dummies", "device"):
        raise base.ParameterError(f"reach: '{reach}' must be 'dummies' or 'device'")
    canvas = base.new_cell(layout, name)
    pins, ports, lines = mirrored.adb_pair(kind, w, wb, l, nf, dummies, sources, gates, metal2, canvas, cache,
                                           reach)
    if labels:
        base.label_pins(canvas, pins)
    return base.Primitive(canvas.cell, base.subckt(name, ports, lines), pins)


def _pair(kind, w, l, nf, pattern, dummies, sources, layout, name, labels, cache, crossed, wb=None,
          gates_crossed=False, metal2=None, reach="dummies"):
    if pattern == "ADB":
        gates = "drains" if crossed else ("crossed" if gates_crossed else "own")
        if metal2 is None:
            metal2 = {"drains": "DA", "crossed": "GB", "own": None}[gates]
        return _mirrored(kind, w, w if wb is None else wb, l, nf, dummies, sources, gates, metal2,
                         layout, name, labels, cache, reach)
    if wb is not None and abs(wb - w) > 1e-9:
        raise base.ParameterError(f"wb: unequal widths ({w} and {wb} um) are drawn only in the ADB pattern")
    if gates_crossed:
        raise base.ParameterError("crossed: gates cross the axis only in the ADB pattern")
    if reach != "dummies":
        raise base.ParameterError("reach: tracks stop at the device only in the ADB pattern")
    _check(kind, w, l, nf, pattern, dummies, sources)
    canvas = base.new_cell(layout, name)
    source_a, source_b = _source_nets(sources)
    gate_a, gate_b = ("DB", "DA") if crossed else ("GA", "GB")
    nets = {
        "A": {"D": "DA", "G": gate_a, "S": source_a},
        "B": {"D": "DB", "G": gate_b, "S": source_b},
        "D": {"D": "B", "G": "B", "S": "B"},
    }
    units = _units(canvas, kind, w, l, nf, pattern, dummies, nets, cache)
    has_dummies = any(unit.letter == "D" for unit in units)

    below = [("DA", "DA"), ("DB", "DB")]
    below += [("S", "S")] if sources == "common" else [("SA", "SA"), ("SB", "SB")]
    if has_dummies:
        below.append(("B", "B"))
    above = [("GA", gate_a), ("GB", gate_b)]
    row = Row(canvas, kind, units, below, above, link_margin=LINK_MARGIN if crossed else 0.0)
    row.draw()
    if crossed:
        row.link("left", "DA", "DA")
        row.link("right", "DB", "DB")

    pins = row.pins()
    if crossed:
        pins = [pin if pin.name not in ("GA", "GB") else dataclasses.replace(pin, name=pin.net) for pin in pins]
    if labels:
        base.label_pins(canvas, pins)

    ports = ["DA", "DB"] + ([] if crossed else ["GA", "GB"]) + sorted({source_a, source_b}) + ["B"]
    lines = [
        base.device_line("A", "DA", gate_a, source_a, "B", kind, w, l, nf),
        base.device_line("B", "DB", gate_b, source_b, "B", kind, w, l, nf),
    ]
    return base.Primitive(canvas.cell, base.subckt(name, ports, lines), pins)


def diff_pair(dev=base.DEFAULT_DEVICE, w=2.0, l=0.13, nf=2, pattern="ABBA", dummies=1, sources="common",
              layout=None, name="diff_pair", labels=True, cache=None, wb=None, crossed=False, metal2=None,
              kind=None, reach="dummies"):
    """Two matched devices A and B with their gates as pins.

    dev is sg13_lv_nmos or sg13_lv_pmos, or nmos or pmos for short. In the ADB pattern B may have its own
    width wb, and crossed=True takes each gate across the axis to a pin under the other device (GB under
    A, GA under B), GB on Metal2 unless metal2="GA". reach="device" stops the drain tracks at the devices
    in place of running them out over the outer dummies.
    """
    return _pair(base.device_kind(dev, kind), w, l, nf, pattern, dummies, sources, layout, name, labels,
                 cache, crossed=False, wb=wb, gates_crossed=crossed, metal2=metal2, reach=reach)


def cross_coupled(dev=base.DEFAULT_DEVICE, w=2.0, l=0.13, nf=2, pattern="ABBA", dummies=1, sources="common",
                  layout=None, name="cross_coupled", labels=True, cache=None, wb=None, metal2="DA", kind=None,
                  reach="dummies"):
    """A matched pair whose gates are wired to the opposite drains.

    In the ADB pattern the gate nets cross the axis, metal2 (DA or DB) on Metal2 and the other on Metal3.
    """
    return _pair(base.device_kind(dev, kind), w, l, nf, pattern, dummies, sources, layout, name, labels,
                 cache, crossed=True, wb=wb, metal2=metal2, reach=reach)
