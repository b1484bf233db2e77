import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from phalatch import benches
from phalatch.benches import PostError
from phalatch.characterise import offset
from phalatch.spice import SpiceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "offset"
TRIP_CASES = Path(__file__).parent / "cases" / "trip"
SCHEMATIC = CASES / "strongarm_schematic.spice"
FIRST_SIZING = TRIP_CASES / "strongarm_schematic.spice"
DEAD_BAND = CASES / "dead_band_latch.spice"
FIGURES = ["offset_mv", "hysteresis_mv"]


def post(capsys, *files, folder=CASES):
    status = offset.main(["--folder", str(folder), *files])
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(capsys, *files, folder=CASES):
    status, out, err = post(capsys, *files, folder=folder)
    assert status == 0, err
    return benches.every_value(out)


def refusal(capsys, *files, folder=CASES):
    status, out, err = post(capsys, *files, folder=folder)
    assert status == 2 and out == ""
    return err


# Damaged copies of a good case
def cut_mid_row(folder):
    text = (CASES / "up.txt").read_text()
    (Path(folder) / "up.txt").write_text(text[: text.rindex("e-") + 1])


def cut_in_evaluation(folder):
    """Keep the rows up to 1.5 ns, inside the first evaluation phase."""
    lines = (CASES / "up.txt").read_text().splitlines()
    kept = [lines[0], *(line for line in lines[1:] if float(line.split()[0]) <= 1.5e-9)]
    (Path(folder) / "up.txt").write_text("\n".join(kept) + "\n")


def garbled(folder):
    lines = (CASES / "up.txt").read_text().splitlines()
    fields = lines[3].split()
    fields[4] = "1.2.0e+00"
    lines[3] = "  ".join(fields)
    (Path(folder) / "up.txt").write_text("\n".join(lines) + "\n")


def renamed_column(folder):
    text = (CASES / "up.txt").read_text()
    (Path(folder) / "up.txt").write_text(text.replace("v(outn)", "v(outb)", 1))


def empty(folder):
    (Path(folder) / "up.txt").write_text("")


# Figures from the ramps
def test_offset_and_hysteresis(capsys):
    # Up ramp switches at +0.5 mV, down ramp at +0.25 mV
    values = figures(capsys, "coarse.txt", "up.txt", "down.txt")
    assert values == {"offset_mv": [pytest.approx(0.375, abs=1e-9)], "hysteresis_mv": [pytest.approx(0.25, abs=1e-9)]}


def test_fine_ramps_in_either_order(capsys):
    assert figures(capsys, "coarse.txt", "down.txt", "up.txt") == figures(capsys, "coarse.txt", "up.txt", "down.txt")


def test_switching_points_are_named(capsys):
    status, out, _ = post(capsys, "coarse.txt", "down.txt", "up.txt")
    assert status == 0
    assert "coarse.txt, 8 decisions up from -14.0000 mV to +14.0000 mV: OUTN to OUTP between decisions 4 and 5" in out
    assert "up.txt, 8 decisions up from -0.8750 mV to +0.8750 mV: OUTN to OUTP between decisions 6 and 7, " \
           "switching point +0.5000 mV" in out
    assert "down.txt, 8 decisions down from +0.8750 mV to -0.8750 mV: OUTP to OUTN between decisions 3 and 4, " \
           "switching point +0.2500 mV" in out


@pytest.mark.parametrize("up, down, up_mv, down_mv", [
    ("up_first_pair.txt", "down.txt", -0.75, 0.25),
    ("up_last_pair.txt", "down.txt", 0.75, 0.25),
    ("up.txt", "down_first_pair.txt", 0.5, 0.75),
])
def test_crossing_just_inside_the_fine_window(capsys, up, down, up_mv, down_mv):
    values = figures(capsys, "coarse.txt", up, down)
    assert values["offset_mv"] == [pytest.approx((up_mv + down_mv) / 2, abs=1e-9)]
    assert values["hysteresis_mv"] == [pytest.approx(up_mv - down_mv, abs=1e-9)]


@pytest.mark.parametrize("case, winner", [("up_all_outp.txt", "OUTP"), ("up_all_outn.txt", "OUTN")])
def test_crossing_just_outside_the_fine_window_fails(capsys, case, winner):
    err = refusal(capsys, "coarse.txt", case, "down.txt")
    assert f"{case} has no crossing: {winner} wins all 8 decisions from -0.8750 mV to +0.8750 mV" in err


