import re
from pathlib import Path

import pytest

from phalatch import benches
from phalatch.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "trip"
SCHEMATIC = CASES / "strongarm_schematic.spice"


def series_source(folder, series_mv):
    latch, renamed = re.subn(r"(?m)^\.subckt strongarm ", ".subckt strongarm_schematic ", SCHEMATIC.read_text())
    assert renamed == 1, f"{SCHEMATIC} must define strongarm once"
    wrapper = (CASES / "inp_series_source.spice").read_text()
    path = Path(folder) / f"inp_plus_{series_mv:g}mv.spice"
    path.write_text(f"{latch}\n{wrapper}\n.param series_mv={series_mv:g}\n")
    return path


def trip_mv(netlist, folder, corner=benches.TYPICAL):
    return benches.run(benches.TRIP, netlist, folder, "offset_mv", corner)["offset_mv"]


@pytest.fixture(scope="module")
def schematic_mv(tmp_path_factory):
    return trip_mv(SCHEMATIC, tmp_path_factory.mktemp("schematic"))


# Bench on the schematic
def test_schematic_trips_at_zero(schematic_mv):
    assert abs(schematic_mv) <= 0.01


def test_series_source_moves_trip_point(schematic_mv, tmp_path):
    shifted_mv = trip_mv(series_source(tmp_path, 3), tmp_path / "run")
    assert shifted_mv - schematic_mv == pytest.approx(-3, abs=0.1)


def test_trip_point_near_end_of_range(schematic_mv, tmp_path):
    shifted_mv = trip_mv(series_source(tmp_path, 125), tmp_path / "run")
    assert shifted_mv - schematic_mv == pytest.approx(-125, abs=0.1)


@pytest.mark.parametrize("series_mv, end", [(130, "-0.128"), (-130, "0.128")])
def test_trip_point_past_end_of_range(series_mv, end, tmp_path):
    with pytest.raises(SpiceError) as caught:
        trip_mv(series_source(tmp_path, series_mv), tmp_path / "run")
    assert f"the wrong output wins at vdiff = {end} V" in caught.value.log
    assert "offset_mv" not in caught.value.log


@pytest.mark.parametrize("netlist", ["outputs_low.spice", "outputs_high.spice"])
def test_unresolved_latch_fails(netlist, tmp_path):
    with pytest.raises(SpiceError) as caught:
        trip_mv(CASES / netlist, tmp_path)
    assert "the latch is unresolved at the end of the range at vdiff = -0.128 V" in caught.value.log
    assert "offset_mv" not in caught.value.log


# Runner
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        trip_mv(CASES / "absent.spice", tmp_path)
    assert not (tmp_path / "deck.sp").exists()


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(SpiceError) as caught:
        trip_mv(CASES / "other_cell.spice", tmp_path)
    assert "unknown subckt" in caught.value.log


@pytest.mark.parametrize("text", ["", ".include strongarm.spice\n.end\n"])
def test_deck_without_title_is_refused(text, tmp_path):
    bench = tmp_path / "untitled.sp"
    bench.write_text(text)
    with pytest.raises(ValueError, match="title line"):
        benches.run(bench, SCHEMATIC, tmp_path / "run", "offset_mv")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="printed no offset_mv"):
        benches.run(CASES / "supply.sp", SCHEMATIC, tmp_path, "offset_mv")


def test_corner_replaces_models_temperature_and_supply(tmp_path):
    slow_cold = benches.Corner("ss", 1.08, -40)
    text = benches.deck(benches.TRIP, SCHEMATIC, slow_cold)
    assert "$PDK_ROOT" not in text and "../build" not in text
    assert re.search(r"(?m)^\.lib \S+/cornerMOSlv\.lib mos_ss$", text)
    assert re.findall(r"(?m)^\.temp .*", text) == [".temp -40"]
    assert text.rindex(".param vdd=1.08") > text.index(".param vdd=1.2")
    assert benches.run(CASES / "supply.sp", SCHEMATIC, tmp_path, "supply", slow_cold) == {"supply": 1.08}


@pytest.mark.parametrize("process, vdd, temp", [("typ", 1.2, 27), ("tt", "1.2", 27), ("tt", 1.2, float("nan"))])
def test_garbled_corner_is_refused(process, vdd, temp):
    with pytest.raises(ValueError):
        benches.Corner(process, vdd, temp)


def test_no_figure_named_is_refused(tmp_path):
    with pytest.raises(ValueError, match="at least one figure"):
        benches.run(benches.TRIP, SCHEMATIC, tmp_path, [])
