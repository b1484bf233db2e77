import re
from pathlib import Path

import klayout.db as kdb
import pytest

from phalatch import devices, kit, prims
from phalatch.prims import geometry

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cache():
    return devices.Cache(kit.load(), ROOT / "build" / "devices")


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


# parameter limits

@pytest.mark.parametrize("w, ok", [(0.145, False), (0.15, True)])
def test_width_limit(cache, w, ok):
    layout = new_layout()
    if ok:
        prims.switch("nmos", w=w, l=0.13, nf=1, layout=layout, cache=cache)
    else:
        with pytest.raises(prims.ParameterError, match="w"):
            prims.switch("nmos", w=w, l=0.13, nf=1, layout=layout, cache=cache)
        assert layout.cells() == 0


@pytest.mark.parametrize("l, ok", [(0.125, False), (0.13, True)])
def test_length_limit(cache, l, ok):
    layout = new_layout()
    if ok:
        prims.diff_pair("nmos", w=2.0, l=l, nf=2, layout=layout, cache=cache)
    else:
        with pytest.raises(prims.ParameterError, match="l"):
            prims.diff_pair("nmos", w=2.0, l=l, nf=2, layout=layout, cache=cache)
        assert layout.cells() == 0


def test_fingers_must_divide_among_units(cache):
    layout = new_layout()
    with pytest.raises(prims.ParameterError, match=r"nf: 3 .*multiple of 2"):
        prims.diff_pair("nmos", w=3.0, l=0.13, nf=3, pattern="ABBA", layout=layout, cache=cache)
    assert layout.cells() == 0


@pytest.mark.parametrize("pattern", ["ABCA", "AB BA", "aBBA", ""])
def test_pattern_letters(cache, pattern):
    with pytest.raises(prims.ParameterError, match="pattern"):
        prims.cross_coupled("nmos", w=2.0, l=0.13, nf=2, pattern=pattern, layout=new_layout(), cache=cache)


def test_pattern_needs_equal_units(cache):
    with pytest.raises(prims.ParameterError, match="as many A units as B units"):
        prims.diff_pair("nmos", w=2.0, l=0.13, nf=2, pattern="AAB", layout=new_layout(), cache=cache)


def test_unknown_device_and_sources(cache):
    with pytest.raises(prims.ParameterError, match="device"):
        prims.switch("npn", w=1.0, l=0.13, nf=1, layout=new_layout(), cache=cache)
    with pytest.raises(prims.ParameterError, match="sources"):
        prims.diff_pair("nmos", w=2.0, l=0.13, nf=2, sources="shared", layout=new_layout(), cache=cache)