def test_two_crossings_fail(capsys):
    err = refusal(capsys, "coarse.txt", "up_two_crossings.txt", "down.txt")
    assert "changes winner 2 times, after decisions 3 and 6, so it has no single switching point" in err


def test_coarse_ramp_is_judged_too(capsys):
    err = refusal(capsys, "up_two_crossings.txt", "up.txt", "down.txt")
    assert "up_two_crossings.txt changes winner 2 times" in err


def test_unresolved_decision_at_the_crossing_fails(capsys):
    err = refusal(capsys, "coarse.txt", "up_unresolved.txt", "down.txt")
    assert "no output wins cleanly (1 of 8)" in err
    assert "decision 4 at 7.010 ns, -0.1250 mV: unresolved, OUTP ends at 0.300 V and OUTN at 0.300 V" in err


# The decision at the crossing, either side of VDD/2
def test_loser_above_half_fails(capsys):
    err = refusal(capsys, "coarse.txt", "up_loser_over.txt", "down.txt")
    assert "decision 4 at 7.010 ns, -0.1250 mV: OUTP ends above VDD/2 but OUTN rose to 0.601 V" in err


def test_loser_below_half_is_clean(capsys):
    values = figures(capsys, "coarse.txt", "up_loser_under.txt", "down.txt")
    assert values["hysteresis_mv"] == [pytest.approx(-0.25 - 0.25, abs=1e-9)]


def test_winner_below_half_fails(capsys):
    err = refusal(capsys, "coarse.txt", "up_winner_under.txt", "down.txt")
    assert "decision 4 at 7.010 ns, -0.1250 mV: unresolved, OUTP ends at 0.599 V" in err


def test_winner_above_half_is_clean(capsys):
    values = figures(capsys, "coarse.txt", "up_winner_over.txt", "down.txt")
    assert values["hysteresis_mv"] == [pytest.approx(-0.25 - 0.25, abs=1e-9)]


# Ramps that are not what the bench writes
def test_swapped_outputs_fail(capsys):
    err = refusal(capsys, "coarse.txt", "up_swapped.txt", "down.txt")
    assert "changes from OUTP to OUTN on its way up" in err and "the outputs are swapped" in err


def test_two_ramps_up_fail(capsys):
    err = refusal(capsys, "coarse.txt", "up.txt", "up_first_pair.txt")
    assert "up.txt and up_first_pair.txt both ramp up" in err


def test_input_that_does_not_ramp_fails(capsys):
    err = refusal(capsys, "coarse.txt", "not_a_ramp.txt", "down.txt")
    assert "is not a ramp: the input goes from -0.6250 mV at decision 2 to -0.6250 mV at decision 3" in err


@pytest.mark.parametrize("files", [
    ("absent.txt", "up.txt", "down.txt"),
    ("coarse.txt", "absent.txt", "down.txt"),
    ("coarse.txt", "up.txt", "absent.txt"),
])
def test_missing_file_fails(capsys, files):
    assert "absent.txt does not exist" in refusal(capsys, *files)


