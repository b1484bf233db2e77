import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from phalatch import devices, kit, prims
from phalatch.cli import main
from phalatch.prims import ring as rings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli"

PAIR = ["prim", "pair", "--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.26", "--nf", "4", "--pattern", "ABBA",
        "--dummies", "1", "-o", "build/pair.gds"]
XCOUPLE = ["prim", "xcouple", "--dev", "sg13_lv_pmos", "--w", "1", "--l", "0.13", "--pattern", "ABBA"]
RING = ["prim", "ring", "--kind", "ptap", "--around", "build/pair.gds"]


@pytest.fixture
def fresh(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture(scope="module")
def cache():
    return devices.Cache(kit.load(), ROOT / "build" / "devices")


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def written(folder):
    """Every file under folder but the device cache."""
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                  if path.is_file() and "devices" not in path.parts)


def views(stem):
    return [f"{stem}.gds", f"{stem}.pins.json", f"{stem}.spice"]


# the statement's command lines

def test_statement_lines(fresh, capsys):
    assert main(PAIR) == 0
    assert main(XCOUPLE) == 0
    assert main(RING) == 0
    printed = capsys.readouterr().out.split()
    assert printed == ["wrote", "build/pair.gds", "wrote", "build/prims/xcouple.gds",
                       "wrote", "build/prims/pair_ring.gds"]
    assert written(fresh) == sorted(views("build/pair") + views("build/prims/xcouple")
                                    + views("build/prims/pair_ring"))

    pair = (fresh / "build" / "pair.spice").read_text()
    assert pair.count("sg13_lv_nmos w=2u l=0.26u ng=4") == 2
    assert {pin["name"] for pin in json.loads((fresh / "build" / "pair.pins.json").read_text())} \
        == {"DA", "DB", "GA", "GB", "S", "B"}
    assert (fresh / "build" / "prims" / "xcouple.spice").read_text().count("sg13_lv_pmos w=1u l=0.13u ng=2") == 2

    layout = read_gds(fresh / "build" / "prims" / "pair_ring.gds")
    top = layout.top_cell()
    assert top.name == "pair_ring"
    assert sorted(layout.cell(instance.cell_index).name for instance in top.each_inst()) \
        == ["pair", "pair_ring_ptap"]
    core = layout.cell("pair").dbbox()
    ring = layout.cell("pair_ring_ptap").dbbox()
    margin = rings.AROUND_MARGIN + rings.RING_WIDTH + rings.PSD_ENCLOSURE
    assert ring.enlarged(-margin, -margin) == core
    netlist = (fresh / "build" / "prims" / "pair_ring.spice").read_text()
    assert ".subckt pair DA DB GA GB S B" in netlist
    assert ".subckt pair_ring DA DB GA GB S B VSS" in netlist
    pins = json.loads((fresh / "build" / "prims" / "pair_ring.pins.json").read_text())
    assert [pin["name"] for pin in pins][-1] == "VSS"


def test_console_script(fresh):
    script = shutil.which("phalatch")
    assert script, "the phalatch console script is not installed, run pip install -e ."
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    for line in (PAIR, XCOUPLE, RING):
        run = subprocess.run([script, *line], cwd=fresh, env=env, capture_output=True, text=True, check=False)
        assert run.returncode == 0, run.stderr
    assert written(fresh) == sorted(views("build/pair") + views("build/prims/xcouple")
                                    + views("build/prims/pair_ring"))


# refused input

@pytest.mark.parametrize("case, message", [
    ("missing.gds", "does not exist"),
    ("no_cells.gds", "holds no cells"),
    ("no_shapes.gds", "top cell blank of .* holds no shapes"),
    ("truncated.gds", "cannot read"),
    ("text.gds", "is not a GDS file"),
])
def test_around_refused(fresh, capsys, case, message):
    assert main(["prim", "ring", "--kind", "ptap", "--around", str(CASES / case)]) != 0
    error = capsys.readouterr().err
    assert error.startswith("phalatch: around: ")
    assert re.search(message, error)
    assert written(fresh) == []


def test_output_under_a_file(fresh, capsys):
    (fresh / "plain").write_text("a regular file\n")
    assert main([*PAIR[:-1], "plain/pair.gds"]) != 0
    assert "cannot write plain/pair.gds" in capsys.readouterr().err
    assert written(fresh) == ["plain"]
    assert not (fresh / "build").exists()


