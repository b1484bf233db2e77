import klayout.db as kdb
import pytest

from phalatch import prims
from phalatch.prims import array
from phalatch.prims.mirror import centroid_order as mirror_order  # the package's mirror is the function

from test_prims import Wiring, cache, check_wiring, new_layout, parse, terminals_from, units_of  # noqa: F401


# mirror

@pytest.mark.parametrize("ratios, order", [((1, 2), "101"), ((2, 2, 4), "20122102"), ((1, 1), "01"),
                                           ((3, 1), "0010"), ((1, 3), "1011")])
def test_mirror_order(ratios, order):
    assert "".join(map(str, mirror_order(ratios))) == order


@pytest.mark.parametrize("kind, ratios, dummies", [("nmos", (1, 2), 1), ("pmos", (2, 2, 4), 2), ("nmos", (3, 1), 1)])
def test_mirror_netlist(cache, kind, ratios, dummies):
    layout = new_layout()
    primitive = prims.mirror(kind, w=1.0, l=0.3, nf=2, ratios=ratios, dummies=dummies, layout=layout,
                             cache=cache)
    ports, found = parse(primitive.netlist)
    outputs = [f"D{index}" for index in range(1, len(ratios))]
    assert ports == ["G", *outputs, "S", "B"]
    assert (found["0"]["D"], found["0"]["G"]) == ("G", "G")
    for index, count in enumerate(ratios):
        device = found[str(index)]
        assert device["G"] == "G" and device["S"] == "S" and device["B"] == "B"
        assert device["w"] == f"{count}u" and device["ng"] == str(2 * count)
    assert [found[str(index)]["D"] for index in range(1, len(ratios))] == outputs
    assert set(ports) == {pin.net for pin in primitive.pins}

    letters = "D" * dummies + "".join(map(str, mirror_order(ratios))) + "D" * dummies
    check_wiring(primitive, letters, terminals_from(found, letters))


def test_mirror_check_sees_a_missing_diode_link(cache):
    layout = new_layout()
    primitive = prims.mirror("nmos", w=1.0, l=0.3, nf=1, ratios=(1, 2), layout=layout, cache=cache)
    ports, found = parse(primitive.netlist)
    terminals = terminals_from(found, "D101D")
    terminals["1"]["D"], terminals["0"]["D"] = terminals["0"]["D"], terminals["1"]["D"]
    with pytest.raises(AssertionError, match="column"):
        check_wiring(primitive, "D101D", terminals)


@pytest.mark.parametrize("ratios", [(0, 1), (1, -2), (1, 1.5), (1, True), (2,), (1, 15, 1), "12"])
def test_mirror_refuses_ratios(cache, ratios):
    layout = new_layout()
    with pytest.raises(prims.ParameterError, match="ratios"):
        prims.mirror("nmos", w=1.0, l=0.3, nf=1, ratios=ratios, layout=layout, cache=cache)
    assert layout.cells() == 0


def test_mirror_holds_sixteen_units(cache):
    layout = new_layout()
    primitive = prims.mirror("nmos", w=1.0, l=0.3, nf=1, ratios=(1, 15), layout=layout, cache=cache)
    assert len(units_of(primitive.cell)) == 18


@pytest.mark.parametrize("dummies", [0, 3])
def test_mirror_refuses_dummies(cache, dummies):
    layout = new_layout()
    with pytest.raises(prims.ParameterError, match="dummies"):
        prims.mirror("nmos", w=1.0, l=0.3, nf=1, dummies=dummies, layout=layout, cache=cache)
    assert layout.cells() == 0


# unit array

def drawn_units(primitive):
    """The array's units as (centre, unit) with the border dummies marked."""
    units = units_of(primitive.cell)
    xs = sorted({round(unit["x"], 3) for unit in units})
    ys = sorted({round(unit["y"], 3) for unit in units})
    for unit in units:
        x, y = round(unit["x"], 3), round(unit["y"], 3)
        unit["dummy"] = x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])
        unit["centre"] = (unit["activ"].center().x + unit["x"], unit["activ"].center().y + unit["y"])
    pitch = (xs[1] - xs[0], ys[1] - ys[0])
    return units, pitch


def gate_units(primitive):
    """Each drawn unit's gate net checked against the netlist; returns the unit of each gate pin."""
    ports, found = parse(primitive.netlist)
    wiring = Wiring(primitive.cell)
    pin_net = {}
    for pin in primitive.pins:
        cluster = wiring.net("Metal2", pin.box.center())
        assert pin_net.setdefault(pin.net, cluster) == cluster, f"pin {pin.name} is split from {pin.net}"
    assert len(set(pin_net.values())) == len(pin_net), "two pin nets are joined"
    assert set(ports) == set(pin_net)

    by_net = {cluster: net for net, cluster in pin_net.items()}
    units, pitch = drawn_units(primitive)
    of_gate = {}
    for unit in units:
        middle = unit["activ"].center().y + unit["y"]
        gate_nets = {by_net.get(wiring.net("GatPoly", kdb.DPoint(gate + unit["x"], unit["gate_top"] + unit["y"] + 0.1)))
                     for gate in unit["gates"]}
        assert len(gate_nets) == 1, f"unit at {unit['centre']} has gates on {gate_nets}"
        gate = gate_nets.pop()
        nets = {"D": "B", "S": "B"} if unit["dummy"] else None
        if not unit["dummy"]:
            device = next(device for device in found.values() if device["G"] == gate)
            nets = {"D": device["D"], "S": device["S"]}
            assert gate not in of_gate, f"two units on {gate}"
            of_gate[gate] = unit
        else:
            assert gate == "B", f"dummy at {unit['centre']} has its gate on {gate}"
        for index, column in enumerate(unit["columns"]):
            expected = nets["S"] if index % 2 == 0 else nets["D"]
            found_net = by_net.get(wiring.net("Metal1", kdb.DPoint(column + unit["x"], middle)))
            assert found_net == expected, f"unit at {unit['centre']}: column {index} on {found_net}, not {expected}"
    assert sorted(of_gate) == sorted(device["G"] for device in found.values())
    return of_gate, pitch


