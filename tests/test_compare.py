import docutils.core
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from phalatch import benches
from phalatch.characterise import compare
from phalatch.characterise.compare import CompareError

CASES = Path(__file__).parent / "cases" / "compare"
CONFIG = CASES / "strongarm.toml"
NINE = CASES / "strongarm-9t"
ELEVEN = CASES / "strongarm-11t"


def load(*folders):
    return [compare.load_run(folder, CONFIG) for folder in folders]


def gains_by_name(runs):
    return {result.gain.name: result for result in compare.gains(runs)}


def copy_run(source, folder):
    target = Path(folder) / source.name
    shutil.copytree(source, target)
    return target


def edit_values(run, keep=lambda fields: True, change=lambda fields: fields):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [",".join(change(line.split(","))) for line in lines[1:] if keep(line.split(","))]
    path.write_text("\n".join(kept) + "\n")


def edit_report(run, change):
    path = run / "report.json"
    document = json.loads(path.read_text())
    change(document)
    path.write_text(json.dumps(document))


def set_delay(run, corner, values):
    """Both polarities of delay.delay_ps at one corner, with the report's worst kept in step."""
    rows = iter(values)

    def change(fields):
        if fields[0] == "delay" and fields[1] == corner:
            fields[2] = repr(next(rows))
        return fields

    edit_values(run, change=change)
    table = compare.read_values(run / "spec" / "values.csv")
    worst = max(entry["value"] for entry in table if entry["row"] == "delay")
    edit_report(run, lambda document: document["figures"].update({"spec.delay": worst}))


def run_main(capsys, *arguments):
    status = compare.main([*map(str, arguments), "--config", str(CONFIG)])
    output = capsys.readouterr()
    return status, output.out, output.err


# Gains
def test_gain_at_tt_against_hand_calculation():
    # (612.5 - 540.2) / 612.5 = 72.3 / 612.5
    found = gains_by_name(load(NINE, ELEVEN))
    assert math.isclose(found["speed_1mv"].values["tt"], 72.3 / 612.5, rel_tol=1e-12)
    assert math.isclose(found["speed_1mv"].values["tt"], 0.118041, rel_tol=1e-5)

    # (50 - 29.5) / 50 and (120 - 116.4) / 120
    assert math.isclose(found["feedthrough"].values["tt"], 0.41, rel_tol=1e-12)
    assert math.isclose(found["energy_100mv"].values["tt"], 0.03, rel_tol=1e-9)


def test_energy_bench_gain_against_hand_calculation():
    # (100.2 - 93.4) / 100.2 at tt and (140.6 - 151.0) / 140.6 at ff_hot
    second = compare.gains(load(ELEVEN, NINE), entries=[compare.SECOND])[0]
    assert second.values["tt"] == pytest.approx(6.8 / 100.2, rel=1e-12)
    assert second.values["ff_hot"] == pytest.approx(-10.4 / 140.6, rel=1e-12)


def test_gain_is_positive_when_the_9t_is_smaller():
    assert compare.gain(nine=90.0, eleven=100.0) == pytest.approx(0.1)
    assert compare.gain(nine=110.0, eleven=100.0) == pytest.approx(-0.1)
    assert compare.gain(nine=100.0, eleven=100.0) == 0.0


def test_gain_takes_no_positional_latches():
    with pytest.raises(TypeError):
        compare.gain(90.0, 100.0)


@pytest.mark.parametrize("eleven", [0.0, -5.0, math.nan])
def test_gain_against_no_positive_11t_figure_fails(eleven):
    with pytest.raises(CompareError, match="11T figure"):
        compare.gain(nine=1.0, eleven=eleven)


def test_gains_follow_the_variant_names_in_either_order():
    forward = gains_by_name(load(NINE, ELEVEN))
    backward = gains_by_name(load(ELEVEN, NINE))
    for name, result in forward.items():
        assert backward[name].values == result.values
        assert backward[name].nine == result.nine

    # the 9T is slower at ss_cold and faster at ff_hot, and uses more energy at ff_hot
    assert forward["speed_1mv"].values["ss_cold"] == pytest.approx((1200.0 - 1250.0) / 1200.0)
    assert forward["speed_1mv"].values["ff_hot"] == pytest.approx((520.0 - 500.0) / 520.0)
    assert forward["energy_1mv"].values["ff_hot"] == pytest.approx((140.0 - 150.0) / 140.0)


