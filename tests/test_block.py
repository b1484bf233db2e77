import dataclasses
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from phalatch import devices, kit, sizing
from phalatch.blocks import schematic, strongarm
from phalatch.prims import geometry, mirrored
from phalatch.prims.base import um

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
    table = sizing.table("9t")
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
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        number, datatype = kit.load().layer(metal + ".text")
        for shape in top.each_shape(layout.layer(number, datatype)):
            labels.add(shape.text_string)
    assert labels == {name for name, _ in strongarm.PORTS}


def test_unknown_variant():
    with pytest.raises(ValueError, match="variant"):
        sizing.table("13t")


@pytest.fixture(scope="module")
def latch_11t(tmp_path_factory):
    cache = devices.Cache(kit.load(), ROOT / "build" / "devices")
    return strongarm.build("11t", tmp_path_factory.mktemp("strongarm_11t"), cache)


def test_latch_is_the_11t_topology(latch_11t):
    sizes = sizing.by_name(latch_11t.table)
    assert (sizes["CT3"].drain, sizes["CT4"].drain) == ("b_p", "b_n")
    assert (sizes["T3"].drain, sizes["T3"].gate, sizes["T3"].source) == ("a_p", "a_n", "b_p")
    assert (sizes["T4"].drain, sizes["T4"].gate, sizes["T4"].source) == ("a_n", "a_p", "b_n")
    assert (sizes["T5"].drain, sizes["T5"].gate, sizes["T5"].source) == ("b_p", "INP", "tail")
    found = netlist_devices(latch_11t.netlist.read_text())
    assert set(found) == set(sizes)


def test_committed_11t_schematic_matches_the_table(latch_11t):
    assert (ROOT / "xschem" / "strongarm_11t.sch").read_text() == latch_11t.schematic.read_text()


def test_11t_is_its_own_mirror_image_outside_the_crossings(latch_11t):
    assert_mirror_image(latch_11t.gds)


def test_netlist_of_a_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(tmp_path / "nothing.sch", tmp_path / "nothing.spice")


def test_netlist_of_a_garbled_schematic_fails(tmp_path):
    (tmp_path / "bad.sch").write_text("this is not a schematic\n")
    with pytest.raises(schematic.NetlistError):
        schematic.netlist(tmp_path / "bad.sch", tmp_path / "bad.spice")


def assert_mirror_image(gds):
    """Every drawn layer is its own mirror image about x = 0, but Metal2 to Metal3 over the crossings."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    span = mirrored.CROSS_X + mirrored.TRACK_END
    crossings = kdb.Region(kdb.DBox(-span, -1000, span, 1000).to_itype(layout.dbu))
    for name in ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "pSD",
                 "NWell"]:
        shapes = kdb.Region(top.begin_shapes_rec(layout.layer(*geometry.layer_numbers(name)))).merged()
        odd = shapes ^ shapes.transformed(kdb.Trans(kdb.Trans.M90))
        if name in ("Metal2", "Via2", "Metal3"):
            odd -= crossings
        assert odd.is_empty(), f"{name} is not mirror symmetric: {odd.bbox().to_dtype(layout.dbu)}"


def test_latch_is_its_own_mirror_image_outside_the_crossings(latch):
    assert_mirror_image(latch.gds)


def test_half_width_input_is_drawn_as_the_table_reads(tmp_path):
    cache = devices.Cache(kit.load(), ROOT / "build" / "devices")
    table = [dataclasses.replace(device, w=device.w / 2) if device.name == "T5" else device
             for device in sizing.table("9t")]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, _ = strongarm.draw(layout, table, cache)
    heights = {}
    for instance in top.each_inst():
        if instance.cell.name == "strongarm_t5t6":
            for child in instance.cell.each_inst():
                if child.cell.name.startswith("nmos_w"):
                    heights[child.cell.name] = child.cell.dbbox().height()
    full = sizing.by_name(sizing.table("9t"))["T6"].w
    half_name, full_name = f"w{um(full / 2)}_", f"w{um(full)}_"
    assert any(half_name in name for name in heights) and any(full_name in name for name in heights)