@pytest.mark.parametrize("rows, columns", [(3, 3), (2, 3), (1, 4)])
def test_array_netlist_and_centroid(cache, rows, columns):
    layout = new_layout()
    primitive = prims.unit_array("nmos", w=1.0, l=0.2, nf=2, rows=rows, columns=columns, layout=layout,
                                 cache=cache)
    ports, found = parse(primitive.netlist)
    count = rows * columns
    assert ports == [f"G{index}" for index in range(count)] + ["D", "S", "B"]
    assert all((device["D"], device["S"], device["B"]) == ("D", "S", "B") for device in found.values())

    of_gate, pitch = gate_units(primitive)
    assert len(units_of(primitive.cell)) == (rows + 2) * (columns + 2)
    centres = [of_gate[f"G{index}"]["centre"] for index in range(count)]
    middle = [sum(axis) / count for axis in zip(*centres)]
    for k in (count, count // 2, (count + 1) // 2):
        mean = [sum(axis) / k for axis in zip(*centres[:k])]
        assert abs(mean[0] - middle[0]) <= pitch[0] + 1e-6
        assert abs(mean[1] - middle[1]) <= pitch[1] + 1e-6


@pytest.mark.parametrize("rows, columns", [(3, 3), (2, 4), (4, 4), (1, 5), (2, 1)])
def test_array_order_is_centred(rows, columns):
    order = array.centroid_order(rows, columns)
    assert sorted(order) == [(row, column) for row in range(rows) for column in range(columns)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    start = 1 if rows % 2 and columns % 2 else 0
    for k in range(start, len(order) + 1, 2):
        if k == 0:
            continue
        for axis in (0, 1):
            assert abs(sum(place[axis] for place in order[:k]) / k - centre[axis]) < 1e-9


def test_array_check_sees_a_swapped_rail(cache):
    layout = new_layout()
    primitive = prims.unit_array("nmos", w=1.0, l=0.2, nf=1, rows=1, columns=2, layout=layout, cache=cache)
    lines = primitive.netlist.replace(" D G0 S ", " S G0 D ")
    with pytest.raises(AssertionError, match="column"):
        gate_units(primitive._replace(netlist=lines))


def test_array_holds_sixty_four_units(cache):
    layout = new_layout()
    primitive = prims.unit_array("nmos", rows=8, columns=8, layout=layout, cache=cache)
    assert len(units_of(primitive.cell)) == 100
    assert "G63" in primitive.netlist.splitlines()[0]


@pytest.mark.parametrize("rows, columns", [(0, 3), (3, 0), (-1, 2), (2, 1.5), (9, 8)])
def test_array_refuses_shape(cache, rows, columns):
    layout = new_layout()
    with pytest.raises(prims.ParameterError, match="rows|columns"):
        prims.unit_array("nmos", rows=rows, columns=columns, layout=layout, cache=cache)
    assert layout.cells() == 0


# transmission gate

def test_transmission_gate_netlist(cache):
    layout = new_layout()
    primitive = prims.transmission_gate(wn=1.0, wp=2.0, l=0.13, nf=2, layout=layout, cache=cache)
    ports, found = parse(primitive.netlist)
    assert ports == ["A", "Y", "EN", "ENB", "VDD", "B"]
    assert (found["N"]["G"], found["N"]["B"], found["N"]["model"]) == ("EN", "B", "sg13_lv_nmos")
    assert (found["P"]["G"], found["P"]["B"], found["P"]["model"]) == ("ENB", "VDD", "sg13_lv_pmos")
    assert {found["N"]["D"], found["N"]["S"]} == {found["P"]["D"], found["P"]["S"]} == {"A", "Y"}
    assert {pin.net for pin in primitive.pins} == {"A", "Y", "EN", "ENB", "VDD"}
    check_wiring(primitive, "NP", terminals_from(found, "NP"))


def test_transmission_gate_well_holds_pmos_and_tie(cache):
    layout = new_layout()
    primitive = prims.transmission_gate(layout=layout, cache=cache)
    well = kdb.Region(primitive.cell.begin_shapes_rec(layout.layer(31, 0))).merged()
    assert well.count() == 1
    units = units_of(primitive.cell)
    nmos, pmos = units[0], units[1]
    assert well.bbox().to_dtype(layout.dbu).contains(pmos["activ"].moved(kdb.DVector(pmos["x"], 0)).center())
    assert not well.bbox().to_dtype(layout.dbu).overlaps(nmos["activ"].moved(kdb.DVector(nmos["x"], 0)))


def test_transmission_gate_refuses_narrow_pmos(cache):
    layout = new_layout()
    with pytest.raises(prims.ParameterError, match="w"):
        prims.transmission_gate(wn=1.0, wp=0.1, layout=layout, cache=cache)
    assert layout.cells() == 0
