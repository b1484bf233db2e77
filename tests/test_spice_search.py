import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from phalatch import benches, sizing
from phalatch import kit as kits
from phalatch.blocks import schematic, strongarm
from phalatch.sizing import couplings, search, spice_search
from phalatch.sizing import loop

SIZES = replace(spice_search.BASE, input_w=8.0, charger_w=2.5, tail_w=12.0)
WIRING = couplings.Adopted(couplings.Wiring((("a_p", "CLK", 0.5e-15), ("b_n", "tail", 1.25e-15)), "hand"),
                           0.0, "hand")


def card(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"{name} ")]
    assert len(found) == 1, f"{name} in {text}"
    return found[0]


# netlist writer; the figures are those of the extracted adopted 9T, whose input pair has 4 um
# fingers and whose CT1 is 2.5 um and T7 12 um in four fingers

def test_pair_finger_has_the_middle_drain_and_outer_source():
    text = spice_search.netlist_text(SIZES, WIRING)
    assert card(text, "XT5_1") == ("XT5_1 b_p INP tail VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u "
                                   "w=4u l=0.3u pre_layout=0")
    assert card(text, "XT5_2") == card(text, "XT5_1").replace("XT5_1", "XT5_2")


def test_switch_has_outer_columns_on_both_sides():
    text = spice_search.netlist_text(SIZES, WIRING)
    assert card(text, "XCT1_1") == ("XCT1_1 a_p CLK VDD VDD sg13_lv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u "
                                    "w=2.5u l=0.13u pre_layout=0")


def test_tail_is_four_fingers_with_tail_in_the_middle():
    text = spice_search.netlist_text(SIZES, WIRING)
    for index in range(1, 5):
        assert card(text, f"XT7_{index}") == (f"XT7_{index} tail CLK VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u "
                                              "as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0")
    assert "XT7_5 " not in text


def test_one_card_per_finger():
    text = spice_search.netlist_text(SIZES, WIRING)
    # four chargers and four inverters of one finger, six pair devices of two, T7 of four
    assert len(re.findall(r"(?m)^X", text)) == 4 + 4 + 6 * 2 + 4
    assert not re.search(r"(?m)^[Rr]", text)


def test_coupling_stays_between_its_own_nets():
    text = spice_search.netlist_text(SIZES, WIRING)
    assert "Cw0 a_p CLK 0.5f" in text.splitlines()
    assert "Cw1 b_n tail 1.25f" in text.splitlines()
    assert len(re.findall(r"(?m)^C", text)) == 2


def fingers(lines):
    """(model, w, l, gate, the two sides with their diffusion) of each card; extraction may swap drain and
    source, and names nets by their label with a suffix."""
    found = []
    for line in lines:
        fields = line.split()
        values = dict(item.split("=") for item in fields[6:])
        drain, gate, source, _ = (re.sub(r"__.*", "", net) for net in fields[1:5])

        def number(key):
            return round(float(values[key].rstrip("pu")), 6)

        sides = sorted([(drain, number("ad"), number("pd")), (source, number("as"), number("ps"))])
        found.append((fields[5], number("w"), number("l"), gate, tuple(sides)))
    return sorted(found)


NINE_T = replace(spice_search.BASE, input_w=8.0, nlatch_w=7.0, nlatch_l=0.3, platch_w=8.0, charger_w=2.5,
                 tail_w=12.0, inverter_p_w=3.0, inverter_n_w=3.0)


@pytest.fixture(scope="module")
def extracted_nine_t(tmp_path_factory):
    """The adopted 9T, drawn and extracted for these tests."""
    netlist, _ = loop.draw_and_extract(NINE_T, "9t", tmp_path_factory.mktemp("nine_t"), kits.load())
    return netlist


