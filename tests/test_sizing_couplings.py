import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from phalatch import sizing, spice
from phalatch.sizing import couplings, phases, sweeps
from phalatch.sizing.couplings import Wiring, WiringError

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
FF = 1e-15
EPSILON_OX = 3.9 * 8.854e-12

# Overlap that pre_layout=0 takes off each gate edge: 9 nm of lov (sg13_lv_nmos, 8.85 nm for
# sg13_lv_pmos) over the 2 nm overlap oxide of sg13g2_moslv_parm.lib
OVERLAP_LESS = {"nmos": EPSILON_OX * 9e-9 / 2e-9 * 1e-6, "pmos": EPSILON_OX * 8.85e-9 / 2e-9 * 1e-6}


def refuse(*args, **kwargs):
    raise AssertionError("ngspice was started")


# Sweeps of the extracted model

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_extracted_overlap_matches_hand_figure(kind):
    """About 0.15 fF per um at each edge; cgg_off holds both edges and little else."""
    schematic = sweeps.device(kind, 0.13, "tt")
    extracted = sweeps.device(kind, 0.13, "tt", pre_layout=0)
    per_edge = (schematic.cgg_off - extracted.cgg_off) / 2
    assert 0.7 < per_edge / OVERLAP_LESS[kind] < 1.4, f"{per_edge / FF:.3f} fF against {OVERLAP_LESS[kind] / FF:.3f}"
    assert extracted.pre_layout == 0 and schematic.pre_layout == 1
    assert extracted.id(1.0, 1.0) == pytest.approx(schematic.id(1.0, 1.0), rel=1e-6)


def test_both_models_keep_their_own_cache_files():
    sweeps.device("nmos", 0.13, "tt")
    sweeps.device("nmos", 0.13, "tt", pre_layout=0)
    schematic = [path for path in sweeps.CACHE.glob("nmos_0.13_tt_*.json") if "_extracted_" not in path.name]
    extracted = list(sweeps.CACHE.glob("nmos_0.13_tt_extracted_*.json"))
    assert schematic and extracted
    assert all(json.loads(path.read_text()).get("pre_layout", 1) == 1 for path in schematic)
    assert all(json.loads(path.read_text())["pre_layout"] == 0 for path in extracted)


def test_entry_of_the_other_model_is_refused(tmp_path, monkeypatch):
    sweeps.device("nmos", 0.13, "tt", pre_layout=0)
    original = next(sweeps.CACHE.glob("nmos_0.13_tt_extracted_[0-9a-f]*.json"))
    entry = json.loads(original.read_text())
    entry["pre_layout"] = 1
    (tmp_path / original.name).write_text(json.dumps(entry))
    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(sweeps.CacheError, match="pre_layout is 1, expected 0"):
        sweeps.device("nmos", 0.13, "tt", cache=tmp_path, pre_layout=0)


def test_entry_written_before_the_model_was_recorded_is_pre_layout(tmp_path, monkeypatch):
    found = sweeps.device("nmos", 0.13, "tt")
    original = next(path for path in sweeps.CACHE.glob("nmos_0.13_tt_*.json") if "_extracted_" not in path.name)
    entry = json.loads(original.read_text())
    entry.pop("pre_layout", None)
    (tmp_path / original.name).write_text(json.dumps(entry))
    monkeypatch.setattr(spice, "run", refuse)
    assert sweeps.device("nmos", 0.13, "tt", cache=tmp_path) == found


@pytest.mark.parametrize("model", [2, -1, True, "0"])
def test_unknown_model_fails(model):
    with pytest.raises(ValueError, match="pre_layout must be 0"):
        sweeps.devices("nmos", 0.13, "tt", pre_layout=model)


def test_phase_model_takes_the_extracted_devices():
    assert phases.extracted("pmos", 0.13, "tt") == sweeps.device("pmos", 0.13, "tt", pre_layout=0)
    assert phases.extracted("pmos", 0.13, "tt").cgg_mid < phases.data("pmos", 0.13, "tt").cgg_mid


# Reading the extracted wiring

def test_couplings_are_kept_pair_by_pair():
    wiring = couplings.read(CASES / "couplings.spice")
    assert wiring.between("a_p", "VDD") == pytest.approx(2.5 * FF)
    assert wiring.between("a_p", "a_n") == pytest.approx(1 * FF)
    assert wiring.between("a_n", "a_p") == pytest.approx(1 * FF)
    assert wiring.between("a_p", "CLK") == pytest.approx(0.9 * FF)
    assert wiring.total("a_p") == pytest.approx((2.5 + 1 + 0.9 + 0.25 + 0.4) * FF)
    assert wiring.total("tail") == pytest.approx(3 * FF)
    assert all("VDD" != first or "VSS" != second for first, second, _ in wiring.couplings)