def test_output_not_gds(fresh, capsys):
    assert main([*PAIR[:-1], "build/pair.txt"]) != 0
    assert "-o: 'build/pair.txt' must name a file ending in .gds" in capsys.readouterr().err
    assert not (fresh / "build").exists()


@pytest.mark.parametrize("dev", ["sg13_hv_nmos", "nmos_x"])
def test_unknown_dev(fresh, capsys, dev):
    line = [*XCOUPLE]
    line[line.index("sg13_lv_pmos")] = dev
    assert main(line) != 0
    error = capsys.readouterr().err
    assert f"dev: '{dev}' is not a device phalatch draws" in error
    assert "sg13_lv_nmos, sg13_lv_pmos" in error
    assert not (fresh / "build").exists()


def test_ring_needs_a_box_or_a_cell(fresh, capsys):
    assert main(["prim", "ring", "--width", "3"]) != 0
    assert "--width and --height, or --around" in capsys.readouterr().err
    assert main(["prim", "ring", "--width", "3", "--height", "2", "--around", "build/pair.gds"]) != 0
    assert "not both" in capsys.readouterr().err
    assert not (fresh / "build").exists()


# the device argument in Python

def test_python_default_dev(cache):
    cell, netlist, pins = prims.diff_pair(w=2, l=0.26, nf=4, pattern="ABBA", dummies=1, cache=cache)
    assert cell.name == "diff_pair"
    assert netlist.count("sg13_lv_nmos") == 2
    assert {pin.name for pin in pins} == {"DA", "DB", "GA", "GB", "S", "B"}


@pytest.mark.parametrize("call", [
    dict(dev="sg13_lv_pmos"),
    dict(dev="pmos"),
    dict(kind="pmos"),
    dict(dev="sg13_lv_pmos", kind="pmos"),
])
def test_python_dev_names(cache, call):
    for function in (prims.diff_pair, prims.cross_coupled, prims.switch):
        netlist = function(w=2.0, l=0.13, nf=2, cache=cache, **call).netlist
        assert "sg13_lv_pmos" in netlist and "sg13_lv_nmos" not in netlist


def test_python_positional_kind(cache):
    assert "sg13_lv_pmos" in prims.diff_pair("pmos", 2.0, 0.13, 2, "ABBA", 1, "common", cache=cache).netlist


@pytest.mark.parametrize("function", [prims.diff_pair, prims.cross_coupled, prims.switch])
@pytest.mark.parametrize("dev", ["sg13_hv_nmos", "nmos_x"])
def test_python_unknown_dev(cache, function, dev):
    with pytest.raises(prims.ParameterError, match=f"dev: '{dev}' is not a device phalatch draws"):
        function(dev, w=2.0, l=0.13, nf=2, cache=cache)


def test_python_dev_and_kind_disagree(cache):
    with pytest.raises(prims.ParameterError, match="name different devices"):
        prims.switch(dev="sg13_lv_pmos", kind="nmos", w=2.0, l=0.13, nf=2, cache=cache)


# the mirror, the array and the transmission gate

@pytest.mark.parametrize("line, stem", [
    (["prim", "mirror", "--dev", "sg13_lv_nmos", "--w", "1", "--l", "0.5", "--ratios", "1,2", "-o", "m.gds"], "m"),
    (["prim", "array", "--dev", "sg13_lv_pmos", "--w", "1", "--l", "0.13", "--rows", "2", "--columns", "3"],
     "build/prims/array"),
    (["prim", "switch", "--tg", "--w", "1", "--wp", "2", "--l", "0.13", "-o", "tg.gds"], "tg"),
])
def test_new_verbs(fresh, line, stem):
    assert main(line) == 0
    assert written(fresh) == sorted(views(stem))


@pytest.mark.parametrize("line, message", [
    (["prim", "mirror", "--w", "1", "--l", "0.5", "--ratios", "0,2"], "ratios"),
    (["prim", "array", "--w", "1", "--l", "0.13", "--rows", "0", "--columns", "3"], "rows"),
])
def test_new_verbs_refuse_what_cannot_be_drawn(fresh, capsys, line, message):
    assert main(line) == 2
    assert message in capsys.readouterr().err
    assert written(fresh) == []