def test_cards_of_the_nine_t_are_those_extracted(extracted_nine_t):
    extracted = [line for line in extracted_nine_t.read_text().splitlines() if line.startswith("X")
                 and not {re.sub(r"__.*", "", net) for net in line.split()[1:5]} <= {"VDD", "VSS"}]
    ours = [line for line in spice_search.netlist_text(NINE_T, WIRING, "9t").splitlines() if line.startswith("X")]
    assert len(extracted) == 22
    assert fingers(ours) == fingers(extracted)


def test_odd_finger_count_is_refused():
    table = [replace(device, nf=3) if device.name == "T3" else device
             for device in sizing.from_sizes(SIZES, "11t")]
    with pytest.raises(spice_search.SearchError, match="T3: 3 fingers"):
        spice_search.cards(table)


# perturbations

def test_threshold_shift_of_an_nmos_lowers_its_gate():
    text = spice_search.netlist_text(SIZES, WIRING, perturbation=spice_search.Perturbation("vth", "T3", 0.01))
    assert "Vt3_shift a_n t3_gate 0.01" in text.splitlines()
    assert card(text, "XT3_1").startswith("XT3_1 a_p t3_gate b_p VSS ")
    assert card(text, "XT4_1").startswith("XT4_1 a_n a_p b_n VSS ")


def test_threshold_shift_of_a_pmos_raises_its_gate():
    text = spice_search.netlist_text(SIZES, WIRING, perturbation=spice_search.Perturbation("vth", "T1", 0.01))
    assert "Vt1_shift t1_gate a_n 0.01" in text.splitlines()


def test_current_factor_adds_to_the_channel():
    text = spice_search.netlist_text(SIZES, WIRING, perturbation=spice_search.Perturbation("beta", "T5", 0.02))
    assert "Vt5_sense t5_source tail 0" in text.splitlines()
    assert "Ft5 b_p tail Vt5_sense 0.02" in text.splitlines()
    assert card(text, "XT5_2").startswith("XT5_2 b_p INP t5_source VSS ")


def test_perturbation_of_an_unknown_device_fails():
    with pytest.raises(spice_search.SearchError, match="T9"):
        spice_search.netlist_text(SIZES, WIRING, perturbation=spice_search.Perturbation("vth", "T9", 0.01))


# wiring file

def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(couplings.WiringError):
        spice_search.adopted_wiring(tmp_path / "wiring_11t.toml")
    assert spice_search.main(["--wiring", str(tmp_path / "wiring_11t.toml"), "--out", str(tmp_path)]) == 2


def test_garbled_wiring_file_fails(tmp_path):
    path = tmp_path / "wiring_11t.toml"
    path.write_text("# generated by a test\nsource = \"x\"\nresistance = 0.02\ncouplings_ff = [\n  [\"a_p\", \"CLK\"\n")
    with pytest.raises(couplings.WiringError):
        spice_search.adopted_wiring(path)


def test_neighbourhood_moves_one_size_a_step_each_way():
    found = spice_search.neighbourhood(SIZES, {"input_w": 1.0, "tail_w": 2.0})
    assert found[0] == SIZES and len(found) == 5
    assert {(item.input_w, item.tail_w) for item in found[1:]} == {
        (SIZES.input_w - 1, SIZES.tail_w), (SIZES.input_w + 1, SIZES.tail_w),
        (SIZES.input_w, SIZES.tail_w - 2), (SIZES.input_w, SIZES.tail_w + 2)}


def test_neighbourhood_keeps_sizes_positive():
    found = spice_search.neighbourhood(SIZES, {"inverter_p_w": SIZES.inverter_p_w})
    assert [item.inverter_p_w for item in found] == [SIZES.inverter_p_w, 2 * SIZES.inverter_p_w]


# figures from the benches' values

@pytest.mark.parametrize("delays", [[600.0, 640.0], [640.0, 600.0]])
def test_worse_polarity_in_either_order(delays):
    assert spice_search.worse_delay({"delay_ps": delays}) == 640.0