@pytest.mark.parametrize("case, message", [
    ("unknown_net.spice", "OUTN couples 2.000 fF to w_island"),
    ("garbled.spice", "not a number"),
    ("missing_net.spice", "has no net tail"),
    ("absent.spice", "cannot read netlist"),
])
def test_unreadable_wiring_fails(case, message):
    with pytest.raises(WiringError, match=message):
        couplings.read(CASES / case)


def test_island_seen_by_no_latch_net_is_left_out():
    assert couplings.read(CASES / "island_apart.spice").total("a_p") == couplings.read(
        CASES / "couplings.spice").total("a_p")


@pytest.mark.parametrize("per_class, message", [({"c": 1e-15}, "c is no net class"), ({"a": -1e-15}, "is -1e-15 F")])
def test_bad_guess_fails(per_class, message):
    with pytest.raises(WiringError, match=message):
        couplings.grounded(per_class)


def test_unknown_net_in_a_wiring_fails():
    with pytest.raises(WiringError, match="net w_1 is none of"):
        Wiring((("a_p", "w_1", 1e-15),))


# How each coupling is weighed

# the first searched sizes of the 9T, on which these cases were written
SIZES = phases.Sizes(input_w=6.0, input_l=0.5, nlatch_w=3.0, nlatch_l=0.2, platch_w=2.0, platch_l=0.13,
                     charger_w=2.0, charger_b_w=1.0, tail_w=6.0, tail_l=0.13, inverter_p_w=0.5, inverter_n_w=1.0)


def loads(couplings_list, corner="ss_cold"):
    return phases.capacitances(SIZES, corner, Wiring(tuple(couplings_list)))


def test_twin_counts_twice_in_regeneration_and_not_in_the_fall():
    bare, twin = loads([]), loads([("a_p", "a_n", 1 * FF)])
    assert twin.c_a - bare.c_a == pytest.approx(2 * FF)
    assert twin.c_a_common == pytest.approx(bare.c_a_common)
    assert twin.c_a_single - bare.c_a_single == pytest.approx(1 * FF)


def test_clock_coupling_adds_the_edge_charge():
    ground = loads([("a_p", "VSS", 1 * FF), ("a_n", "VSS", 1 * FF)])
    clock = loads([("a_p", "CLK", 1 * FF), ("a_n", "CLK", 1 * FF)])
    assert clock.c_a == pytest.approx(ground.c_a)
    assert clock.charge_a - ground.charge_a == pytest.approx(1 * FF * 1.08)


def test_falling_b_gives_charge_back():
    ground = loads([("a_p", "VSS", 1 * FF), ("a_n", "VSS", 1 * FF)])
    lower = loads([("a_p", "b_p", 1 * FF), ("a_n", "b_n", 1 * FF)])
    assert lower.c_a_common == pytest.approx(ground.c_a_common)
    assert ground.charge_a - lower.charge_a == pytest.approx(1 * FF * lower.fall["b"])
    assert lower.fall["b"] > 0


def test_output_sees_its_own_a_node_twice():
    bare = loads([])
    own = loads([("OUTP", "a_p", 1 * FF), ("OUTN", "a_n", 1 * FF)])
    far = loads([("OUTP", "a_n", 1 * FF), ("OUTN", "a_p", 1 * FF)])
    assert own.c_out - bare.c_out == pytest.approx(2 * FF)
    assert far.c_out - bare.c_out == pytest.approx(1 * FF)


def test_clock_moves_the_trip_point_about_three_times_ground():
    """The model's trip point from 1 fF more on a_p, to CLK and to VSS."""
    clock = phases.budget(SIZES, "tt", Wiring((("a_p", "CLK", 1 * FF),)), tail_doubled=False).systematic
    ground = phases.budget(SIZES, "tt", Wiring((("a_p", "VSS", 1 * FF),)), tail_doubled=False).systematic
    assert 2.0 < clock / ground < 4.0
    assert clock > 0 and ground > 0


@pytest.mark.parametrize("net, sign", [("a_p", 1), ("a_n", -1)])
def test_trip_point_follows_the_heavier_side(net, sign):
    budget = phases.budget(SIZES, "tt", Wiring(((net, "VSS", 1 * FF),)), tail_doubled=False)
    assert sign * budget.systematic > 0


