import re
from pathlib import Path

import klayout.db as kdb
import pytest

from phalatch import devices, kit, sizing
from phalatch.blocks import schematic, strongarm
from phalatch.blocks.router import Router, RoutingError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    cache = devices.Cache(kit.load(), ROOT / "build" / "devices")
    return strongarm.build("9t", tmp_path_factory.mktemp("strongarm_9t"), cache)


def netlist_devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(re.findall(r"(\w+)=([\w.]+)", line))
            found[words[0][1:]] = (words[1:5], words[5], sizes)
    return found


def test_schematic_netlists_under_a_foreign_pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    table = sizing.first_table("9t")
    schematic.write(tmp_path / "strongarm.sch", strongarm.PORTS, table, "tests")
    text = schematic.netlist(tmp_path / "strongarm.sch", tmp_path / "strongarm.spice")
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text
    assert ".subckt strongarm CLK INP INN OUTP OUTN VDD VSS" in text


def test_schematic_holds_the_sizing_table(latch):
    found = netlist_devices(latch.netlist.read_text())
    assert set(found) == {device.name for device in latch.table}
    for device in latch.table:
        nets, model, sizes = found[device.name]
        assert nets == [device.drain, device.gate, device.source, device.body]
        assert model == f"sg13_lv_{device.kind}"
        assert float(sizes["w"].rstrip("u")) == pytest.approx(device.w)
        assert float(sizes["l"].rstrip("u")) == pytest.approx(device.l)
        assert int(sizes["ng"]) == device.nf


def test_committed_schematic_matches_the_table(latch):
    assert (ROOT / "xschem" / "strongarm_9t.sch").read_text() == latch.schematic.read_text()


def test_latch_is_the_9t_topology(latch):
    sizes = sizing.by_name(latch.table)
    assert "CT3" not in sizes and "CT4" not in sizes
    assert (sizes["T5"].drain, sizes["T5"].gate, sizes["T5"].source) == ("a_p", "INP", "b_p")
    assert (sizes["T3"].drain, sizes["T3"].gate, sizes["T3"].source) == ("b_p", "a_n", "tail")
    assert (sizes["T4"].drain, sizes["T4"].gate, sizes["T4"].source) == ("b_n", "a_p", "tail")
    for left, right in (("CT1", "CT2"), ("T1", "T2"), ("T5", "T6"), ("T3", "T4"), ("IP1", "IP2"), ("IN1", "IN2")):
        assert (sizes[left].w, sizes[left].l, sizes[left].nf) == (sizes[right].w, sizes[right].l, sizes[right].nf)


def test_every_port_is_labelled_in_the_top_cell(latch):
    layout = kdb.Layout()
    layout.read(str(latch.gds))
    top = layout.cell(strongarm.CELL)
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        number, datatype = kit.load().layer(metal + ".text")
        for shape in top.each_shape(layout.layer(number, datatype)):
            labels.add(shape.text_string)
    assert labels == {name for name, _ in strongarm.PORTS}


def test_unknown_variant():
    with pytest.raises(ValueError, match="variant"):
        sizing.first_table("11t")


def test_netlist_of_a_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(tmp_path / "nothing.sch", tmp_path / "nothing.spice")


def test_netlist_of_a_garbled_schematic_fails(tmp_path):
    (tmp_path / "bad.sch").write_text("this is not a schematic\n")
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(tmp_path / "bad.sch", tmp_path / "bad.spice")


# router

def track(x1, x2, y):
    return kdb.DBox(x1, y - 0.1, x2, y + 0.1)


def test_router_joins_overlapping_tracks():
    router = Router()
    router.add("a", track(0, 4, 0))
    router.add("a", track(1, 3, 5))
    router.route()
    spine = router.spine_of("a")
    assert 1.15 <= spine.x <= 2.85 and spine.low == 0 and spine.high == 5


def test_router_keeps_nets_apart():
    router = Router()
    for net in ("a", "b"):
        router.add(net, track(0, 1.4, 0 if net == "a" else 0.5))
        router.add(net, track(0, 1.4, 3 if net == "a" else 3.5))
    router.route(["a", "b"])
    gap = abs(router.spine_of("a").x - router.spine_of("b").x) - 0.2
    assert gap >= 0.21 - 1e-9


def test_router_refuses_tracks_that_do_not_overlap():
    router = Router()
    router.add("a", track(0, 1, 0))
    router.add("a", track(2, 3, 5))
    with pytest.raises(RoutingError, match="net a"):
        router.route()


def test_router_refuses_a_blocked_net():
    router = Router()
    router.add("a", track(0, 0.5, 0))
    router.add("a", track(0, 0.5, 5))
    router.add("b", track(0, 0.5, 1))
    router.add("b", track(0, 0.5, 4))
    with pytest.raises(RoutingError, match="net b"):
        router.route(["a", "b"])


def test_router_mirrors_a_partner_net():
    router = Router(axis=0.0)
    router.add("left", track(-3, -0.5, 0))
    router.add("left", track(-3, -0.5, 4))
    router.add("right", track(0.5, 4, 0.4))
    router.add("right", track(0.5, 4, 4.4))
    router.route(["left", "right"], {"right": "left"})
    assert router.spine_of("right").x == pytest.approx(-router.spine_of("left").x)

    alone = Router(axis=0.0)
    alone.add("right", track(0.5, 4, 0.4))
    alone.add("right", track(0.5, 4, 4.4))
    alone.route()
    assert alone.spine_of("right").x == pytest.approx(2.25)