@pytest.mark.parametrize("values", [{}, {"delay_ps": []}, {"delay_ps": [600.0]}, {"delay_ps": [600.0, math.nan]}])
def test_delay_without_both_polarities_is_no_figure(values):
    with pytest.raises(spice_search.NoFigure):
        spice_search.worse_delay(values)


def test_decided_balance_is_no_figure():
    values = {"balance_outp": [0.1], "balance_outn": [0.9], "balance_a_p": [0.8], "balance_a_n": [0.2]}
    with pytest.raises(spice_search.NoFigure, match="decided"):
        spice_search.balance_outputs(values)


@pytest.mark.parametrize("outputs, expected", [((0.2, 0.21), 0.21), ((0.21, 0.2), 0.21)])
def test_higher_output_at_the_balance_in_either_order(outputs, expected):
    values = {"balance_outp": [outputs[0]], "balance_outn": [outputs[1]], "balance_a_p": [0.7], "balance_a_n": [0.7]}
    assert spice_search.balance_outputs(values) == expected


def good():
    """A judged candidate whose every figure sits on its aim."""
    candidate = spice_search.Candidate(SIZES, outputs=spice_search.METASTABLE_AIM, energy_fj=200.0,
                                       area_um2=spice_search.AREA_AIM, judged=True)
    candidate.delay_ps = {corner: spice_search.DELAY_AIM_PS for corner in loop.BENCH_CORNERS}
    for corner in loop.MEMORY_CORNERS:
        candidate.wrong[corner] = 0.0
        candidate.gain[corner] = 2.0
        candidate.residual_mv[corner] = 2 * spice_search.MEMORY_AIM_MV
        candidate.memory_b_mv[corner] = spice_search.MEMORY_AIM_MV
    candidate.offset_mv = {"T5, T6": spice_search.OFFSET_AIM_MV, "T3, T4": 0.0, "T1, T2": 0.0}
    return candidate


def test_candidate_on_every_aim_passes():
    assert spice_search.misses(good()) == []


@pytest.mark.parametrize("change, expected", [
    (lambda c: c.delay_ps.update(fs=650.01), "delay at fs"),
    (lambda c: setattr(c, "outputs", 0.351), "outputs at the balance"),
    (lambda c: setattr(c, "area_um2", 295.1), "area"),
    (lambda c: c.residual_mv.update(ss_hot=0.1002), "memory at ss_hot"),
    (lambda c: c.memory_b_mv.update(ss_cold=0.0501), "memory of B at ss_cold"),
    (lambda c: c.memory_b_mv.pop("ss_hot"), "memory of B at ss_hot"),
    (lambda c: c.wrong.update(ss_cold=1.0), "1 wrong decisions at ss_cold"),
    (lambda c: c.offset_mv.update({"T1, T2": 0.01}), "offset sigma"),
])
def test_just_past_each_aim_fails(change, expected):
    candidate = good()
    change(candidate)
    missed = spice_search.misses(candidate)
    assert len(missed) == 1 and missed[0].startswith(expected), missed


@pytest.mark.parametrize("label", ["delay_ss_hot", "energy_ff_hot", "decide_ss_cold", "trip_tt", "balance"])
def test_bench_that_gives_no_figure_fails_the_candidate(label, tmp_path):
    runner = spice_search.Runner(WIRING, tmp_path, kit="unused")
    index = runner.add(SIZES)
    runner.candidates[index] = good()
    runner.take({(index, label): ({}, "SpiceError: ngspice exited with status 1")})
    missed = spice_search.misses(runner.candidates[index])
    assert any(label in text for text in missed), missed


def test_bench_that_prints_nothing_fails_the_candidate(tmp_path):
    runner = spice_search.Runner(WIRING, tmp_path, kit="unused")
    index = runner.add(SIZES)
    runner.candidates[index] = good()
    del runner.candidates[index].delay_ps["sf"]
    runner.take({(index, "delay_sf"): ({"delay_ps": [600.0]}, "")})
    assert "sf" not in runner.candidates[index].delay_ps
    assert any("delay_sf" in text for text in spice_search.misses(runner.candidates[index]))