def test_sweep_points_at_tt_only_pair_at_tt_only():
    found = gains_by_name(load(NINE, ELEVEN))
    assert list(found["speed_1mv"].values) == ["tt", "ss_cold", "ff_hot"]
    runs = compare.by_variant(load(NINE, ELEVEN))
    assert compare.pair(runs, compare.vdiff_delay(5)).corners == ["tt"]


def test_swapped_arguments_print_the_same(capsys):
    forward = run_main(capsys, NINE, ELEVEN)
    backward = run_main(capsys, ELEVEN, NINE)
    assert forward[0] == backward[0] == 0
    assert forward[1] == backward[1]


def test_same_variant_twice_is_refused():
    with pytest.raises(CompareError, match="one run of each latch, got strongarm-9t and strongarm-9t"):
        compare.gains(load(NINE, NINE))


def test_run_of_no_known_variant_is_refused(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    edit_report(run, lambda document: document.update(name="strongarm-13t"))
    with pytest.raises(CompareError, match="'strongarm-13t', whose name ends in neither -9t nor -11t"):
        load(run)


def test_three_runs_are_refused():
    with pytest.raises(CompareError, match="two runs, got 3"):
        compare.by_variant(load(NINE, ELEVEN, NINE))


# Missing and garbled inputs
def test_missing_report_fails(tmp_path, capsys):
    status, out, err = run_main(capsys, NINE, tmp_path / "strongarm-11t")
    assert status == 2 and out == ""
    assert "strongarm-11t/report.json does not exist" in err


def test_missing_figure_fails_naming_it(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    edit_values(run, keep=lambda fields: fields[0] != "vdiff_delay_100mv")
    with pytest.raises(CompareError) as caught:
        compare.compare([NINE, run], CONFIG)
    message = str(caught.value)
    assert f"1 of {len(compare.FIGURES)} figures cannot be compared" in message
    assert ("vdiff.delay_100mv_ps in run strongarm-11t: spec/values.csv holds no value of its row "
            "vdiff_delay_100mv") in message


def without_feedthrough_row(folder):
    config = Path(folder) / "strongarm.toml"
    config.write_text(CONFIG.read_text().replace('"feedthrough.feedthrough_mv"', '"feedthrough.feedthrough_rise_mv"'))
    return config


def test_figure_no_row_reads_fails_naming_it(tmp_path):
    with pytest.raises(CompareError) as caught:
        compare.compare([NINE, ELEVEN], without_feedthrough_row(tmp_path))
    for name in ("strongarm-9t", "strongarm-11t"):
        assert f"feedthrough.feedthrough_mv in run {name}: no [[spec]] row of " in str(caught.value)


def test_figure_of_a_goal_has_no_corner(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    edit_report(run, lambda document: document["figures"].update({"feedthrough.feedthrough_mv": 50.0}))
    with pytest.raises(CompareError, match="feedthrough.feedthrough_mv in run strongarm-11t: report.json holds it "
                                           "as one value, as a \\[\\[goal\\]\\] records it, with no corner"):
        compare.compare([NINE, run], without_feedthrough_row(tmp_path))


def test_nothing_is_written_when_a_figure_is_missing(tmp_path):
    run = copy_run(NINE, tmp_path)
    edit_values(run, keep=lambda fields: fields[0] != "vcm_edp_1p0")
    outputs = [tmp_path / "vdiff.png", tmp_path / "vcm.png", tmp_path / "gains.rst"]
    with pytest.raises(CompareError, match="vcm.edp_vcm1p0_fj_ps in run strongarm-9t"):
        compare.compare([run, ELEVEN], CONFIG, *outputs)
    assert not any(path.exists() for path in outputs)


def test_figure_missing_at_one_corner_fails_naming_it(tmp_path):
    run = copy_run(NINE, tmp_path)
    edit_values(run, keep=lambda fields: not (fields[0] == "feedthrough" and fields[1] == "ff_hot"))
    with pytest.raises(CompareError, match="feedthrough.feedthrough_mv: run strongarm-9t has no value at ff_hot"):
        compare.compare([run, ELEVEN], CONFIG)


def test_report_figure_missing_fails(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    edit_report(run, lambda document: document["figures"].pop("spec.vcm_edp_0p7"))
    with pytest.raises(CompareError, match="vcm.edp_vcm0p7_fj_ps in run strongarm-11t: "
                                           "report.json has no figure spec.vcm_edp_0p7"):
        compare.compare([NINE, run], CONFIG)


def test_values_of_another_run_fail(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    edit_report(run, lambda document: document["figures"].update({"spec.vdiff_energy_1mv": 101.0}))
    with pytest.raises(CompareError, match="spec.vdiff_energy_1mv = 101, none of the 3 values .* different runs"):
        compare.compare([NINE, run], CONFIG)


def test_truncated_report_fails(tmp_path):
    run = copy_run(NINE, tmp_path)
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text[: len(text) // 2])
    with pytest.raises(CompareError, match="strongarm-9t/report.json is not JSON"):
        load(run)


def test_report_without_figures_fails(tmp_path):
    run = copy_run(NINE, tmp_path)
    edit_report(run, lambda document: document.pop("figures"))
    with pytest.raises(CompareError, match="no run name or no figures"):
        load(run)


def test_garbled_value_fails_with_its_line(tmp_path):
    run = copy_run(NINE, tmp_path)
    edit_values(run, change=lambda fields: [*fields[:2], "fast", *fields[3:]] if fields[0] == "feedthrough" else fields)
    with pytest.raises(CompareError, match=r"values.csv:\d+ has the value 'fast', which is no number"):
        load(run)


def test_missing_values_file_fails(tmp_path):
    run = copy_run(NINE, tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(CompareError, match="values.csv does not exist"):
        load(run)


def test_unknown_corner_fails(tmp_path):
    run = copy_run(NINE, tmp_path)
    edit_values(run, change=lambda fields: [fields[0], "sf", *fields[2:]] if fields[0] == "vcm_edp_0p4" else fields)
    with pytest.raises(CompareError, match="row vcm_edp_0p4 has a value at 'sf', which is none of the corners"):
        compare.compare([run, ELEVEN], CONFIG)


def test_schematic_against_layout_fails(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    edit_values(run, change=lambda fields: [*fields[:4], "schematic"] if fields[0] == "vdiff_delay_1mv" else fields)
    edit_report(run, lambda document: document["figures"].update(
        {"spec.vdiff_delay_1mv.schematic": document["figures"].pop("spec.vdiff_delay_1mv")}))
    with pytest.raises(CompareError, match="vdiff.delay_1mv_ps: the netlist of run strongarm-9t is 'layout' "
                                           "but that of strongarm-11t is 'schematic'"):
        compare.compare([NINE, run], CONFIG)


def test_two_values_of_a_sweep_figure_at_one_corner_fail(tmp_path):
    run = copy_run(NINE, tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "vdiff_energy_100mv,tt,116.4,fJ,layout\n")
    with pytest.raises(CompareError, match="vdiff.energy_100mv_fj in run strongarm-9t \\(row vdiff_energy_100mv\\) "
                                           "has 2 values at tt, not 1"):
        compare.gains(load(run, ELEVEN))


# Stretch row
def test_stretch_row_takes_the_slower_polarity():
    row = compare.stretch(load(NINE, ELEVEN))

    # ss_cold: 1300 against 1280 though the 9T's faster polarity (1200) beats both of the 11T's;
    # ff_hot: 540 against 545 though the 11T's faster polarity (520) beats both of the 9T's
    assert row.corners == {"tt": (609.5, 640.0, True), "ss_cold": (1300.0, 1280.0, False),
                           "ff_hot": (540.0, 545.0, True)}
    assert row.count == 2


def test_stretch_row_in_either_order():
    assert compare.stretch(load(ELEVEN, NINE)) == compare.stretch(load(NINE, ELEVEN))


@pytest.mark.parametrize("slower, below", [(640.0, False), (639.999, True), (640.001, False)])
def test_stretch_row_at_its_edge(tmp_path, slower, below):
    run = copy_run(NINE, tmp_path)
    set_delay(run, "tt", [600.0, slower])
    row = compare.stretch(load(run, ELEVEN))
    assert row.corners["tt"] == (slower, 640.0, below)
    assert row.count == 1 + below


def test_stretch_row_with_the_slower_polarity_first_and_second(tmp_path):
    run = copy_run(NINE, tmp_path)
    set_delay(run, "tt", [650.0, 600.0])
    assert compare.stretch(load(run, ELEVEN)).corners["tt"] == (650.0, 640.0, False)
    set_delay(run, "tt", [600.0, 650.0])
    assert compare.stretch(load(run, ELEVEN)).corners["tt"] == (650.0, 640.0, False)


def test_stretch_row_needs_both_polarities(tmp_path):
    run = copy_run(ELEVEN, tmp_path)
    seen = []

    def first_at_ff_hot(fields):
        if fields[0] == "delay" and fields[1] == "ff_hot":
            seen.append(fields)
            return len(seen) == 1
        return True

    edit_values(run, keep=first_at_ff_hot)
    with pytest.raises(CompareError, match="run strongarm-11t has 1 values at ff_hot, not the 2 of both polarities"):
        compare.stretch(load(NINE, run))


def test_stretch_figures_are_printed(capsys):
    status, out, _ = run_main(capsys, NINE, ELEVEN)
    assert status == 0
    printed = benches.every_value(out)
    assert printed["delay_9t_below_11t"] == [2.0]
    assert printed["delay_corners"] == [3.0]


# Printed table, plots and the table fragment
def test_printed_gains_stand_beside_the_paper(capsys):
    _, out, _ = run_main(capsys, NINE, ELEVEN)
    line = next(line for line in out.splitlines() if line.startswith("Speed improvement at Vdiff = 1 mV  "))
    assert line.split()[-6:] == ["540.2", "612.5", "ps", "11.8%", "9%", "14%"]
    assert "least EDP of the 9T at tt: VCM 0.7 V" in out
    assert "least EDP of the 11T at tt: VCM 0.8 V" in out


def test_plots_and_table_are_written(tmp_path, capsys):
    vdiff, vcm, table = tmp_path / "vdiff.png", tmp_path / "vcm.png", tmp_path / "doc" / "gains.rst"
    status, out, err = run_main(capsys, ELEVEN, NINE, "--vdiff-plot", vdiff, "--vcm-plot", vcm, "--table", table)
    assert status == 0, err
    for path in (vdiff, vcm):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    lines = table.read_text().splitlines()
    assert lines[0] == (".. generated by phalatch.characterise.compare from "
                        f"strongarm-9t ({compare.show(NINE / 'report.json')}, verdict OPEN) and "
                        f"strongarm-11t ({compare.show(ELEVEN / 'report.json')}, verdict OPEN)")
    speed = lines.index("   * - Speed improvement at Vdiff = 1 mV")
    assert lines[speed + 1: speed + 6] == ["     - 11.8%", "     - -4.2%", "     - 3.8%", "     - 9%", "     - 14%"]


def test_table_is_valid_restructuredtext(tmp_path):
    runs = compare.by_variant(load(NINE, ELEVEN))
    text = compare.rst_table(runs, compare.gains(runs.values()))
    docutils.core.publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 5})


def test_config_includes_the_variant_own_file():
    for variant, limit in (("9t", 1310), ("11t", 1290)):
        rows = compare.read_config(CONFIG, variant).rows
        assert [row["max"] for row in rows if row["name"] == "delay_datasheet"] == [limit]

    # the specification's limits come first, so its delay row is the one read
    assert [row["name"] for row in rows if row.get("figure") == compare.DELAY] == ["delay", "delay_datasheet"]


def test_missing_included_file_fails(tmp_path):
    config = tmp_path / "strongarm.toml"
    config.write_text(CONFIG.read_text().replace("datasheet_$variant", "datasheet_$variant_none"))
    with pytest.raises(CompareError, match="included file .*datasheet_\\$variant_none.toml does not exist"):
        compare.read_config(config, "9t")


def test_project_config_names_the_seven_corners():
    config = compare.read_config()
    assert config.corners == ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs")
    assert [row["name"] for row in config.rows if row.get("figure") == compare.DELAY][0] == "delay"


def test_vcm_figure_names():
    assert [compare.vcm_edp(volts) for volts in (0.4, 1.0)] == ["vcm.edp_vcm0p4_fj_ps", "vcm.edp_vcm1p0_fj_ps"]


# Common modes where a latch decides wrong
def set_wrong(run, level, wrong, keep_edp=False):
    """The count of wrong decisions at one common mode, with its energy-delay product dropped as signoff drops it."""
    row = f"vcm_wrong_{level}"
    edit_values(run, keep=lambda fields: keep_edp or fields[0] != f"vcm_edp_{level}",
                change=lambda fields: [fields[0], fields[1], repr(float(wrong)), *fields[3:]]
                if fields[0] == row else fields)

    def change(document):
        if not keep_edp:
            document["figures"].pop(f"spec.vcm_edp_{level}")
        document["figures"][f"spec.{row}"] = float(wrong)

    edit_report(run, change)


@pytest.mark.parametrize("wrong", [1, 4, 9])
def test_point_that_decides_wrong_is_shown_with_its_count(tmp_path, capsys, wrong):
    run = copy_run(NINE, tmp_path)
    set_wrong(run, "1p0", wrong)
    status, out, err = run_main(capsys, run, ELEVEN)
    assert status == 0, err
    assert re.search(rf"^ +1\.0 +decides wrong, {wrong} of 9 +82000$", out, re.MULTILINE)
    assert f"the 9T decides wrong at VCM 1.0 V: {wrong} of its 9 decisions at 1 mV, so it has no EDP there" in out


def test_point_that_decides_wrong_in_the_11t(tmp_path, capsys):
    run = copy_run(ELEVEN, tmp_path)
    set_wrong(run, "0p4", 2)
    status, out, err = run_main(capsys, NINE, run)
    assert status == 0, err
    assert re.search(r"^ +0\.4 +90000 +decides wrong, 2 of 9$", out, re.MULTILINE)


def test_missing_point_with_no_wrong_decision_fails(tmp_path):
    run = copy_run(NINE, tmp_path)
    set_wrong(run, "1p0", 0)
    with pytest.raises(CompareError, match="vcm.edp_vcm1p0_fj_ps in run strongarm-9t: no value, and "
                                           "vcm.wrong_vcm1p0 says no decision was wrong, so nothing explains it"):
        compare.compare([run, ELEVEN], CONFIG)


def test_point_with_a_figure_and_a_wrong_decision_fails(tmp_path):
    run = copy_run(NINE, tmp_path)
    set_wrong(run, "0p9", 1, keep_edp=True)
    with pytest.raises(CompareError, match="vcm.edp_vcm0p9_fj_ps in run strongarm-9t is 65000, though "
                                           "vcm.wrong_vcm0p9 says 1 of 9 decisions were wrong"):
        compare.compare([run, ELEVEN], CONFIG)


@pytest.mark.parametrize("wrong, message", [
    (10, "vcm.wrong_vcm1p0 in run strongarm-9t is 10, more than the 9 decisions that vcm.judged says were judged"),
    (1.5, "vcm.wrong_vcm1p0 in run strongarm-9t is 1.5, which is no count of decisions"),
    (-1, "vcm.wrong_vcm1p0 in run strongarm-9t is -1, which is no count of decisions"),
])
def test_wrong_count_that_is_no_count_fails(tmp_path, wrong, message):
    run = copy_run(NINE, tmp_path)
    set_wrong(run, "1p0", wrong)
    with pytest.raises(CompareError, match=message):
        compare.compare([run, ELEVEN], CONFIG)


@pytest.mark.parametrize("row, figure", [("vcm_wrong_0p6", "vcm.wrong_vcm0p6"), ("vcm_judged", "vcm.judged")])
def test_missing_wrong_count_fails(tmp_path, row, figure):
    run = copy_run(ELEVEN, tmp_path)
    edit_values(run, keep=lambda fields: fields[0] != row)
    edit_report(run, lambda document: document["figures"].pop(f"spec.{row}"))
    with pytest.raises(CompareError, match=f"{figure} in run strongarm-11t: spec/values.csv holds no value"):
        compare.compare([NINE, run], CONFIG)


def test_least_edp_passes_over_a_point_that_decides_wrong(tmp_path):
    # the 9T's least is 52000 at 0.7 V; with 0.7 V wrong it is 55000 at 0.8 V, ahead of 60000 at 0.6 V
    run = copy_run(NINE, tmp_path)
    set_wrong(run, "0p7", 3)
    sweep = compare.sweeps(load(run, ELEVEN))
    assert compare.least_edp(sweep, "9t") == (0.8, 55000.0)
    assert compare.least_edp(sweep, "11t") == (0.8, 57000.0)


def test_least_edp_in_either_order():
    def sweep_of(edp):
        points = [compare.Point(value, 0 if value else 2, 9) for value in edp]
        return compare.Sweeps({}, {}, {"9t": points, "11t": points})

    assert compare.least_edp(sweep_of([None, 2.0, 1.0, 3.0, 4.0, 5.0, 6.0]), "9t") == (0.6, 1.0)
    assert compare.least_edp(sweep_of([None, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]), "9t") == (0.5, 1.0)
    with pytest.raises(CompareError, match="the 9T decides wrong at every common mode"):
        compare.least_edp(sweep_of([None] * 7), "9t")


def test_plot_is_drawn_with_a_point_that_decides_wrong(tmp_path, capsys):
    run = copy_run(NINE, tmp_path)
    set_wrong(run, "1p0", 4)
    vcm = tmp_path / "vcm.png"
    status, _, err = run_main(capsys, run, ELEVEN, "--vcm-plot", vcm)
    assert status == 0, err
    assert vcm.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
