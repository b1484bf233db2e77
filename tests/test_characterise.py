import os
import subprocess
import sys
from pathlib import Path

import pytest

from phalatch import benches, spice
from phalatch.benches import PostError
from phalatch.characterise import decisions, waveforms
from phalatch.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "characterise"
ROOT = Path(__file__).parent.parent
IDEAL = CASES / "ideal_latch.spice"
SCHEMATIC = Path(__file__).parent / "cases" / "trip" / "strongarm_schematic.spice"


def post(capsys, *arguments, folder=CASES):
    status = decisions.main(["--folder", str(folder), *arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(capsys, *arguments, folder=CASES):
    status, out, err = post(capsys, *arguments, folder=folder)
    assert status == 0, err
    return benches.every_value(out)


def decide(capsys, case, count=1):
    return figures(capsys, "decide", case, "--decisions", str(count))


# Damaged copies of a good case
def cut_mid_row(case, folder):
    text = (CASES / case).read_text()
    path = Path(folder) / case
    path.write_text(text[: text.rindex("e-") + 1])
    return path


def cut_in_evaluation(case, folder):
    """Keep the rows up to 1.5 ns, inside the first evaluation phase."""
    lines = (CASES / case).read_text().splitlines()
    kept = [lines[0], *(line for line in lines[1:] if float(line.split()[0]) <= 1.5e-9)]
    path = Path(folder) / case
    path.write_text("\n".join(kept) + "\n")
    return path


def garbled(case, folder):
    lines = (CASES / case).read_text().splitlines()
    fields = lines[3].split()
    fields[4] = "1.2.0e+00"
    lines[3] = "  ".join(fields)
    path = Path(folder) / case
    path.write_text("\n".join(lines) + "\n")
    return path


def renamed_column(case, folder):
    text = (CASES / case).read_text()
    path = Path(folder) / case
    path.write_text(text.replace("v(outn)", "v(outb)", 1))
    return path


POSTS = [
    ("delay", "delay_plus_200ps.txt", []),
    ("decide", "loser_below_half.txt", ["--decisions", "1"]),
    ("energy", "energy_known_charge.txt", ["--decisions", "4"]),
]


# Right and wrong decisions
@pytest.mark.parametrize("case, wrong", [
    ("loser_below_half.txt", 0),
    ("loser_above_half.txt", 1),
    ("winner_reaches_half.txt", 0),
    ("winner_misses_half.txt", 1),
    ("both_rise.txt", 1),
])
def test_decision_limits(capsys, case, wrong):
    values = decide(capsys, case)
    assert values["wrong"] == [wrong]
    assert values["count"] == [1]


def test_glitch_is_named(capsys):
    status, out, _ = post(capsys, "decide", "loser_above_half.txt", "--decisions", "1")
    assert status == 0
    assert "OUTN peaks at 0.601 V" in out and "wrong because OUTN rose to VDD/2 or above" in out


def test_loser_peak_is_read_between_samples():
    waves = waveforms.read(CASES / "loser_above_half.txt", decisions.DECIDE)
    decision = decisions.decisions(waves, 1)[0]
    assert decision.loser_peak_v == pytest.approx(0.601, abs=1e-9)
    assert not decision.right


# Reset residual
@pytest.mark.parametrize("case, residual_mv", [("residual_under.txt", 0.099), ("residual_over.txt", 0.101)])
def test_residual_either_side_of_a_value(capsys, case, residual_mv):
    values = decide(capsys, case)
    assert values["reset_residual_mv"] == [pytest.approx(residual_mv, abs=1e-6)]
    assert (values["reset_residual_mv"][0] > 0.1) == (residual_mv > 0.1)


def test_residual_is_read_before_the_clock_edge_couples_in(capsys):
    # 0.05 mV as CLK leaves 0 V, 0.3 mV once the edge is 2 ps old
    values = decide(capsys, "residual_feedthrough.txt")
    assert values["reset_residual_mv"] == [pytest.approx(0.05, abs=0.005)]


def test_reset_under_a_large_input_is_not_counted(capsys, tmp_path):
    """The second decision gets 50 mV, so the larger A minus A' before it is the input's, not memory."""
    lines = (CASES / "residual_second_larger.txt").read_text().splitlines()
    changed = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) > 2.505e-9:
            fields[3] = "-5.00000000e-02"
        changed.append("  ".join(fields))
    (tmp_path / "large.txt").write_text("\n".join(changed) + "\n")
    values = figures(capsys, "decide", "large.txt", "--decisions", "2", folder=tmp_path)
    assert values["reset_residual_mv"] == [pytest.approx(0.2, abs=1e-6)]


def decide_file(path, inputs, residuals, column="b_difference"):
    """A decide run's waveforms: one decision a 2 ns period, the given input and reset-end difference each."""
    rows = []

    def row(time, clk, given, outp, outn, value):
        rows.append(f"  {time:.8e}  {clk:.8e}  1.20000000e+00  {given:.8e}  {outp:.8e}  {outn:.8e}  {value:.8e}")

    for index, (given, value) in enumerate(zip(inputs, residuals)):
        start = 2e-9 * index
        previous = inputs[index - 1] if index else given
        if index:
            row(start + 0.02e-9, 0.0, previous, *(1.2, 0.0) if previous > 0 else (0.0, 1.2), value)
            row(start + 0.20e-9, 0.0, previous, 0.0, 0.0, value)
            row(start + 0.50e-9, 0.0, previous, 0.0, 0.0, value)
            row(start + 0.51e-9, 0.0, given, 0.0, 0.0, value)
        else:
            row(start, 0.0, given, 0.0, 0.0, value)
        row(start + 1.00e-9, 0.0, given, 0.0, 0.0, value)
        row(start + 1.02e-9, 1.2, given, 0.0, 0.0, value)
        row(start + 1.31e-9, 1.2, given, *(1.2, 0.0) if given > 0 else (0.0, 1.2), value)
        row(start + 2.00e-9, 1.2, given, *(1.2, 0.0) if given > 0 else (0.0, 1.2), value)
    end = 2e-9 * len(inputs)
    row(end + 0.02e-9, 0.0, inputs[-1], *(1.2, 0.0) if inputs[-1] > 0 else (0.0, 1.2), residuals[-1])
    row(end + 0.20e-9, 0.0, inputs[-1], 0.0, 0.0, residuals[-1])
    header = " ".join(["time", "v(clk)", "v(vdd)", "difference", "v(outp)", "v(outn)", column])
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")
    return Path(path)


SWING = (1e-3, -1e-3, 50e-3, -1e-3)


def b_memory(capsys, tmp_path, residuals, inputs=SWING, column="b_difference"):
    decide_file(tmp_path / "a.txt", inputs, [0.0] * len(inputs), "a_difference")
    decide_file(tmp_path / "b.txt", inputs, residuals, column)
    return post(capsys, "decide", "a.txt", "--decisions", str(len(inputs)), "--b-file", "b.txt", folder=tmp_path)


@pytest.mark.parametrize("memory_mv", [0.099, 0.101])
def test_b_memory_either_side_of_a_value(capsys, tmp_path, memory_mv):
    status, out, err = b_memory(capsys, tmp_path, [0.3e-3, -0.05e-3, 2e-3, -0.05e-3 + memory_mv * 1e-3])
    assert status == 0, err
    assert benches.every_value(out)["reset_memory_b_mv"] == [pytest.approx(memory_mv, abs=1e-6)]


@pytest.mark.parametrize("before, after", [(0.2e-3, 0.05e-3), (0.05e-3, 0.2e-3)])
def test_b_memory_in_either_order(capsys, tmp_path, before, after):
    status, out, err = b_memory(capsys, tmp_path, [0.0, before, 0.0, after])
    assert status == 0, err
    assert benches.every_value(out)["reset_memory_b_mv"] == [pytest.approx(0.15, abs=1e-6)]
    assert "before decision 4, after the large one" in out and "before decision 2, after a small one" in out


def test_b_memory_is_not_the_input_imprint(capsys, tmp_path):
    # B minus B' follows each next input by 0.05 mV a mV; the same input before and after the swing
    status, out, err = b_memory(capsys, tmp_path, [-0.05e-3, 0.05e-3, -2.5e-3, 0.05e-3])
    assert status == 0, err
    assert benches.every_value(out)["reset_memory_b_mv"] == [pytest.approx(0.0, abs=1e-9)]


def test_b_memory_without_a_large_decision_fails(capsys, tmp_path):
    status, _, err = b_memory(capsys, tmp_path, [0.0] * 4, inputs=(1e-3, -1e-3, 1e-3, -1e-3))
    assert status == 2 and "large decision" in err


def test_missing_b_file_fails(capsys, tmp_path):
    decide_file(tmp_path / "a.txt", SWING, [0.0] * 4, "a_difference")
    status, _, err = post(capsys, "decide", "a.txt", "--decisions", "4", "--b-file", "absent.txt", folder=tmp_path)
    assert status == 2 and "does not exist" in err


def test_b_file_with_the_a_column_fails(capsys, tmp_path):
    status, _, err = b_memory(capsys, tmp_path, [0.0] * 4, column="a_difference")
    assert status == 2 and "b_difference" in err


def test_b_file_of_another_run_fails(capsys, tmp_path):
    decide_file(tmp_path / "a.txt", SWING, [0.0] * 4, "a_difference")
    decide_file(tmp_path / "b.txt", (1e-3, 1e-3, 50e-3, -1e-3), [0.0] * 4)
    status, _, err = post(capsys, "decide", "a.txt", "--decisions", "4", "--b-file", "b.txt", folder=tmp_path)
    assert status == 2 and "different runs" in err


@pytest.mark.parametrize("case, before", [("residual_first_larger.txt", 1), ("residual_second_larger.txt", 2)])
def test_largest_residual_in_either_order(capsys, case, before):
    status, out, _ = post(capsys, "decide", case, "--decisions", "2")
    assert status == 0
    values = benches.every_value(out)
    assert values["reset_residual_mv"] == [pytest.approx(0.5, abs=1e-6)]
    assert values["wrong"] == [0] and values["count"] == [2]
    assert f"is before decision {before}" in out


# Delay
def test_delay_follows_sign_and_rising_edge(capsys):
    values = figures(capsys, "delay", "delay_plus_200ps.txt", "delay_minus_300ps.txt")
    assert values["delay_ps"] == [pytest.approx(200, abs=1e-6), pytest.approx(300, abs=1e-6)]


def test_both_delays_in_either_order(capsys):
    values = figures(capsys, "delay", "delay_minus_300ps.txt", "delay_plus_200ps.txt")
    assert values["delay_ps"] == [pytest.approx(300, abs=1e-6), pytest.approx(200, abs=1e-6)]
    assert max(values["delay_ps"]) == pytest.approx(300, abs=1e-6)


def test_wrong_output_gives_no_delay(capsys):
    status, out, _ = post(capsys, "delay", "delay_plus_200ps.txt", "delay_minus_outp_wins.txt")
    assert status == 0
    assert "delay_ps" not in benches.every_value(out)
    assert "no delay_ps, since 1 of 2 decisions are wrong" in out


# Energy
def test_energy_counts_whole_periods_after_the_skipped(capsys):
    # 100 fC and 50 fC in each of the last two periods, at 1.2 V
    values = figures(capsys, "energy", "energy_known_charge.txt", "--decisions", "4", "--skip", "2")
    assert values["energy_fj"] == [pytest.approx(150 * 1.2, abs=1e-6)]


def test_energy_with_one_skipped(capsys):
    # The 400 fC triangles at 2.3 and 3.5 ns join the count
    values = figures(capsys, "energy", "energy_known_charge.txt", "--decisions", "4", "--skip", "1")
    assert values["energy_fj"] == [pytest.approx(1100 / 3 * 1.2, abs=1e-6)]


def test_glitch_gives_no_energy(capsys):
    status, out, _ = post(capsys, "energy", "energy_one_glitch.txt", "--decisions", "4")
    assert status == 0
    assert "energy_fj" not in benches.every_value(out)
    assert "no energy_fj, since 1 of 4 decisions are wrong" in out


@pytest.mark.parametrize("skip", ["0", "4"])
def test_skip_outside_the_decisions_fails(capsys, skip):
    status, out, err = post(capsys, "energy", "energy_known_charge.txt", "--decisions", "4", "--skip", skip)
    assert status == 2 and out == ""
    assert "at least one must be skipped and one counted" in err


# Damaged input
@pytest.mark.parametrize("bench, case, extra", POSTS)
def test_missing_file_fails(capsys, bench, case, extra):
    status, out, err = post(capsys, bench, "absent.txt", *extra)
    assert status == 2 and out == ""
    assert "absent.txt does not exist" in err


@pytest.mark.parametrize("bench, case, extra", POSTS)
@pytest.mark.parametrize("damage, message", [
    (cut_mid_row, "ends in the middle of a row"),
    (cut_in_evaluation, "ends inside the evaluation phase that starts at 1.010 ns"),
    (garbled, "holds something other than numbers"),
    (renamed_column, "v(outb)"),
])
def test_damaged_file_fails(capsys, tmp_path, bench, case, extra, damage, message):
    damage(case, tmp_path)
    status, out, err = post(capsys, bench, case, *extra, folder=tmp_path)
    assert status == 2 and out == ""
    assert message in err


@pytest.mark.parametrize("bench, case, extra", POSTS)
def test_empty_file_fails(capsys, tmp_path, bench, case, extra):
    (tmp_path / case).write_text("")
    status, out, err = post(capsys, bench, case, *extra, folder=tmp_path)
    assert status == 2 and out == "" and "is empty" in err


def test_fewer_decisions_than_expected_fails(capsys):
    status, out, err = post(capsys, "decide", "residual_first_larger.txt", "--decisions", "34")
    assert status == 2 and out == ""
    assert "holds 2 whole evaluation phases, not 34" in err


def test_no_input_difference_fails(capsys, tmp_path):
    text = (CASES / "loser_below_half.txt").read_text().replace(" 1.00000000e-03", " 0.00000000e+00")
    (tmp_path / "no_input.txt").write_text(text)
    status, _, err = post(capsys, "decide", "no_input.txt", "--decisions", "1", folder=tmp_path)
    assert status == 2 and "has no input difference at decision 1" in err


def test_clock_starting_high_fails(capsys, tmp_path):
    lines = (CASES / "loser_below_half.txt").read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "1.20000000e+00"
    lines[1] = "  ".join(fields)
    (tmp_path / "high.txt").write_text("\n".join(lines) + "\n")
    status, _, err = post(capsys, "decide", "high.txt", "--decisions", "1", folder=tmp_path)
    assert status == 2 and "starts with CLK high" in err


def test_folder_from_signoff():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    result = subprocess.run(
        [sys.executable, "-m", "phalatch.characterise.decisions", "delay", "delay_plus_200ps.txt"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert benches.every_value(result.stdout) == {"delay_ps": [200.0]}


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decisions.main(["delay", "delay_plus_200ps.txt"]) == 2
    assert "give --folder or set SIGNOFF_DIR" in capsys.readouterr().err


# Decks on a behavioural latch with known figures
def test_delay_deck_on_ideal_latch(tmp_path):
    values = benches.simulate(benches.DELAY, IDEAL, tmp_path, post=benches.POSTS[benches.DELAY])
    # 300 ps of line and 25 ohm into 10 fF
    assert values["delay_ps"] == [pytest.approx(300.25, abs=0.1)] * 2
    assert "+1.000 mV: OUTP crossed" in (tmp_path / "post.log").read_text()
    assert "-1.000 mV: OUTN crossed" in (tmp_path / "post.log").read_text()


def test_decide_deck_on_ideal_latch(tmp_path):
    values = benches.run(benches.DECIDE, IDEAL, tmp_path, ["wrong", "count", "reset_residual_mv", "reset_memory_b_mv"],
                         post=benches.POSTS[benches.DECIDE])
    assert values == {"wrong": 0, "count": 34, "reset_residual_mv": pytest.approx(0.25, abs=1e-6),
                      "reset_memory_b_mv": pytest.approx(0.0, abs=1e-6)}
    log = (tmp_path / "post.log").read_text()
    assert "decision 33 at 65.010 ns, +50.000 mV" in log and "decision 34 at 67.010 ns, -1.000 mV" in log


@pytest.mark.parametrize("corner", [benches.TYPICAL, benches.Corner("ss", 1.08, -40)])
def test_energy_deck_against_c_v_squared(tmp_path, corner):
    values = benches.run(benches.ENERGY, IDEAL, tmp_path, "energy_fj", corner, post=benches.POSTS[benches.ENERGY])
    # 50 fF charged to VDD once a period, and VDD^2 / 120 Mohm over 2 ns
    expected_fj = 50 * corner.vdd ** 2 + corner.vdd ** 2 / 120e6 * 2e-9 * 1e15
    assert values["energy_fj"] == pytest.approx(expected_fj, abs=0.01)


def test_leakage_deck_against_v_over_r(tmp_path):
    values = benches.run(benches.LEAKAGE, IDEAL, tmp_path, "reset_na")
    # 120 Mohm, and the open switch's 1e12 ohm
    assert values["reset_na"] == pytest.approx(1.2 / 120e6 * 1e9 + 1.2 / 1e12 * 1e9, rel=1e-4)


# Decks on the schematic of the first sizing, which decides right at ss and -40 C
SLOW_COLD = benches.Corner("ss", 1.08, -40)


def measured(bench, netlist, folder, corner, replacements):
    """The bench's own circuit with ngspice measures in place of its waveform files."""
    text = benches.deck(bench, netlist, corner)
    for line, measure in replacements.items():
        assert line in text
        text = text.replace(line, measure)
    return spice.run(text, folder).values


def test_delay_against_trig_targ(tmp_path):
    values = benches.simulate(benches.DELAY, SCHEMATIC, tmp_path / "bench", SLOW_COLD, post=benches.POSTS[benches.DELAY])
    check = measured(benches.DELAY, SCHEMATIC, tmp_path / "measure", SLOW_COLD, {
        "wrdata delay_plus.txt v(clk) v(vdd) difference v(outp) v(outn)":
            "meas tran plus_s trig v(clk) val=0.54 rise=1 targ v(outp) val=0.54 rise=1",
        "wrdata delay_minus.txt v(clk) v(vdd) difference v(outp) v(outn)":
            "meas tran minus_s trig v(clk) val=0.54 rise=1 targ v(outn) val=0.54 rise=1",
    })
    assert values["delay_ps"] == [pytest.approx(check["plus_s"] * 1e12, abs=0.5),
                                  pytest.approx(check["minus_s"] * 1e12, abs=0.5)]


def test_energy_against_integ(tmp_path):
    values = benches.simulate(benches.ENERGY, SCHEMATIC, tmp_path / "bench", SLOW_COLD, post=benches.POSTS[benches.ENERGY])
    check = measured(benches.ENERGY, SCHEMATIC, tmp_path / "measure", SLOW_COLD, {
        "wrdata energy.txt v(clk) v(vdd) difference v(outp) v(outn) i(vvdd)":
            "meas tran charge integ i(vvdd) from=4.01n to=32.01n",
    })
    assert values["energy_fj"] == [pytest.approx(-check["charge"] * 1.08 / 14 * 1e15, rel=1e-3)]


# Runner
def test_first_sizing_glitches_and_gives_no_delay(tmp_path):
    with pytest.raises(SpiceError, match="printed no delay_ps") as caught:
        benches.run(benches.DELAY, SCHEMATIC, tmp_path, "delay_ps", post=benches.POSTS[benches.DELAY])
    assert "wrong because OUTN rose to VDD/2 or above" in caught.value.log


def test_figure_printed_twice_needs_simulate(tmp_path):
    with pytest.raises(SpiceError, match="printed delay_ps more than once"):
        benches.run(benches.DELAY, IDEAL, tmp_path, "delay_ps", post=benches.POSTS[benches.DELAY])


def test_failing_post_processor_fails(tmp_path):
    with pytest.raises(PostError) as caught:
        benches.run(benches.DELAY, IDEAL, tmp_path, "delay_ps", post=f"{benches.DECISIONS} delay absent.txt")
    assert "exited with status 2" in str(caught.value)
    assert "absent.txt does not exist" in caught.value.log


def test_post_processor_needs_a_run_folder(tmp_path):
    with pytest.raises(FileNotFoundError, match="run folder"):
        benches.post_process(benches.POSTS[benches.DELAY], tmp_path / "absent")


def test_signoff_runs_the_same_posts():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "strongarm.toml").read_text())
    entries = {entry["name"]: entry for entry in config["bench"]}
    for deck in (benches.DELAY, benches.DECIDE, benches.ENERGY, benches.LEAKAGE):
        entry = entries[deck.stem]
        assert ROOT / entry["deck"] == deck
        assert entry.get("post") == benches.POSTS.get(deck)
