"""The Primitive result and the parameter checks the primitives share."""

from typing import NamedTuple

import klayout.db as kdb

from phalatch import devices, kit
from phalatch.prims import geometry as geo
from phalatch.prims.geometry import Canvas, Pin  # noqa: F401 (part of the API)

MODELS = {pcell: model for model, pcell in kit.DEVICES.items()}
DEFAULT_DEVICE = "sg13_lv_nmos"


class Primitive(NamedTuple):
    cell: kdb.Cell
    netlist: str
    pins: list


class ParameterError(ValueError):
    pass


def on_grid(value):
    return abs(value / geo.GRID - round(value / geo.GRID)) < 1e-6


def device_kind(dev, kind=None):
    """The short kind (nmos or pmos) of a device given by the kit's name or by its kind.

    kind= is the older keyword for the same argument and wins over the default dev. Given with any
    other dev, the two must name the same device.
    """
    chosen = _short_kind("dev", dev)
    if kind is None:
        return chosen
    older = _short_kind("kind", kind)
    if dev != DEFAULT_DEVICE and older != chosen:
        raise ParameterError(f"dev: '{dev}' and kind '{kind}' name different devices, give only dev")
    return older


def _short_kind(parameter, name):
    if name in kit.DEVICES:
        return kit.DEVICES[name]
    if name in MODELS:
        return name
    raise ParameterError(f"{parameter}: '{name}' is not a device phalatch draws, use one of "
                         f"{', '.join(kit.DEVICES)} (or {' or '.join(MODELS)} for short)")


def check_common(kind, w, l, nf):
    kind = _short_kind("dev", kind)
    if not isinstance(nf, int) or nf < 1:
        raise ParameterError(f"nf: {nf!r} must be a whole number of fingers, 1 or more")
    for name, width, length in (("w", w, kit.L_MIN_UM), ("l", max(w, kit.W_MIN_UM), l)):
        try:
            kit.check_device(MODELS[kind], width, length)
        except ValueError as error:
            raise ParameterError(f"{name}: {error}") from None
    finger = w / nf
    if finger < kit.W_MIN_UM - 1e-9:
        raise ParameterError(f"w: {w} um over {nf} fingers gives {finger:.4g} um a finger, "
                             f"under the kit's {kit.W_MIN_UM} um")
    if not on_grid(finger):
        raise ParameterError(f"w: {w} um over {nf} fingers gives {finger:.4g} um, off the {geo.GRID} um grid")
    # The kit's PCell leaves out contacts on narrow fingers off a 10 nm step
    if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise ParameterError(f"w: a finger under 0.3 um must be a multiple of 0.01 um, got {finger:.4g} um")


def check_pattern(pattern, nf):
    if not pattern or any(letter not in "ABD" for letter in pattern):
        raise ParameterError(f"pattern: '{pattern}' may hold only the letters A, B and D")
    units = pattern.count("A")
    if units == 0 or units != pattern.count("B"):
        raise ParameterError(f"pattern: '{pattern}' needs as many A units as B units, at least one each")
    if nf % units:
        raise ParameterError(f"nf: {nf} fingers do not divide among the {units} units of each device "
                             f"in '{pattern}'; use a multiple of {units}")
    return units


def check_dummies(dummies):
    if not isinstance(dummies, int) or dummies < 0 or dummies > 4:
        raise ParameterError(f"dummies: {dummies!r} must be a whole number from 0 to 4")


def um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def request(kind, w, l, ng):
    return devices.Request.make(kind, w=um(w), l=um(l), ng=str(ng))


def new_cell(layout, name):
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = 0.001
        # a Cell does not hold its Layout alive, so hand the new layout to KLayout's side
        layout._unmanage()
    if layout.has_cell(name):
        raise ParameterError(f"name: the layout already has a cell '{name}'")
    return Canvas(layout, layout.create_cell(name))


def device_cells(layout, requests, cache=None):
    cache = cache or devices.default_cache()
    unique = list(dict.fromkeys(requests))
    cache.evaluate(unique)
    return {item: cache.load(layout, item) for item in unique}


def device_line(name, drain, gate, source, body, kind, w, l, nf):
    return f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} w={um(w)} l={um(l)} ng={nf}"


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])


def label_pins(canvas, pins):
    """One label for each pin name, on the first shape that carries it."""
    seen = set()
    for pin in pins:
        if pin.name in seen:
            continue
        seen.add(pin.name)
        canvas.label(pin.layer, pin.name, pin.box)
