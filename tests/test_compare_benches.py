import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from phalatch import benches, spice
from phalatch.characterise import compare_benches

CASES = Path(__file__).parent / "cases" / "compare_benches"
ROOT = Path(__file__).parent.parent
IDEAL = Path(__file__).parent / "cases" / "characterise" / "ideal_latch.spice"
SCHEMATIC = Path(__file__).parent / "cases" / "trip" / "strongarm_schematic.spice"
DIVIDER = CASES / "divider_latch.spice"
COUPLED = CASES / "coupled_latch.spice"
SLOW_COLD = benches.Corner("ss", 1.08, -40)

VDIFF = ["vdiff", "--millivolts", "1", "2", "--decisions", "3", "--skip", "1"]
VCM = ["vcm", "--volts", "0.6", "0.8", "--decisions", "3", "--skip", "1"]


def post(capsys, *arguments, folder=CASES):
    status = compare_benches.main(["--folder", str(folder), *arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(capsys, *arguments, folder=CASES):
    status, out, err = post(capsys, *arguments, folder=folder)
    assert status == 0, err
    return benches.every_value(out)


def sweep(folder, replacements=None):
    """The sweep files of both benches in a folder of their own, some replaced by other cases."""
    for path in CASES.glob("v*_*.txt"):
        shutil.copyfile(path, Path(folder) / path.name)
    for name, case in (replacements or {}).items():
        shutil.copyfile(CASES / case, Path(folder) / name)
    return Path(folder)


def edit_column(path, column, value):
    """Set one column of every row, counting time as column 0."""
    lines = Path(path).read_text().splitlines()
    changed = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{value:.8e}"
        changed.append("  ".join(fields))
    Path(path).write_text("\n".join(changed) + "\n")


# Damaged copies of a good case
def cut_mid_row(path):
    text = path.read_text()
    path.write_text(text[: text.rindex("e-") + 1])


def cut_in_evaluation(path):
    """Keep the rows up to 1.5 ns, inside the first evaluation phase."""
    lines = path.read_text().splitlines()
    kept = [lines[0], *(line for line in lines[1:] if float(line.split()[0]) <= 1.5e-9)]
    path.write_text("\n".join(kept) + "\n")


def garbled(path):
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[2] = "1.2.0e+00"
    lines[3] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def emptied(path):
    path.write_text("")


# The file that each post-processor is given, and its arguments
POSTS = [
    ("vdiff_energy_2mv.txt", VDIFF),
    ("vcm_delay_0.8v.txt", VCM),
    ("feedthrough_rise_larger.txt", ["feedthrough", "feedthrough_rise_larger.txt", "--decisions", "2"]),
    ("kickback_inp_only.txt", ["kickback", "kickback_inp_only.txt", "--decisions", "2"]),
]


# Delay and energy against the input difference
def test_vdiff_figures(capsys):
    status, out, _ = post(capsys, *VDIFF)
    assert status == 0
    assert benches.every_value(out) == {
        "delay_1mv_ps": [pytest.approx(200, abs=1e-6)], "energy_1mv_fj": [pytest.approx(150 / 2 * 1.2, abs=1e-6)],
        "delay_2mv_ps": [pytest.approx(150, abs=1e-6)], "energy_2mv_fj": [pytest.approx(120 / 2 * 1.2, abs=1e-6)],
    }
    # The losers that stay just below VDD/2
    assert "+1.000 mV: OUTP crossed VDD/2 200.0 ps after CLK and ends at 1.200 V, OUTN peaks at 0.599 V" in out
    assert "decision 2 at 3.010 ns, -2.000 mV" in out and "OUTP peaks at 0.599 V, VDD/2 is 0.600 V, right" in out


@pytest.mark.parametrize("name, case, figure, reason", [
    ("vdiff_delay_2mv.txt", "delay_loser_above_half.txt", "delay_2mv_ps",
     "no delay_2mv_ps, since the decision is wrong"),
    ("vdiff_delay_2mv.txt", "delay_winner_below_half.txt", "delay_2mv_ps",
     "no delay_2mv_ps, since the decision is wrong"),
    ("vdiff_energy_2mv.txt", "energy_loser_above_half.txt", "energy_2mv_fj",
     "no energy_2mv_fj, since 1 of 3 decisions are wrong"),
])
def test_wrong_decision_gives_no_figure_at_its_point(capsys, tmp_path, name, case, figure, reason):
    status, out, _ = post(capsys, *VDIFF, folder=sweep(tmp_path, {name: case}))
    assert status == 0
    values = benches.every_value(out)
    assert figure not in values and reason in out
    assert set(values) == {"delay_1mv_ps", "energy_1mv_fj", "delay_2mv_ps", "energy_2mv_fj"} - {figure}


@pytest.mark.parametrize("millivolts, right", [
    (2.019, True), (2.021, False), (1.981, True), (1.979, False), (-2, False),
])
def test_input_difference_must_match_the_name(capsys, tmp_path, millivolts, right):
    folder = sweep(tmp_path)
    edit_column(folder / "vdiff_delay_2mv.txt", 3, millivolts * 1e-3)
    status, out, err = post(capsys, *VDIFF, folder=folder)
    if right:
        assert status == 0 and "delay_2mv_ps" in benches.every_value(out)
    else:
        assert status == 2 and out == ""
        assert "at decision 1, not +2 mV, so the deck's sweep and this list differ" in err


def test_energy_input_is_judged_by_its_size(capsys, tmp_path):
    folder = sweep(tmp_path)
    edit_column(folder / "vdiff_energy_2mv.txt", 3, -2.03e-3)
    status, _, err = post(capsys, *VDIFF, folder=folder)
    assert status == 2 and "not +-2 mV" in err


# Energy-delay product against the common mode
def test_vcm_figures(capsys):
    values = figures(capsys, *VCM)
    assert values == {
        "delay_vcm0p6_ps": [pytest.approx(200, abs=1e-6)], "energy_vcm0p6_fj": [pytest.approx(90, abs=1e-6)],
        "edp_vcm0p6_fj_ps": [pytest.approx(18000, abs=1e-3)],
        "delay_vcm0p8_ps": [pytest.approx(250, abs=1e-6)], "energy_vcm0p8_fj": [pytest.approx(60, abs=1e-6)],
        "edp_vcm0p8_fj_ps": [pytest.approx(15000, abs=1e-3)],
        "wrong_vcm0p6": [0.0], "wrong_vcm0p8": [0.0], "judged": [4.0],
    }


@pytest.mark.parametrize("name, case, kept, reason", [
    ("vcm_energy_0.8v.txt", "vcm_energy_loser_above_half.txt", "delay_vcm0p8_ps",
     "no edp_vcm0p8_fj_ps, since 1 of 3 energy decisions are wrong"),
    ("vcm_delay_0.8v.txt", "vcm_delay_loser_above_half.txt", "energy_vcm0p8_fj",
     "no edp_vcm0p8_fj_ps, since the delay decision is wrong"),
])
def test_wrong_decision_gives_no_edp(capsys, tmp_path, name, case, kept, reason):
    status, out, _ = post(capsys, *VCM, folder=sweep(tmp_path, {name: case}))
    assert status == 0
    values = benches.every_value(out)
    assert reason in out and kept in values
    assert "edp_vcm0p8_fj_ps" not in values and "edp_vcm0p6_fj_ps" in values

    # the count that the comparison study shows in place of the missing product
    assert values["wrong_vcm0p8"] == [1.0] and values["wrong_vcm0p6"] == [0.0]
    assert values["judged"] == [4.0]


def test_wrong_delay_and_energy_decisions_add_up(capsys, tmp_path):
    folder = sweep(tmp_path, {"vcm_delay_0.8v.txt": "vcm_delay_loser_above_half.txt",
                              "vcm_energy_0.8v.txt": "vcm_energy_loser_above_half.txt"})
    values = figures(capsys, *VCM, folder=folder)
    assert values["wrong_vcm0p8"] == [2.0]
    assert "edp_vcm0p8_fj_ps" not in values and "delay_vcm0p8_ps" not in values


@pytest.mark.parametrize("common_v, right", [(0.60009, True), (0.60011, False), (0.59991, True), (0.59989, False)])
def test_common_mode_must_match_the_name(capsys, tmp_path, common_v, right):
    folder = sweep(tmp_path)
    edit_column(folder / "vcm_energy_0.6v.txt", 7, common_v)
    status, out, err = post(capsys, *VCM, folder=folder)
    if right:
        assert status == 0 and "edp_vcm0p6_fj_ps" in benches.every_value(out)
    else:
        assert status == 2 and out == ""
        assert "at decision 1, not 0.6 V, so the deck's sweep and this list differ" in err


# Clock feedthrough
@pytest.mark.parametrize("case, rise_mv, fall_mv, largest", [
    ("feedthrough_rise_larger.txt", 60, 30, "largest above VDD is a_n at decision 1"),
    ("feedthrough_fall_larger.txt", 30, 60, "largest above VDD is a_p at decision 1"),
])
def test_larger_part_of_feedthrough_in_either_order(capsys, case, rise_mv, fall_mv, largest):
    status, out, _ = post(capsys, "feedthrough", case, "--decisions", "2")
    assert status == 0 and largest in out
    assert benches.every_value(out) == {
        "feedthrough_rise_mv": [pytest.approx(rise_mv, abs=1e-6)],
        "feedthrough_fall_mv": [pytest.approx(fall_mv, abs=1e-6)],
        "feedthrough_mv": [pytest.approx(60, abs=1e-6)],
    }


@pytest.mark.parametrize("case, excursion_mv", [
    ("feedthrough_just_beyond.txt", 0.1),
    ("feedthrough_just_within.txt", -0.1),
])
def test_excursion_either_side_of_the_rails(capsys, case, excursion_mv):
    status, out, _ = post(capsys, "feedthrough", case, "--decisions", "2")
    assert status == 0
    values = benches.every_value(out)
    for name in ("feedthrough_rise_mv", "feedthrough_fall_mv", "feedthrough_mv"):
        assert values[name] == [pytest.approx(excursion_mv, abs=1e-6)]
    # A' sits at VSS, or 0.2 mV above it, as CLK falls
    assert f"from {0.0002 * (excursion_mv < 0):.4f} V as CLK left VDD" in out


def test_falling_edge_after_the_last_decision_is_not_read(capsys):
    # a_p falls in decision 2, and the file ends before the CLK rise after it
    status, out, _ = post(capsys, "feedthrough", "feedthrough_rise_larger.txt", "--decisions", "2")
    assert status == 0 and "after decision 1:" in out and "after decision 2:" not in out


@pytest.mark.parametrize("bench, case, fewest", [
    ("feedthrough", "feedthrough_rise_larger.txt", 2),
    ("kickback", "kickback_inp_only.txt", 1),
])
def test_too_few_decisions_are_refused(capsys, bench, case, fewest):
    status, out, err = post(capsys, bench, case, "--decisions", str(fewest - 1))
    assert status == 2 and out == "" and f"give {fewest} or more" in err


# Kickback
@pytest.mark.parametrize("case, inp_mv, inn_mv, where", [
    ("kickback_inp_only.txt", 12, 0, "INP is disturbed by +12.0000 mV at most, in decision 1 after CLK rises"),
    ("kickback_inn_only.txt", 0, 12, "INN is disturbed by -12.0000 mV at most, in decision 1 after CLK falls"),
])
def test_kickback_on_one_input(capsys, case, inp_mv, inn_mv, where):
    # Each input also steps by 30 mV as the sources change at 2.75 ns, which is not read
    status, out, _ = post(capsys, "kickback", case, "--decisions", "2")
    assert status == 0 and where in out
    assert benches.every_value(out) == {
        "kickback_inp_mv": [pytest.approx(inp_mv, abs=1e-6)],
        "kickback_inn_mv": [pytest.approx(inn_mv, abs=1e-6)],
        "kickback_mv": [pytest.approx(12, abs=1e-6)],
    }


@pytest.mark.parametrize("case, inp_mv, inn_mv", [
    ("kickback_inp_larger_first.txt", 25, 15),
    ("kickback_inn_larger_later.txt", 15, 25),
])
def test_larger_input_in_either_order(capsys, case, inp_mv, inn_mv):
    values = figures(capsys, "kickback", case, "--decisions", "2")
    assert values["kickback_inp_mv"] == [pytest.approx(inp_mv, abs=1e-6)]
    assert values["kickback_inn_mv"] == [pytest.approx(inn_mv, abs=1e-6)]
    assert values["kickback_mv"] == [pytest.approx(25, abs=1e-6)]


@pytest.mark.parametrize("case, kickback_mv", [("kickback_over_limit.txt", 20.01), ("kickback_under_limit.txt", 19.99)])
def test_kickback_either_side_of_the_stretch_limit(capsys, case, kickback_mv):
    values = figures(capsys, "kickback", case, "--decisions", "2")
    assert values["kickback_mv"] == [pytest.approx(kickback_mv, abs=1e-6)]
    assert (values["kickback_mv"][0] > 20) == (kickback_mv > 20)


def test_sources_changing_inside_a_window_fails(capsys):
    status, out, err = post(capsys, "kickback", "kickback_sources_change_early.txt", "--decisions", "2")
    assert status == 2 and out == ""
    assert "the sources change by 2 mV within decision 1 after CLK falls" in err


# Damaged input
@pytest.mark.parametrize("name, arguments", POSTS)
def test_missing_file_fails(capsys, tmp_path, name, arguments):
    folder = sweep(tmp_path)
    (folder / name).unlink(missing_ok=True)
    status, out, err = post(capsys, *arguments, folder=folder)
    assert status == 2 and out == ""
    assert f"{name} does not exist" in err


@pytest.mark.parametrize("name, arguments", POSTS)
@pytest.mark.parametrize("damage, message", [
    (cut_mid_row, "ends in the middle of a row"),
    (cut_in_evaluation, "ends inside the evaluation phase that starts at 1.010 ns"),
    (garbled, "holds something other than numbers"),
    (emptied, "is empty"),
])
def test_damaged_file_fails(capsys, tmp_path, name, arguments, damage, message):
    folder = sweep(tmp_path)
    shutil.copyfile(CASES / name, folder / name)
    damage(folder / name)
    status, out, err = post(capsys, *arguments, folder=folder)
    assert status == 2 and out == ""
    assert message in err


@pytest.mark.parametrize("name, arguments", POSTS)
def test_fewer_decisions_than_expected_fails(capsys, tmp_path, name, arguments):
    folder = sweep(tmp_path)
    shutil.copyfile(CASES / name, folder / name)
    changed = list(arguments)
    changed[changed.index("--decisions") + 1] = "5"
    status, out, err = post(capsys, *changed, folder=folder)
    assert status == 2 and out == ""
    assert "whole evaluation phases, not 5" in err


def test_renamed_column_fails(capsys, tmp_path):
    text = (CASES / "kickback_inp_only.txt").read_text().replace("kick_n", "kick_m", 1)
    (tmp_path / "kickback.txt").write_text(text)
    status, _, err = post(capsys, "kickback", "kickback.txt", "--decisions", "2", folder=tmp_path)
    assert status == 2 and "kick_m" in err


@pytest.mark.parametrize("arguments", [
    ["vdiff", "--millivolts", "1.5", "--decisions", "3"],
    ["vdiff", "--millivolts", "0", "--decisions", "3"],
    ["vcm", "--volts", "0,6", "--decisions", "3"],
])
def test_malformed_sweep_point_is_refused(capsys, arguments):
    with pytest.raises(SystemExit) as caught:
        compare_benches.main(["--folder", str(CASES), *arguments])
    assert caught.value.code == 2
    assert "is not a" in capsys.readouterr().err


def test_folder_from_signoff():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    result = subprocess.run(
        [sys.executable, "-m", "phalatch.characterise.compare_benches", "kickback", "kickback_inp_only.txt",
         "--decisions", "2"], cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert benches.every_value(result.stdout)["kickback_mv"] == [12.0]


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compare_benches.main(["kickback", "kickback_inp_only.txt", "--decisions", "2"]) == 2
    assert "give --folder or set SIGNOFF_DIR" in capsys.readouterr().err


# Decks on circuits with known figures
@pytest.mark.parametrize("corner", [benches.TYPICAL, SLOW_COLD])
def test_feedthrough_deck_against_capacitive_divider(tmp_path, corner):
    values = benches.simulate(benches.FEEDTHROUGH, DIVIDER, tmp_path, corner, post=benches.POSTS[benches.FEEDTHROUGH])
    # 2 fF of 40 fF from CLK to A, and 1 fF of 40 fF to A'
    assert values["feedthrough_rise_mv"] == [pytest.approx(corner.vdd * 2 / 40 * 1e3, abs=0.01)]
    assert values["feedthrough_fall_mv"] == [pytest.approx(corner.vdd * 1 / 40 * 1e3, abs=0.01)]
    assert values["feedthrough_mv"] == values["feedthrough_rise_mv"]


def test_kickback_deck_against_rc_peak(tmp_path):
    values = benches.simulate(benches.KICKBACK, COUPLED, tmp_path, post=benches.POSTS[benches.KICKBACK])

    # A 1.2 V ramp of 20 ps through the coupling capacitor drives 2 kOhm and 30 fF, which
    # reach R C_couple (VDD / t_edge) (1 - exp(-t_edge / (R C_total))) as the ramp ends
    def peak_mv(couple_f):
        return 2e3 * couple_f * 1.2 / 20e-12 * (1 - math.exp(-20e-12 / (2e3 * 30e-15))) * 1e3

    assert values["kickback_inp_mv"] == [pytest.approx(peak_mv(1e-15), abs=0.05)]
    assert values["kickback_inn_mv"] == [pytest.approx(peak_mv(0.5e-15), abs=0.05)]
    assert values["kickback_mv"] == values["kickback_inp_mv"]


def test_vdiff_deck_on_ideal_latch(tmp_path):
    values = benches.simulate(benches.VDIFF, IDEAL, tmp_path, post=benches.POSTS[benches.VDIFF])
    # 300 ps of line and 25 ohm into 10 fF. 50 fF charged to VDD once a period, and VDD^2 / 120 Mohm over 2 ns
    energy_fj = 50 * 1.2 ** 2 + 1.2 ** 2 / 120e6 * 2e-9 * 1e15
    for millivolts in benches.VDIFF_MILLIVOLTS:
        assert values[f"delay_{millivolts}mv_ps"] == [pytest.approx(300.25, abs=0.1)]
        assert values[f"energy_{millivolts}mv_fj"] == [pytest.approx(energy_fj, abs=0.01)]
    assert "vdiff_delay_100mv.txt: decision 1 at 1.010 ns, +100.000 mV" in (tmp_path / "post.log").read_text()


def test_vcm_deck_on_ideal_latch(tmp_path):
    values = benches.simulate(benches.VCM, IDEAL, tmp_path, post=benches.POSTS[benches.VCM])
    for volts in benches.VCM_VOLTS:
        tag = volts.replace(".", "p")
        assert values[f"delay_vcm{tag}_ps"] == [pytest.approx(300.25, abs=0.1)]
        assert values[f"edp_vcm{tag}_fj_ps"] == [
            pytest.approx(values[f"delay_vcm{tag}_ps"][0] * values[f"energy_vcm{tag}_fj"][0], rel=1e-5)]


# Decks on the schematic of the first sizing, which decides right at ss and -40 C
def one_point(bench, loop, folder):
    """A copy of the deck whose sweep runs one point."""
    text = bench.read_text()
    found = re.search(r"^foreach \w+ .*$", text, re.MULTILINE)
    copy = Path(folder) / bench.name
    copy.write_text(text.replace(found.group(0), loop))
    return copy


def test_vdiff_deck_against_trig_targ_and_integ(tmp_path):
    deck = one_point(benches.VDIFF, "foreach millivolts 5", tmp_path)
    values = benches.simulate(deck, SCHEMATIC, tmp_path / "bench", SLOW_COLD,
                              post=f"{benches.COMPARE} vdiff --millivolts 5 --decisions 8 --skip 2")

    text = benches.deck(deck, SCHEMATIC, SLOW_COLD)
    for line, measure in {
        "wrdata vdiff_delay_{$millivolts}mv.txt v(clk) v(vdd) difference v(outp) v(outn)":
            "meas tran delay_s trig v(clk) val=0.54 rise=1 targ v(outp) val=0.54 rise=1",
        "wrdata vdiff_energy_{$millivolts}mv.txt v(clk) v(vdd) difference v(outp) v(outn) i(vvdd)":
            "meas tran charge integ i(vvdd) from=4.01n to=16.01n",
    }.items():
        assert line in text
        text = text.replace(line, measure)
    check = spice.run(text, tmp_path / "measure").values

    assert values["delay_5mv_ps"] == [pytest.approx(check["delay_s"] * 1e12, abs=0.5)]
    assert values["energy_5mv_fj"] == [pytest.approx(-check["charge"] * 1.08 / 6 * 1e15, rel=1e-3)]


def test_edp_against_its_own_delay_and_energy_and_the_vdiff_deck(tmp_path):
    deck = one_point(benches.VCM, "foreach level 0.6", tmp_path)
    values = benches.simulate(deck, SCHEMATIC, tmp_path / "vcm", SLOW_COLD,
                              post=f"{benches.COMPARE} vcm --volts 0.6 --decisions 8 --skip 2")
    delay_ps, energy_fj = values["delay_vcm0p6_ps"][0], values["energy_vcm0p6_fj"][0]
    assert values["edp_vcm0p6_fj_ps"] == [pytest.approx(delay_ps * energy_fj, rel=1e-5)]

    # The vdiff deck's 1 mV point is the same circuit at the same common mode, but its energy runs
    # at 500 MHz and the vcm deck's at 250 MHz, so the energy per decision agrees only within 5%
    deck = one_point(benches.VDIFF, "foreach millivolts 1", tmp_path)
    other = benches.simulate(deck, SCHEMATIC, tmp_path / "vdiff", SLOW_COLD,
                             post=f"{benches.COMPARE} vdiff --millivolts 1 --decisions 8 --skip 2")
    assert other["delay_1mv_ps"] == [pytest.approx(delay_ps, abs=0.01)]
    assert other["energy_1mv_fj"] == [pytest.approx(energy_fj, rel=0.05)]


@pytest.mark.parametrize("bench", [benches.FEEDTHROUGH, benches.KICKBACK])
def test_inner_nodes_and_inputs_of_a_latch(tmp_path, bench):
    values = benches.simulate(bench, SCHEMATIC, tmp_path, SLOW_COLD, post=benches.POSTS[bench])
    figure = "feedthrough_mv" if bench == benches.FEEDTHROUGH else "kickback_mv"
    assert len(values[figure]) == 1 and 0 < values[figure][0] < 1200


# Decks, posts and sign-off agree
def test_decks_sweep_the_points_of_their_posts():
    vdiff = re.search(r"^foreach millivolts (.*)$", benches.VDIFF.read_text(), re.MULTILINE).group(1).split()
    vcm = re.search(r"^foreach level (.*)$", benches.VCM.read_text(), re.MULTILINE).group(1).split()
    assert vdiff == [str(millivolts) for millivolts in benches.VDIFF_MILLIVOLTS]
    assert vcm == list(benches.VCM_VOLTS)


def test_signoff_runs_the_same_posts_and_records_every_figure():
    config = tomllib.loads((ROOT / "signoff" / "strongarm.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "strongarm.limits.toml").read_text())
    entries = {entry["name"]: entry for entry in config["bench"]}
    for deck in (benches.VDIFF, benches.VCM, benches.FEEDTHROUGH, benches.KICKBACK):
        entry = entries[deck.stem]
        assert ROOT / entry["deck"] == deck
        assert entry["post"] == benches.POSTS[deck]

    read = {row["figure"] for row in config["spec"] + limits["spec"]}
    wanted = {f"vdiff.delay_{millivolts}mv_ps" for millivolts in benches.VDIFF_MILLIVOLTS}
    wanted |= {f"vdiff.energy_{millivolts}mv_fj" for millivolts in benches.VDIFF_MILLIVOLTS}
    wanted |= {f"vcm.edp_vcm{volts.replace('.', 'p')}_fj_ps" for volts in benches.VCM_VOLTS}
    wanted |= {f"vcm.wrong_vcm{volts.replace('.', 'p')}" for volts in benches.VCM_VOLTS} | {"vcm.judged"}
    wanted |= {"feedthrough.feedthrough_mv", "feedthrough.feedthrough_rise_mv", "feedthrough.feedthrough_fall_mv",
               "kickback.kickback_mv"}
    assert wanted <= read