@pytest.mark.parametrize("damage, message", [
    (cut_mid_row, "ends in the middle of a row"),
    (cut_in_evaluation, "ends inside the evaluation phase that starts at 1.010 ns"),
    (garbled, "holds something other than numbers"),
    (renamed_column, "v(outb)"),
    (empty, "is empty"),
])
def test_damaged_file_fails(capsys, tmp_path, damage, message):
    for name in ("coarse.txt", "down.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    damage(tmp_path)
    assert message in refusal(capsys, "coarse.txt", "up.txt", "down.txt", folder=tmp_path)


def test_folder_from_signoff():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    result = subprocess.run(
        [sys.executable, "-m", "phalatch.characterise.offset", "coarse.txt", "up.txt", "down.txt"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert benches.every_value(result.stdout) == {"offset_mv": [0.375], "hysteresis_mv": [0.25]}


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main(["coarse.txt", "up.txt", "down.txt"]) == 2
    assert "give --folder or set SIGNOFF_DIR" in capsys.readouterr().err


def test_signoff_runs_the_same_post():
    config = tomllib.loads((ROOT / "signoff" / "strongarm.toml").read_text())
    entry = next(entry for entry in config["bench"] if entry["name"] == "offset")
    assert ROOT / entry["deck"] == benches.OFFSET
    assert entry["post"] == benches.POSTS[benches.OFFSET]


# The deck on netlists with known offsets
def with_latch(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def series_source(folder, series_mv, schematic=SCHEMATIC):
    latch, renamed = re.subn(r"(?m)^\.subckt strongarm ", ".subckt strongarm_schematic ", schematic.read_text())
    assert renamed == 1, f"{schematic} must define strongarm once"
    wrapper = (TRIP_CASES / "inp_series_source.spice").read_text()
    return with_latch(folder, f"inp_plus_{series_mv:g}mv.spice", f"{latch}\n{wrapper}\n.param series_mv={series_mv:g}\n")


def offset_run(netlist, folder):
    return benches.run(benches.OFFSET, netlist, folder, FIGURES, post=benches.POSTS[benches.OFFSET])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return offset_run(SCHEMATIC, tmp_path_factory.mktemp("schematic"))


def test_symmetric_schematic_has_no_offset(schematic):
    # The fine inputs fall halfway between multiples of 0.25 mV, so none balances this latch exactly
    assert schematic == {"offset_mv": pytest.approx(0, abs=1e-9), "hysteresis_mv": pytest.approx(0, abs=1e-9)}


def test_series_source_moves_offset(schematic, tmp_path):
    shifted = offset_run(series_source(tmp_path, 3), tmp_path / "run")
    assert shifted["offset_mv"] - schematic["offset_mv"] == pytest.approx(-3, abs=0.25)


def test_offset_near_end_of_coarse_ramp(schematic, tmp_path):
    shifted = offset_run(series_source(tmp_path, 125), tmp_path / "run")
    assert shifted["offset_mv"] - schematic["offset_mv"] == pytest.approx(-125, abs=0.25)


@pytest.mark.parametrize("series_mv, message", [
    (130, "OUTP wins the first decision of the coarse ramp so the switching point is below -0.126 V"),
    (-130, "OUTN wins every decision of the coarse ramp so the switching point is above its last input"),
])
def test_offset_past_end_of_coarse_ramp_fails(series_mv, message, tmp_path):
    with pytest.raises(SpiceError) as caught:
        offset_run(series_source(tmp_path, series_mv), tmp_path / "run")
    assert message in caught.value.log
    assert not (tmp_path / "run" / "offset_up.txt").exists()


def test_half_width_input_device_stays_in_range(tmp_path):
    text, narrowed = re.subn(r"(?m)^(XT5 .*) w=6u ", r"\1 w=3u ", SCHEMATIC.read_text())
    assert narrowed == 1
    values = offset_run(with_latch(tmp_path, "half_width.spice", text), tmp_path / "run")
    assert 50 <= values["offset_mv"] <= 100


def test_glitching_latch_gives_no_offset(tmp_path):
    """The first sizing's losing output rises above VDD/2 within 1.5 mV of its switching point."""
    with pytest.raises(PostError) as caught:
        offset_run(FIRST_SIZING, tmp_path)
    assert "offset_up.txt has decisions that no output wins cleanly" in caught.value.log
    assert "OUTN ends above VDD/2 but OUTP rose to" in caught.value.log


def test_unresolved_ramp_runs_again_half_a_step_along(tmp_path):
    # Both fine ramps put a decision on the switching point of 1.125 mV, then run again
    values = offset_run(DEAD_BAND, tmp_path)
    assert values == {"offset_mv": pytest.approx(1.125, abs=1e-9), "hysteresis_mv": pytest.approx(0, abs=1e-9)}
    log = (tmp_path / "ngspice.log").read_text()
    for name in ("offset_up.txt", "offset_down.txt"):
        assert f"{name} holds unresolved decisions (1) so the ramp runs again" in log


def test_latch_unresolved_over_half_a_step_fails(tmp_path):
    text = DEAD_BAND.read_text().replace(".param band_mv=0.01", ".param band_mv=0.2")
    with pytest.raises(PostError) as caught:
        offset_run(with_latch(tmp_path, "wide_band.spice", text), tmp_path / "run")
    assert "offset_up.txt has decisions that no output wins cleanly" in caught.value.log