# Charge drawn from VDD, against hand figures at stall 0.5 V and 1.2 V

START = {"b": 0.3, "tail": 0.3}


def charge(capacitors, stall=0.5, vdd=1.2):
    return phases.supply_charge(tuple(capacitors), vdd, stall, START)


def test_grounded_a_refills_the_loser_and_the_winners_dip():
    parts = charge([("a_p", "VSS", 1 * FF), ("a_n", "VSS", 1 * FF)])
    assert parts["a"] == pytest.approx(1 * FF * 1.2 + 1 * FF * 0.7)


def test_twin_draws_one_swing_per_decision():
    assert charge([("a_p", "a_n", 1 * FF)])["a"] == pytest.approx(1 * FF * 1.2)


def test_clock_coupling_draws_the_edge_charge_on_both_sides():
    parts = charge([("a_p", "CLK", 1 * FF), ("a_n", "CLK", 1 * FF)])
    assert parts["a"] == pytest.approx(1 * FF * (2 * 1.2) + 1 * FF * (2 * 1.2 - 0.5))


def test_own_output_coupling_is_charged_both_ways():
    parts = charge([("a_p", "OUTP", 1 * FF), ("a_n", "OUTN", 1 * FF)])
    assert parts["a"] + parts["out"] == pytest.approx(1 * FF * (4 * 1.2))


def test_nets_charged_together_draw_nothing_between_them():
    assert charge([("b_p", "tail", 1 * FF)])["b"] == 0.0
    assert charge([("b_p", "tail", 1 * FF)])["tail"] == 0.0


def test_energy_counts_the_load():
    budget = phases.budget(SIZES, "ff_hot", {}, tail_doubled=False)
    assert budget.energy_parts["outputs"] > phases.C_LOAD * budget.vdd


# Search

def test_refused_sizes_are_passed_over():
    candidates = {"charger_w": (2.0, 3.0), "tail_w": (6.0, 8.0)}
    chosen, _ = phases.search(["tt", "ss_cold"], candidates, SIZES)
    again, _ = phases.search(["tt", "ss_cold"], candidates, SIZES, refused={chosen})
    assert again != chosen
    assert replace(SIZES, charger_w=again.charger_w, tail_w=again.tail_w) == again
    with pytest.raises(ValueError, match="no candidate"):
        phases.search(["tt", "ss_cold"], {"charger_w": (2.0,)}, SIZES, refused={replace(SIZES, charger_w=2.0)})


def test_search_accepts_extracted_wiring():
    wiring = couplings.read(CASES / "couplings.spice")
    chosen, _ = phases.search(["tt", "ss_cold"], {"input_w": (6.0, 8.0)}, SIZES, wiring)
    assert chosen.input_w in (6.0, 8.0)
    assert math.isfinite(phases.budget(chosen, "ss_cold", wiring, tail_doubled=False).delay)


# The edge's charge against a simulation of the schematic with the extracted model

@pytest.fixture(scope="module")
def extracted_model_netlist(tmp_path_factory):
    from phalatch.blocks import schematic, strongarm

    folder = tmp_path_factory.mktemp("kick")
    schematic.write(folder / "strongarm.sch", strongarm.PORTS, sizing.from_sizes(SIZES, "9t"), "tests")
    schematic.netlist(folder / "strongarm.sch", folder / "schematic.spice")
    lines = [line + " pre_layout=0" if line.startswith("X") else line
             for line in (folder / "schematic.spice").read_text().splitlines()]
    assert sum(line.endswith("pre_layout=0") for line in lines) == len(sizing.from_sizes(SIZES, "9t"))
    (folder / "strongarm.spice").write_text("\n".join(lines) + "\n")
    return folder / "strongarm.spice"


def test_clock_edge_lift_of_a_against_feedthrough_bench(extracted_model_netlist, tmp_path):
    """The chargers' overlap and channel charge lift A at the rising edge, 66 mV at tt when checked."""
    from phalatch import benches

    measured = benches.simulate(benches.FEEDTHROUGH, extracted_model_netlist, tmp_path, benches.TYPICAL,
                                post=benches.POSTS[benches.FEEDTHROUGH])["feedthrough_rise_mv"][0]
    bare = phases.capacitances(SIZES, "tt", {})
    estimate = bare.charge_a / bare.c_a_common * 1e3
    assert 0.7 < estimate / measured < 1.4, f"estimate {estimate:.1f} mV against {measured:.1f} mV"