def test_missing_gain_fails_the_memory(tmp_path):
    candidate = good()
    candidate.gain.pop("ss_hot")
    assert math.isnan(candidate.memory_mv("ss_hot"))
    assert any("memory at ss_hot" in text for text in spice_search.misses(candidate))


# the screen draws the area of each candidate that passes its runs, and only those

def test_screen_draws_the_area_after_the_runs(monkeypatch, tmp_path):
    delays = {8.0: [640.0, 650.0], 9.0: [650.01, 600.0], 10.0: [600.0, 600.0]}
    outputs = {8.0: 0.2, 9.0: 0.2, 10.0: 0.36}

    def planted(jobs, kit, say=None):
        found = {}
        for job in jobs:
            width = runner.candidates[job.candidate].sizes.input_w
            values = {"balance": {"balance_outp": [outputs[width]], "balance_outn": [0.1], "balance_a_p": [0.7],
                                  "balance_a_n": [0.7]},
                      "delay_ss_cold": {"delay_ps": delays[width]}, "energy_ff_hot": {"energy_fj": [200.0]}}
            found[(job.candidate, job.label)] = (values[job.label], "")
        return found

    drawn = []

    def area(self, candidate):
        drawn.append(candidate.sizes.input_w)
        candidate.area_um2 = 290.0

    monkeypatch.setattr(spice_search, "run_jobs", planted)
    monkeypatch.setattr(spice_search.Runner, "area", area)
    runner = spice_search.Runner(WIRING, tmp_path, kit="unused", say=lambda line: None)
    indices = [runner.add(replace(SIZES, input_w=width)) for width in (8.0, 9.0, 10.0)]
    runner.screen(indices)
    assert drawn == [8.0]
    assert [spice_search.screen_misses(runner.candidates[index]) for index in indices] == [
        [], ["delay at ss_cold 650 ps"], ["outputs at the balance 0.360 VDD"]]


# gains from the trip runs

def test_gain_from_a_tilt(tmp_path):
    runner = spice_search.Runner(WIRING, tmp_path, kit="unused")
    candidate = spice_search.Candidate(SIZES, trip_mv={"ss_hot": -0.1, "ss_hot_tilt": 4.9,
                                                       "ss_cold": 0.2, "ss_cold_tilt": -2.3})
    runner.gains(candidate)
    assert candidate.gain["ss_hot"] == pytest.approx(spice_search.TILT / 5e-3)
    assert candidate.gain["ss_cold"] == pytest.approx(spice_search.TILT / 2.5e-3)


def test_tilt_that_moves_nothing_gives_no_gain(tmp_path):
    runner = spice_search.Runner(WIRING, tmp_path, kit="unused")
    candidate = spice_search.Candidate(SIZES, trip_mv={"ss_hot": 0.3, "ss_hot_tilt": 0.3, "ss_cold": 0.2})
    runner.gains(candidate)
    assert candidate.gain == {}
    assert set(candidate.errors) == {"gain_ss_hot", "gain_ss_cold"}


def test_offset_by_hand(tmp_path):
    runner = spice_search.Runner(WIRING, tmp_path, kit="unused")
    candidate = spice_search.Candidate(SIZES, trip_mv={"tt": 0.1, "tt_t5_beta": 0.1 + 4.0, "tt_t3_vth": 0.1 - 2.5,
                                                       "tt_t3_beta": 0.1 + 1.0, "tt_t1_vth": 0.1 + 1.5,
                                                       "tt_t1_beta": 0.1 - 0.5})
    runner.offsets(candidate)
    # T5, 8 um by 0.3 um: sqrt(2 / 2.4) 3.9 mV, beta sqrt(2 / 2.4) 0.5% at 4 mV per 2%
    root = math.sqrt(2 / 2.4)
    assert candidate.offset_mv["T5, T6"] == pytest.approx(math.hypot(root * 3.9, root * 0.005 * 200))
    root = math.sqrt(2 / (SIZES.nlatch_w * SIZES.nlatch_l))
    assert candidate.offset_mv["T3, T4"] == pytest.approx(math.hypot(root * 3.9 * 0.25, root * 0.005 * 50))
    root = math.sqrt(2 / (SIZES.platch_w * SIZES.platch_l))
    assert candidate.offset_mv["T1, T2"] == pytest.approx(math.hypot(root * 2.2 * 0.15, root * 0.0033 * 25))


