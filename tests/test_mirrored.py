import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from phalatch import prims
from phalatch.blocks import cells
from phalatch.prims import geometry, mirrored

from test_prims import Wiring, cache, parse  # noqa: F401 (cache is a fixture)

ROOT = Path(__file__).resolve().parents[1]
LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell"]


def region(cell, name):
    layer = cell.layout().layer(*geometry.layer_numbers(name))
    return kdb.Region(cell.begin_shapes_rec(layer)).merged()


def asymmetry(cell, name, outside=None):
    """The part of a layer that is not its own mirror image about x = 0."""
    shapes = region(cell, name)
    image = shapes.transformed(kdb.Trans(kdb.Trans.M90))
    odd = (shapes ^ image).merged()
    if outside is not None:
        odd -= kdb.Region(outside.to_itype(cell.layout().dbu))
    return odd


def placed_devices(cell):
    """Each device instance with its columns and gates in the pair's coordinates, left to right."""
    layout = cell.layout()
    found = []
    for instance in cell.each_inst():
        child, trans = instance.cell, instance.dcplx_trans
        contacts = [shape.dbox for shape in child.each_shape(layout.layer(6, 0))]
        # the pmos PCell draws some Metal1 columns twice
        columns = sorted({shape.dbox for shape in child.each_shape(layout.layer(8, 0))
                          if any(shape.dbox.contains(contact.center()) for contact in contacts)},
                         key=lambda box: box.left)
        gates = [shape.dbox for shape in child.each_shape(layout.layer(5, 0))]
        found.append({"columns": [trans * box for box in columns], "gates": [trans * box for box in gates],
                      "centre": (trans * child.dbbox()).center().x})
    return sorted(found, key=lambda device: device["centre"])


def check_adb(primitive, dummies=1):
    """Every column and gate of A, B and the dummies is on the net the netlist gives it."""
    ports, netlist_devices = parse(primitive.netlist)
    wiring = Wiring(primitive.cell)
    pin_net = {}
    for pin in primitive.pins:
        pin_net.setdefault(pin.net, wiring.net("Metal2", pin.box.center()))
        assert pin_net[pin.net] == wiring.net("Metal2", pin.box.center()), f"{pin.name} is split"
    assert len(set(pin_net.values())) == len(pin_net), "two pin nets are joined"
    assert set(pin_net) <= set(ports)

    placed = placed_devices(primitive.cell)
    assert len(placed) == 3 + 2 * dummies
    a, axis, b = placed[dummies], placed[dummies + 1], placed[dummies + 2]
    assert axis["centre"] == pytest.approx(0.0, abs=1e-6)
    for device, name in ((a, "A"), (b, "B")):
        terminals = netlist_devices[name]
        # column 0 is the one nearest the axis on either side
        columns = sorted(device["columns"], key=lambda box: abs(box.center().x))
        for index, column in enumerate(columns):
            expected = terminals["S"] if index % 2 == 0 else terminals["D"]
            found = wiring.net("Metal1", column.center())
            assert found == pin_net[expected], f"{name} column {index} is not on {expected}"
        for gate in device["gates"]:
            found = wiring.net("GatPoly", kdb.DPoint(gate.center().x, gate.top - 0.05))
            net = terminals["G"]
            if net in pin_net:
                assert found == pin_net[net], f"{name} gate is not on {net}"
    for dummy in placed[:dummies] + [axis] + placed[dummies + 2 + 1:]:
        for column in dummy["columns"]:
            assert wiring.net("Metal1", column.center()) == pin_net["B"]
        for gate in dummy["gates"]:
            assert wiring.net("GatPoly", kdb.DPoint(gate.center().x, gate.top - 0.05)) == pin_net["B"]
    return wiring, pin_net, a, b


# the ADB form net by net

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("sources", ["common", "split"])
def test_adb_diff_pair_netlist(cache, kind, sources):
    primitive = prims.diff_pair(kind, w=2.0, l=0.2, nf=2, pattern="ADB", dummies=1, sources=sources,
                                cache=cache)
    ports, found = parse(primitive.netlist)
    source = ("S", "S") if sources == "common" else ("SA", "SB")
    assert (found["A"]["D"], found["A"]["G"], found["A"]["S"]) == ("DA", "GA", source[0])
    assert (found["B"]["D"], found["B"]["G"], found["B"]["S"]) == ("DB", "GB", source[1])
    check_adb(primitive)


@pytest.mark.parametrize("metal2", ["DA", "DB"])
def test_adb_cross_coupled_gates_reach_the_other_drain(cache, metal2):
    primitive = prims.cross_coupled("pmos", w=1.0, l=0.2, nf=2, pattern="ADB", dummies=1, sources="common",
                                    cache=cache, metal2=metal2)
    wiring, pin_net, a, b = check_adb(primitive)
    probe = lambda box: wiring.net("GatPoly", kdb.DPoint(box.center().x, box.top - 0.05))  # noqa: E731
    assert all(probe(gate) == pin_net["DB"] for gate in a["gates"])
    assert all(probe(gate) == pin_net["DA"] for gate in b["gates"])


