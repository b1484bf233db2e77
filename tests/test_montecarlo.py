import math
import re
from pathlib import Path

import pytest

from phalatch import benches
from phalatch.characterise import montecarlo
from phalatch.characterise.montecarlo import MonteCarloError

CASES = Path(__file__).parent / "cases" / "montecarlo"
EXTRACTED = CASES / "extracted.spice"
CONFIG = CASES / "offset.toml"
SCHEMATIC = Path(__file__).parent / "cases" / "trip" / "strongarm_schematic.spice"

DEVICES = ["XD0", "XD1", "XA1", "XA2", "XB1", "XB2", "XC1", "XC2", "XE1", "XE2",
           "XF1", "XF2", "XG1", "XG2", "XH1", "XH2", "XH3", "XH4", "XH5"]

# A fixed list worked out on paper: mean 4 / 4 = 1, squares about it 0.25 + 9 + 0.25 + 9 = 18.5
OFFSETS_MV = [1.5, -2.0, 0.5, 4.0]
MEAN_MV = 1.0
SIGMA_MV = math.sqrt(18.5 / 3)


def device_lines(text):
    """Each instance's logical line, continuations joined, by name."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: line for line in joined.splitlines() if line.startswith("X")}


# Netlist rewrite
@pytest.mark.parametrize("pair, fingers", [
    ("T5, T6", {"T5": ["XC1", "XC2"], "T6": ["XE1", "XE2"]}),
    ("T3, T4", {"T3": ["XF1", "XF2"], "T4": ["XG1", "XG2"]}),
    ("T1, T2", {"T1": ["XA1", "XA2"], "T2": ["XB1", "XB2"]}),
])
def test_rewrite_marks_every_device_but_the_pair(pair, fingers):
    text = EXTRACTED.read_text()
    marked = montecarlo.mark_pair(text, pair)
    assert marked.pair == fingers

    kept = [name for names in fingers.values() for name in names]
    assert sorted(marked.quiet) == sorted(set(DEVICES) - set(kept))
    before, after = device_lines(text), device_lines(marked.text)
    for name in DEVICES:
        if name in kept:
            assert after[name] == before[name]
        else:
            assert re.findall(r"mm_ok=\S+", after[name]) == ["mm_ok=0"]


def test_rewrite_leaves_other_lines_alone():
    text = EXTRACTED.read_text()
    marked = montecarlo.mark_pair(text, "T5, T6")
    others = [line for line in text.splitlines() if not line.startswith(("X", "+"))]
    assert [line for line in marked.text.splitlines() if not line.startswith(("X", "+"))] == others
    assert len(marked.text.splitlines()) == len(text.splitlines())


def test_rewrite_on_the_schematic_names_one_instance_each():
    marked = montecarlo.mark_pair(SCHEMATIC.read_text(), "T3, T4")
    assert marked.pair == {"T3": ["XT3"], "T4": ["XT4"]}
    assert len(marked.quiet) == 11


def test_missing_device_fails():
    with pytest.raises(MonteCarloError, match=r"gate a_p and source tail for T4, so pair T3, T4 cannot be found"):
        montecarlo.mark_pair((CASES / "no_t4.spice").read_text(), "T3, T4")


def test_other_pairs_are_found_without_t4():
    marked = montecarlo.mark_pair((CASES / "no_t4.spice").read_text(), "T5, T6")
    assert marked.pair == {"T5": ["XC1", "XC2"], "T6": ["XE1", "XE2"]}


def test_unequal_fingers_fail():
    with pytest.raises(MonteCarloError, match="2 instances of T5 but 1 of T6"):
        montecarlo.mark_pair((CASES / "one_t6_finger.spice").read_text(), "T5, T6")


def test_pair_device_held_off_fails():
    text = EXTRACTED.read_text().replace("pre_layout=0 mm_ok=1", "pre_layout=0 mm_ok=0")
    with pytest.raises(MonteCarloError, match="XG2 of T4 has mm_ok=0"):
        montecarlo.mark_pair(text, "T3, T4")


def test_device_with_three_terminals_fails():
    text = EXTRACTED.read_text().replace("XD1 VSS__label6xt35 ", "XD1 ")
    with pytest.raises(MonteCarloError, match="XD1 has 3 terminals"):
        montecarlo.mark_pair(text, "T1, T2")


def test_unknown_pair_fails():
    with pytest.raises(MonteCarloError, match="pair 'T7, T8' is not one of"):
        montecarlo.mark_pair(EXTRACTED.read_text(), "T7, T8")


# Statistics
def test_statistics_of_a_fixed_list():
    measured = montecarlo.statistics(OFFSETS_MV)
    assert measured.count == 4
    assert measured.mean == pytest.approx(MEAN_MV, abs=1e-12)
    assert measured.sigma == pytest.approx(SIGMA_MV, abs=1e-12)


def test_statistics_are_those_of_signoff():
    # the three samples of signoff sim strongarm.toml trip --samples 3, and the sigma and mean it wrote
    measured = montecarlo.statistics([-6.48046875, 1.30078125, 1.37890625])
    assert measured.sigma == pytest.approx(4.5152285004701955, rel=1e-12)
    assert measured.mean == pytest.approx(-1.2669270833333333, rel=1e-12)


@pytest.mark.parametrize("values, message", [
    ([2.0], "at least two samples, got 1"),
    ([], "at least two samples, got 0"),
    ([1.0, float("nan")], "not a finite number"),
])
def test_statistics_refuse_too_few_or_garbled(values, message):
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.statistics(values)


# signoff's samples
def signoff_run(folder, offsets=OFFSETS_MV, counted=None, sigma=SIGMA_MV, mean=MEAN_MV):
    """A spec folder as signoff sim leaves it: values.csv and a run folder for each sample."""
    spec = Path(folder) / "spec"
    counted = len(offsets) if counted is None else counted
    for number, value in enumerate(offsets, start=1):
        run = spec / "offset" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Circuit: * run at tt, 1.2 v, 27 c\ncoarse switching point 0.001 V\n")
        (run / "post.log").write_text(f"offset_mv = {value}\n")
    (spec / "offset" / "tt").mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset_worst,tt,0.02,mV,layout\n"
        f'offset_sigma,"tt, sigma of {counted} samples",{sigma!r},mV,layout\n'
        f'offset_mean,"tt, mean of {counted} samples",{mean!r},mV,layout\n'
    )
    return spec


def summarise(spec, tmp_path, samples=4):
    return montecarlo.summary(spec, "offset.offset_mv", "tt", samples, tmp_path / "plots" / "offset.png", CONFIG)


def test_summary_prints_statistics_and_draws_histogram(tmp_path):
    lines = summarise(signoff_run(tmp_path), tmp_path)
    assert "samples = 4" in lines
    assert f"mean = {MEAN_MV:.6g}" in lines
    assert f"sigma = {SIGMA_MV:.6g}" in lines
    assert any(line.startswith("row offset_sigma agrees") for line in lines)
    assert any(line.startswith("row offset_mean agrees") for line in lines)
    image = (tmp_path / "plots" / "offset.png").read_bytes()
    assert image.startswith(b"\x89PNG") and len(image) > 5000


def test_main_prints_summary(tmp_path, capsys):
    spec = signoff_run(tmp_path)
    status = montecarlo.main(["summary", str(spec), "--figure", "offset.offset_mv", "--samples", "4",
                              "--histogram", str(tmp_path / "offset.png"), "--config", str(CONFIG)])
    assert status == 0
    assert "sigma = 2.48328" in capsys.readouterr().out


def test_main_reports_failure(tmp_path, capsys):
    spec = signoff_run(tmp_path)
    status = montecarlo.main(["summary", str(spec), "--figure", "offset.offset_mv", "--samples", "5",
                              "--histogram", str(tmp_path / "offset.png"), "--config", str(CONFIG)])
    assert status == 2
    assert "holds 4 of the 5 samples asked" in capsys.readouterr().err
    assert not (tmp_path / "offset.png").exists()


def test_missing_values_file_fails(tmp_path):
    spec = signoff_run(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(MonteCarloError, match="values.csv does not exist"):
        summarise(spec, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the header"),
    ("row;where;value;unit;netlist\n", "does not begin with the header"),
    ('row,where,value,unit,netlist\noffset_sigma,"tt, sigma of 4 samples",2.48,mV\n', "has 4 fields, not 5"),
    ('row,where,value,unit,netlist\noffset_sigma,"tt, sigma of 4 samples",high,mV,layout\n', "which is no number"),
    ('row,where,value,unit,netlist\noffset_sigma,tt,2.48,mV,layout\n', "does not name its samples"),
])
def test_garbled_values_file_fails(text, message, tmp_path):
    spec = signoff_run(tmp_path)
    (spec / "values.csv").write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        summarise(spec, tmp_path)


def test_values_file_over_fewer_samples_fails(tmp_path):
    spec = signoff_run(tmp_path, counted=3)
    with pytest.raises(MonteCarloError, match="offset_sigma is over 3 samples at tt, not the 4 asked"):
        summarise(spec, tmp_path)


def test_values_file_without_the_row_fails(tmp_path):
    spec = signoff_run(tmp_path)
    text = (spec / "values.csv").read_text()
    (spec / "values.csv").write_text("\n".join(line for line in text.splitlines() if "offset_mean" not in line))
    with pytest.raises(MonteCarloError, match="has no row offset_mean at tt"):
        summarise(spec, tmp_path)


@pytest.mark.parametrize("sigma, mean", [(SIGMA_MV + 0.01, MEAN_MV), (SIGMA_MV, MEAN_MV - 0.01)])
def test_values_file_that_disagrees_fails(sigma, mean, tmp_path):
    spec = signoff_run(tmp_path, sigma=sigma, mean=mean)
    with pytest.raises(MonteCarloError, match="but the samples' run logs give"):
        summarise(spec, tmp_path)


def test_fewer_sample_runs_than_asked_fail(tmp_path):
    spec = signoff_run(tmp_path)
    for path in (spec / "offset" / "tt_sample_3").iterdir():
        path.unlink()
    (spec / "offset" / "tt_sample_3").rmdir()
    with pytest.raises(MonteCarloError, match="holds 3 of the 4 samples asked at tt; sample 3 is missing"):
        summarise(spec, tmp_path)


def test_more_sample_runs_than_asked_fail(tmp_path):
    spec = signoff_run(tmp_path)
    with pytest.raises(MonteCarloError, match="holds sample 4 at tt, past the 3 asked"):
        summarise(spec, tmp_path, samples=3)


@pytest.mark.parametrize("post, message", [
    ("Error: OUTN wins every decision\n", "printed offset_mv 0 times"),
    ("offset_mv = 1.5\noffset_mv = 1.6\n", "printed offset_mv 2 times"),
])
def test_garbled_sample_fails(post, message, tmp_path):
    spec = signoff_run(tmp_path)
    (spec / "offset" / "tt_sample_2" / "post.log").write_text(post)
    with pytest.raises(MonteCarloError, match=message):
        summarise(spec, tmp_path)


def test_sample_without_run_log_fails(tmp_path):
    spec = signoff_run(tmp_path)
    (spec / "offset" / "tt_sample_4" / "run.log").unlink()
    with pytest.raises(MonteCarloError, match="run.log does not exist, so sample 4 did not run"):
        summarise(spec, tmp_path)


def test_run_of_another_bench_fails(tmp_path):
    spec = signoff_run(tmp_path)
    with pytest.raises(MonteCarloError, match="ran no sample of bench trip"):
        montecarlo.summary(spec, "trip.offset_mv", "tt", 4, tmp_path / "trip.png", CONFIG)


def test_figure_without_bench_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="must be BENCH.NAME"):
        montecarlo.summary(signoff_run(tmp_path), "offset_mv", "tt", 4, tmp_path / "offset.png", CONFIG)


# Pair table
def test_pair_table_sets_sigma_beside_sizing():
    offsets = {"T5, T6": OFFSETS_MV, "T1, T2": [-1.0, 1.0]}
    lines = montecarlo.pair_lines(offsets, {"T5, T6": 2e-3, "T3, T4": 1e-3, "T1, T2": 1e-3})
    assert lines[1].split() == ["T5,", "T6", "4", "1.000", f"{SIGMA_MV:.3f}", "2.000", f"{SIGMA_MV / 2:.2f}"]
    assert lines[2].split() == ["T1,", "T2", "2", "0.000", f"{math.sqrt(2):.3f}", "1.000", f"{math.sqrt(2):.2f}"]
    together = math.sqrt(SIGMA_MV ** 2 + 2)
    assert lines[3].split() == ["together", f"{together:.3f}", f"{math.sqrt(5):.3f}", f"{together / math.sqrt(5):.2f}"]


def test_pairs_without_netlist_fail(tmp_path, kit):
    with pytest.raises(MonteCarloError, match="absent.spice does not exist; run signoff run"):
        montecarlo.run_pairs(["T5, T6"], tmp_path / "absent.spice", 40, tmp_path / "out", kit=kit)


def test_pairs_need_two_samples(tmp_path, kit):
    with pytest.raises(MonteCarloError, match="at least two samples, got 1"):
        montecarlo.run_pairs(["T5, T6"], EXTRACTED, 1, tmp_path / "out", kit=kit)


# Mismatch deck
def test_mismatch_deck_draws_with_a_fixed_seed():
    text = montecarlo.mismatch_deck(benches.TRIP, SCHEMATIC, 7)
    assert len(re.findall(r"(?m)^\.lib \S+/cornerMOSlv\.lib mos_tt_mismatch$", text)) == 1
    assert not re.search(r"(?m)^\.lib .* mos_tt$", text)
    assert re.findall(r"(?m)^\.option seed=.*", text) == [".option seed=7"]


@pytest.mark.parametrize("seed", [0, -3, 1.5, True])
def test_mismatch_deck_refuses_bad_seed(seed):
    with pytest.raises(MonteCarloError, match="positive whole number"):
        montecarlo.mismatch_deck(benches.TRIP, SCHEMATIC, seed)


def test_one_pair_sample_repeats_and_others_stay_nominal(tmp_path, kit):
    netlist = tmp_path / "strongarm.spice"
    netlist.write_text(montecarlo.mark_pair(SCHEMATIC.read_text(), "T5, T6").text)
    first = montecarlo.one_sample(netlist, 1, tmp_path / "first", kit)
    again = montecarlo.one_sample(netlist, 1, tmp_path / "again", kit)
    assert first == again
    assert abs(first) > 0.1

    quiet = tmp_path / "quiet.spice"
    quiet.write_text(re.sub(r"(?m)^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 mm_ok=0", SCHEMATIC.read_text()))
    assert abs(montecarlo.one_sample(quiet, 1, tmp_path / "quiet", kit)) <= 0.01


def test_rows_of_a_list_of_includes_with_the_variant(tmp_path):
    config = tmp_path / "offset.toml"
    config.write_text('include = ["tests/cases/montecarlo/offset.limits.toml", "tests/cases/montecarlo/$variant.toml"]\n'
                      'name = "montecarlo-case"\n')
    with pytest.raises(montecarlo.MonteCarloError, match="9t.toml does not exist"):
        montecarlo.sampled_rows(config, "offset.offset_mv")
    config.write_text('include = ["tests/cases/montecarlo/offset.limits.toml"]\nname = "montecarlo-case"\n')
    assert set(montecarlo.sampled_rows(config, "offset.offset_mv")) == {"offset_sigma", "offset_mean"}