def test_missing_kit_draws_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(geometry, "_kit", None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layout = new_layout()
    with pytest.raises(kit.KitError):
        prims.switch("nmos", w=1.0, l=0.13, nf=1, layout=layout)
    with pytest.raises(kit.KitError):
        kit.load(name="nokit")
    assert not (tmp_path / "build").exists()


# netlists against pins and drawn wiring

def parse(netlist):
    ports, devices_found = None, {}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            drain, gate, source, body, model = words[1:6]
            sizes = dict(re.findall(r"(\w+)=([\w.]+)", line))
            devices_found[words[0][1:]] = {"D": drain, "G": gate, "S": source, "B": body,
                                           "model": model, **sizes}
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, devices_found


class Wiring:
    """Nets of the drawn metal, poly and vias, probed at points."""

    def __init__(self, cell):
        layout = cell.layout()
        self.layout = layout
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        names = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
        self.layers = {name: self.l2n.make_layer(layout.layer(*geometry.layer_numbers(name)), name)
                       for name in names}
        for name in names:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(names, names[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def net(self, layer, point):
        found = self.l2n.probe_net(self.layers[layer], point)
        assert found is not None, f"nothing on {layer} at {point}"
        return found.cluster_id


def units_of(cell):
    layout = cell.layout()
    placed = []
    for instance in cell.each_inst():
        child = instance.cell
        activ = kdb.Region(child.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
        shift = instance.dcplx_trans
        contacts = [shape.dbox for shape in child.each_shape(layout.layer(6, 0))]
        columns = sorted({shape.dbox.center().x for shape in child.each_shape(layout.layer(8, 0))
                          if any(shape.dbox.contains(contact.center()) for contact in contacts)})
        poly = [shape.dbox for shape in child.each_shape(layout.layer(5, 0))]
        gates = sorted({box.center().x for box in poly})
        top = max(box.top for box in poly)
        placed.append({"x": shift.disp.x, "y": shift.disp.y, "activ": activ, "columns": columns, "gates": gates,
                       "gate_top": top})
    return sorted(placed, key=lambda unit: unit["x"])


def check_wiring(primitive, letters, terminals):
    """Each drawn unit's columns and gates sit on the nets the netlist gives its device."""
    wiring = Wiring(primitive.cell)
    pin_net = {}
    for pin in primitive.pins:
        cluster = wiring.net("Metal2", pin.box.center())
        pin_net.setdefault(pin.net, cluster)
        assert pin_net[pin.net] == cluster, f"pin {pin.name} is not on the net of the other {pin.net} pins"
    assert len(set(pin_net.values())) == len(pin_net), "two pin nets are joined"

    units = units_of(primitive.cell)
    assert len(units) == len(letters)
    for unit, letter in zip(units, letters):
        nets = terminals[letter]
        middle = unit["activ"].center().y + unit["y"]
        for index, column in enumerate(unit["columns"]):
            expected = nets["S"] if index % 2 == 0 else nets["D"]
            found = wiring.net("Metal1", kdb.DPoint(column + unit["x"], middle))
            assert found == pin_net[expected], f"unit {letter}: column {index} is not on {expected}"
        for gate in unit["gates"]:
            point = kdb.DPoint(gate + unit["x"], unit["gate_top"] + unit["y"] + 0.1)
            assert wiring.net("GatPoly", point) == pin_net[nets["G"]], f"unit {letter}: gate is not on {nets['G']}"


def terminals_from(netlist_devices, letters):
    table = {"D": {"D": "B", "G": "B", "S": "B"}}
    for letter in set(letters) - {"D"}:
        device = netlist_devices[letter if letter in netlist_devices else "1"]
        table[letter] = {terminal: device[terminal] for terminal in "DGS"}
    return table


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("sources", ["common", "split"])
def test_diff_pair_netlist(cache, kind, sources):
    layout = new_layout()
    primitive = prims.diff_pair(kind, w=2.0, l=0.13, nf=2, pattern="ABBA", dummies=1, sources=sources,
                                layout=layout, cache=cache)
    ports, found = parse(primitive.netlist)
    source_a, source_b = ("S", "S") if sources == "common" else ("SA", "SB")
    assert found["A"]["D"] == "DA" and found["A"]["G"] == "GA" and found["A"]["S"] == source_a
    assert found["B"]["D"] == "DB" and found["B"]["G"] == "GB" and found["B"]["S"] == source_b
    assert found["A"]["B"] == found["B"]["B"] == "B"
    assert found["A"]["model"] == f"sg13_lv_{kind}"
    assert found["A"]["w"] == "2u" and found["A"]["ng"] == "2"
    assert set(ports) == {pin.net for pin in primitive.pins}
    check_wiring(primitive, "DABBAD", terminals_from(found, "DABBAD"))


@pytest.mark.parametrize("sources", ["common", "split"])
def test_cross_coupled_netlist(cache, sources):
    layout = new_layout()
    primitive = prims.cross_coupled("pmos", w=1.0, l=0.2, nf=2, pattern="ABBA", dummies=1, sources=sources,
                                    layout=layout, cache=cache)
    ports, found = parse(primitive.netlist)
    assert found["A"]["G"] == "DB" and found["B"]["G"] == "DA"
    assert found["A"]["D"] == "DA" and found["B"]["D"] == "DB"
    if sources == "split":
        assert (found["A"]["S"], found["B"]["S"]) == ("SA", "SB")
    assert "GA" not in ports and "GB" not in ports
    assert set(ports) == {pin.net for pin in primitive.pins}
    check_wiring(primitive, "DABBAD", terminals_from(found, "DABBAD"))


@pytest.mark.parametrize("dummies", [0, 1])
def test_switch_netlist(cache, dummies):
    layout = new_layout()
    primitive = prims.switch("nmos", w=2.0, l=0.13, nf=2, dummies=dummies, layout=layout, cache=cache)
    ports, found = parse(primitive.netlist)
    assert ports == ["D", "G", "S", "B"]
    assert (found["1"]["D"], found["1"]["G"], found["1"]["S"]) == ("D", "G", "S")
    letters = "D" * dummies + "1" + "D" * dummies
    terminals = terminals_from(found, letters)
    if not dummies:
        assert {pin.net for pin in primitive.pins} == {"D", "G", "S"}
    check_wiring(primitive, letters, terminals)


def test_wiring_check_sees_a_swapped_track(cache):
    layout = new_layout()
    primitive = prims.diff_pair("nmos", w=2.0, l=0.13, nf=2, layout=layout, cache=cache)
    ports, found = parse(primitive.netlist)
    terminals = terminals_from(found, "DABBAD")
    terminals["A"]["D"], terminals["B"]["D"] = terminals["B"]["D"], terminals["A"]["D"]
    with pytest.raises(AssertionError, match="column"):
        check_wiring(primitive, "DABBAD", terminals)


def test_guard_ring_closed(cache):
    layout = new_layout()
    ring = prims.guard_ring("ptap", box=kdb.DBox(0, 0, 4, 3), layout=layout)
    metal = kdb.Region(ring.cell.begin_shapes_rec(layout.layer(8, 0))).merged()
    assert metal.count() == 1
    assert metal.holes().count() == 1
    assert ring.pins[0].net == "VSS"
    with pytest.raises(prims.ParameterError, match="kind"):
        prims.guard_ring("nwell", box=kdb.DBox(0, 0, 4, 3), layout=new_layout())


def test_parse_refuses_garbage():
    with pytest.raises(ValueError):
        parse("XA DA GA S B sg13_lv_nmos w=1u\n")
