"""Matched pairs: the common-centroid differential pair and the cross-coupled pair."""

import dataclasses

from phalatch.prims import base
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


def _pair(kind, w, l, nf, pattern, dummies, sources, layout, name, labels, cache, crossed):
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


def diff_pair(kind="nmos", w=2.0, l=0.13, nf=2, pattern="ABBA", dummies=1, sources="common",
              layout=None, name="diff_pair", labels=True, cache=None):
    """Two matched devices A and B in a common-centroid row with their gates as pins."""
    return _pair(kind, w, l, nf, pattern, dummies, sources, layout, name, labels, cache, crossed=False)


def cross_coupled(kind="nmos", w=2.0, l=0.13, nf=2, pattern="ABBA", dummies=1, sources="common",
                  layout=None, name="cross_coupled", labels=True, cache=None):
    """A matched pair whose gates are wired to the opposite drains."""
    return _pair(kind, w, l, nf, pattern, dummies, sources, layout, name, labels, cache, crossed=True)