@pytest.mark.parametrize("metal2", ["GA", "GB"])
def test_adb_crossed_gates_reach_the_pin_under_the_other_device(cache, metal2):
    primitive = prims.diff_pair("nmos", w=3.0, l=0.2, nf=2, pattern="ADB", dummies=1, sources="common",
                                cache=cache, crossed=True, metal2=metal2)
    wiring, pin_net, a, b = check_adb(primitive)
    pins = {pin.name: pin.box for pin in primitive.pins}
    assert pins["GB"].right < 0 < pins["GA"].left
    probe = lambda box: wiring.net("GatPoly", kdb.DPoint(box.center().x, box.top - 0.05))  # noqa: E731
    assert all(probe(gate) == pin_net["GA"] for gate in a["gates"])
    assert all(probe(gate) == pin_net["GB"] for gate in b["gates"])


def test_crossing_layers_follow_metal2(cache):
    """The net named by metal2 crosses the axis on Metal2, the other on Metal3."""
    for metal2, other in (("DA", "DB"), ("DB", "DA")):
        primitive = prims.cross_coupled("nmos", w=2.0, l=0.2, nf=2, pattern="ADB", dummies=1,
                                        sources="common", cache=cache, metal2=metal2)
        wiring = Wiring(primitive.cell)
        pins = {pin.name: pin.box for pin in primitive.pins}
        axis = kdb.DBox(-0.01, pins["DA"].top, 0.01, pins["DA"].top + 10)
        on_axis = kdb.Region(axis.to_itype(0.001))
        metal2_nets = {wiring.net("Metal2", kdb.DPoint(0, shape.to_dtype(0.001).bbox().center().y))
                       for shape in (region(primitive.cell, "Metal2") & on_axis).each()}
        metal3_nets = {wiring.net("Metal3", kdb.DPoint(0, shape.to_dtype(0.001).bbox().center().y))
                       for shape in (region(primitive.cell, "Metal3") & on_axis).each()}
        assert metal2_nets == {wiring.net("Metal2", pins[metal2].center())}
        assert metal3_nets == {wiring.net("Metal2", pins[other].center())}


# mirror images

@pytest.mark.parametrize("sources", ["common", "split"])
def test_adb_pair_is_its_own_mirror_image(cache, sources):
    primitive = prims.diff_pair("nmos", w=6.0, l=0.3, nf=2, pattern="ADB", dummies=1, sources=sources,
                                cache=cache, labels=False)
    for name in LAYERS:
        assert asymmetry(primitive.cell, name).is_empty(), f"{name} is not mirror symmetric"


@pytest.mark.parametrize("crossed", [False, True])
def test_crossing_is_the_only_unmirrored_wiring(cache, crossed):
    function = prims.cross_coupled if not crossed else prims.diff_pair
    options = {} if not crossed else {"crossed": True}
    primitive = function("nmos", w=3.0, l=0.2, nf=2, pattern="ADB", dummies=1, sources="common",
                         cache=cache, labels=False, **options)
    span = mirrored.CROSS_X + mirrored.TRACK_END
    crossing = kdb.DBox(-span, -100, span, 100)
    for name in LAYERS:
        odd = asymmetry(primitive.cell, name, outside=None if name not in ("Metal2", "Via2", "Metal3") else crossing)
        assert odd.is_empty(), f"{name} is not mirror symmetric outside the crossing"


def test_mirror_check_sees_a_moved_via(cache):
    primitive = prims.diff_pair("nmos", w=2.0, l=0.2, nf=2, pattern="ADB", dummies=1, sources="split",
                                cache=cache, labels=False)
    canvas = geometry.Canvas(primitive.cell.layout(), primitive.cell)
    canvas.via1(-2.0, -0.40)
    assert not asymmetry(primitive.cell, "Via1").is_empty()


# unequal twins

def test_unequal_widths_keep_their_own_sizes(cache):
    primitive = prims.diff_pair("nmos", w=3.0, l=0.3, nf=2, pattern="ADB", dummies=1, sources="split",
                                cache=cache, wb=6.0)
    _, found = parse(primitive.netlist)
    assert (found["A"]["w"], found["B"]["w"]) == ("3u", "6u")
    _, _, a, b = check_adb(primitive)
    heights = [max(gate.height() for gate in device["gates"]) for device in (a, b)]
    assert heights[1] > heights[0]


def test_unequal_widths_only_in_adb(cache):
    with pytest.raises(prims.ParameterError, match="wb"):
        prims.diff_pair("nmos", w=3.0, l=0.3, nf=2, pattern="ABBA", wb=6.0, cache=cache)
    with pytest.raises(prims.ParameterError, match="crossed"):
        prims.diff_pair("nmos", w=3.0, l=0.3, nf=2, pattern="ABBA", crossed=True, cache=cache)


@pytest.mark.parametrize("metal2", ["GA", "S", ""])
def test_metal2_names_a_crossing_net(cache, metal2):
    with pytest.raises(prims.ParameterError, match="metal2"):
        prims.cross_coupled("nmos", w=2.0, l=0.2, nf=2, pattern="ADB", cache=cache,
                            metal2=metal2)


@pytest.mark.parametrize("pattern", ["ADBX", "ADD B", "adb", "AADB"])
def test_bad_patterns_still_refused(cache, pattern):
    with pytest.raises(prims.ParameterError, match="pattern"):
        prims.diff_pair("nmos", w=2.0, l=0.2, nf=2, pattern=pattern, cache=cache)


# sign-off of the ADB cells on their own

def test_adb_cells_pass_drc_and_lvs(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    cells.write_all(ROOT / "build" / "prim_cells")
    result = subprocess.run(["signoff", "run", "signoff/prims.toml", "--only", "drc,lvs"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for check in ("drc", "lvs"):
        assert re.search(rf"^PASS\s+{check}\s", log, re.MULTILINE), log
    assert log.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), log