# the search picks the least energy that meets every aim

class Planted(spice_search.Runner):
    """A runner whose figures are set from a table by input width, without a simulation."""

    def __init__(self, figures, folder):
        super().__init__(WIRING, folder, kit="unused", say=lambda line: None)
        self.figures = figures

    def screen(self, indices):
        for index in indices:
            candidate = self.candidates[index]
            planted = good()
            planted.sizes = candidate.sizes
            planted.judged = False
            for name, value in self.figures[candidate.sizes.input_w].items():
                setattr(planted, name, value)
            self.candidates[index] = planted

    def judge(self, indices):
        for index in indices:
            self.candidates[index].judged = True


def choose(tmp_path, first, second):
    runner = Planted({8.0: first, 9.0: second}, tmp_path)
    chosen, _ = spice_search.search_grid(runner, grid={"input_w": (8.0, 9.0)}, base=SIZES)
    return None if chosen is None else chosen.sizes.input_w


@pytest.mark.parametrize("energies, expected", [((200.0, 210.0), 8.0), ((210.0, 200.0), 9.0)])
def test_least_energy_in_either_order(tmp_path, energies, expected):
    assert choose(tmp_path, {"energy_fj": energies[0]}, {"energy_fj": energies[1]}) == expected


def test_cheaper_candidate_past_an_aim_gives_way(tmp_path):
    assert choose(tmp_path, {"energy_fj": 200.0, "area_um2": 295.1}, {"energy_fj": 210.0}) == 9.0


def test_no_candidate_meeting_every_aim_chooses_none(tmp_path):
    assert choose(tmp_path, {"area_um2": 300.0}, {"outputs": 0.4}) is None


@pytest.mark.parametrize("energies", [(200.0, 210.0), (210.0, 200.0)])
def test_least_energy_picks_the_least_in_either_order(energies):
    first, second = good(), good()
    first.energy_fj, second.energy_fj = energies
    assert spice_search.least_energy([first, second]).energy_fj == 200.0
    assert spice_search.least_energy([second, first]).energy_fj == 200.0


# the search's delay against a second simulation at ss_cold

def worse_delay_of(netlist, folder):
    values = benches.simulate(benches.DELAY, netlist, folder, loop.BENCH_CORNERS["ss_cold"],
                              post=benches.POSTS[benches.DELAY])
    return spice_search.worse_delay(values)


def test_delay_against_the_extracted_nine_t(extracted_nine_t, tmp_path):
    """The extracted 9T with its resistors shorted, against the search netlist of its sizes and couplings."""
    adopted = couplings.Adopted(couplings.read(extracted_nine_t), 0.0, str(extracted_nine_t))
    ours = spice_search.write_netlist(NINE_T, adopted, tmp_path / "search.spice", "9t")
    shorted = loop.without_resistance(extracted_nine_t, tmp_path / "shorted.spice")
    assert worse_delay_of(ours, tmp_path / "ours") == pytest.approx(worse_delay_of(shorted, tmp_path / "theirs"),
                                                                     rel=0.02)


def test_delay_against_the_schematic_netlist(tmp_path):
    """The 11T's schematic netlist from the same table, given pre_layout=0 and the same capacitors.

    xschem writes each pair as one card of ng=2, while extraction and the search write a card per finger,
    and on this sizing the schematic form decides about 8% sooner (603 against 652 ps), so this case is a
    listed miss.
    """
    adopted = couplings.read_adopted(search.ADOPTED)
    ours = spice_search.write_netlist(SIZES, adopted, tmp_path / "search.spice")
    table = sizing.from_sizes(SIZES, "11t")
    schematic.write(tmp_path / "strongarm.sch", strongarm.PORTS, table, "tests/test_spice_search.py")
    schematic.netlist(tmp_path / "strongarm.sch", tmp_path / "schematic.spice")
    lines = []
    for line in (tmp_path / "schematic.spice").read_text().splitlines():
        if line.startswith("X"):
            line += " pre_layout=0"
        if line.startswith(".ends"):
            lines += spice_search.capacitors(adopted.wiring)
        lines.append(line)
    theirs = tmp_path / "schematic_pre_layout_0.spice"
    theirs.write_text("\n".join(lines) + "\n")

    delay, other = worse_delay_of(ours, tmp_path / "ours"), worse_delay_of(theirs, tmp_path / "theirs")
    assert delay == pytest.approx(other, rel=0.03)


# the sizing loop takes the 11T's figures from the spice search

def test_loop_takes_the_spice_search_for_the_eleven_t(monkeypatch, tmp_path):
    seen = {}

    def planted(sizes, adopted, folder, corners):
        seen.update(folder=folder, resistance=adopted.resistance, corners=corners)
        return {corner: search.Figures(corner, 1.08) for corner in corners}

    monkeypatch.setattr(spice_search, "model_figures", planted)
    found = loop.model_figures(SIZES, WIRING.wiring, "11t", 0.03, tmp_path)
    assert seen == {"folder": tmp_path, "resistance": 0.03, "corners": loop.MODEL_CORNERS}
    assert set(found) == set(loop.MODEL_CORNERS)


def test_loop_without_a_folder_for_the_eleven_t_fails():
    with pytest.raises(loop.LoopError):
        loop.model_figures(SIZES, WIRING.wiring, "11t")


def planted_figures(monkeypatch, tmp_path, change=lambda candidate: None):
    class Judged(spice_search.Runner):
        def screen(self, indices):
            for index in indices:
                self.candidates[index] = good()
                change(self.candidates[index])

        def judge(self, indices):
            pass

    monkeypatch.setattr(spice_search, "Runner", Judged)
    return spice_search.model_figures(SIZES, WIRING, tmp_path, loop.MODEL_CORNERS, kit="unused")


def test_search_figures_in_the_loop_units(monkeypatch, tmp_path):
    found = planted_figures(monkeypatch, tmp_path)
    assert found["ss_cold"].delay == pytest.approx(650e-12)
    assert found["ff_hot"].energy == pytest.approx(200e-15)
    assert found["ss_hot"].gain == 2.0
    assert found["tt"].offset_sigma == pytest.approx(4.5e-3)


def test_missing_search_figure_fails_the_loop_verdict(monkeypatch, tmp_path):
    found = planted_figures(monkeypatch, tmp_path, lambda candidate: candidate.gain.pop("ss_hot"))
    assert math.isnan(found["ss_hot"].gain)
    item = loop.Judged(SIZES, tmp_path)
    item.model = found
    item.bench = {"delay_ss_cold": {"delay_ps": [650.0, 640.0]}, "energy_ff_hot": {"energy_fj": [200.0]}}
    for corner in loop.MEMORY_CORNERS:
        item.bench[f"decide_{corner}"] = {"reset_residual_mv": [0.01], "wrong": [0.0]}
    for corner in loop.BENCH_CORNERS:
        item.bench[f"trip_{corner}"] = {"offset_mv": [0.1]}
    lines, passed = loop.verdict(item)
    assert not passed
    assert any("reset at ss_hot" in line and "MISS" in line for line in lines)
