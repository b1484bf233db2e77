from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from phalatch import sizing
from phalatch.sizing import couplings, loop

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SIZES = sizing.read_sizes("9t")


def model(delay_ps=1000.0, energy_fj=200.0, gain=4.0):
    budget = SimpleNamespace(delay=delay_ps * 1e-12, energy=energy_fj * 1e-15, gain=gain, systematic=0.0,
                             offset_sigma=4e-3, c_a=30e-15)
    return {corner: budget for corner in ("ss_cold", "ff_hot", "ss_hot", "tt")}


def bench(delays=(1000.0, 1000.0), energy=200.0, residuals=None, wrong=None, trips=None, memories_b=None):
    residuals = residuals or {"ss_hot": 0.04, "ss_cold": 0.02}
    memories_b = memories_b or {"ss_hot": 0.002, "ss_cold": 0.005}
    wrong = wrong or {}
    trips = trips or {}
    values = {"delay_ss_cold": {"delay_ps": list(delays)}, "energy_ff_hot": {"energy_fj": [energy]}}
    for corner in loop.MEMORY_CORNERS:
        values[f"decide_{corner}"] = {"reset_residual_mv": [residuals[corner]], "wrong": [wrong.get(corner, 0.0)]}
        if memories_b.get(corner) is not None:
            values[f"decide_{corner}"]["reset_memory_b_mv"] = [memories_b[corner]]
    for corner in loop.BENCH_CORNERS:
        values[f"trip_{corner}"] = {"offset_mv": [trips.get(corner, 0.1)]}
    return values


def judged(values, figures=None, errors=None):
    item = loop.Judged(SIZES, Path("."))
    item.model = figures or model()
    item.bench = values
    item.bench_errors = errors or {}
    return item


def passes(values, figures=None, errors=None):
    return loop.verdict(judged(values, figures, errors))[1]


@pytest.mark.parametrize("memory_b, expected", [(0.099, True), (0.101, False)])
def test_memory_of_b_either_side_of_its_limit(memory_b, expected):
    assert passes(bench(memories_b={"ss_hot": memory_b, "ss_cold": 0.005})) == expected


def test_decide_run_without_the_memory_of_b_fails():
    lines, passed = loop.verdict(judged(bench(memories_b={"ss_hot": None, "ss_cold": 0.005})))
    assert not passed and any("gave no memory of B" in line for line in lines)


def test_agreement_passes():
    lines, passed = loop.verdict(judged(bench()))
    assert passed, lines


# a case just past each limit

@pytest.mark.parametrize("measured, expected", [(1000 / 1.049, True), (1000 / 1.051, False),
                                                (1000 / 0.951, True), (1000 / 0.949, False)])
def test_delay_agreement_limit(measured, expected):
    assert passes(bench(delays=(measured, 1000.0))) is expected
    assert passes(bench(delays=(1000.0, measured))) is expected


@pytest.mark.parametrize("measured, expected", [(200 / 1.049, True), (200 / 1.051, False), (200 / 0.949, False)])
def test_energy_agreement_limit(measured, expected):
    assert passes(bench(energy=measured)) is expected


@pytest.mark.parametrize("residual, expected", [(0.3996, True), (0.4004, False)])
def test_memory_limit_at_the_input(residual, expected):
    """0.1 mV at the input through a gain of 4."""
    assert passes(bench(residuals={"ss_hot": residual, "ss_cold": 0.0}, trips={"tt": 0.0})) is expected
    assert passes(bench(residuals={"ss_hot": 0.0, "ss_cold": residual}, trips={"tt": 0.0})) is expected


@pytest.mark.parametrize("offset, expected", [(0.5009, True), (0.5011, False), (-0.5011, False)])
def test_memory_and_offset_limit(offset, expected):
    """A memory of 0.099 mV leaves 0.501 mV for the worst systematic offset."""
    residuals = {"ss_hot": 0.396, "ss_cold": 0.1}
    assert passes(bench(residuals=residuals, trips={"ss_cold": offset})) is expected


# the worst is picked in either order

@pytest.mark.parametrize("first, second", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_offset_in_either_order(first, second):
    lines, passed = loop.verdict(judged(bench(residuals={"ss_hot": 0.2, "ss_cold": 0.2},
                                              trips={first: -0.58, second: 0.3})))
    assert not passed
    assert f"worst systematic offset 0.580 mV ({first})" in "\n".join(lines)


@pytest.mark.parametrize("larger", loop.MEMORY_CORNERS)
def test_larger_memory_in_either_order(larger):
    residuals = {corner: 0.04 for corner in loop.MEMORY_CORNERS}
    residuals[larger] = 0.36
    lines, passed = loop.verdict(judged(bench(residuals=residuals, trips={"tt": 0.52})))
    assert not passed
    assert "memory 0.0900 mV plus" in "\n".join(lines)


# a wrong decision or a missing figure fails

@pytest.mark.parametrize("corner", loop.MEMORY_CORNERS)
def test_wrong_decision_after_a_full_swing_fails(corner):
    assert not passes(bench(wrong={corner: 1.0}))


def test_missing_delay_polarity_fails():
    values = bench()
    values["delay_ss_cold"]["delay_ps"] = [1000.0]
    assert not passes(values)


@pytest.mark.parametrize("name", ["delay_ss_cold", "energy_ff_hot", "decide_ss_hot", "trip_sf"])
def test_bench_without_figure_fails(name):
    values = bench()
    values[name] = {}
    lines, passed = loop.verdict(judged(values, errors={name: "SpiceError: ngspice exited with status 1"}))
    assert not passed
    assert any(name in line for line in lines)


# the loop records a layout that cannot be drawn and goes on

CANDIDATES = {"charger_w": (2.0, 3.0)}
FIRST = replace(SIZES, charger_w=2.0)
SECOND = replace(SIZES, charger_w=3.0)


def fake_judge(failing):
    def judge(sizes, variant, folder, kit, say):
        item = loop.Judged(sizes, Path(folder))
        if sizes in failing:
            item.failure = "RouteError: no track left"
            return item
        item.netlist = CASES / "couplings.spice"
        item.wiring = couplings.read(item.netlist)
        item.model = model()
        item.bench = bench()
        item.passed = True
        return item
    return judge


def fake_search(adopted, candidates=None, refused=(), say=None, **options):
    """The first of FIRST and SECOND not refused, as the search would order them."""
    for sizes in (FIRST, SECOND):
        if sizes not in refused:
            return sizes, []
    return None, []


def test_failed_layout_is_refused_and_the_loop_goes_on(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "judge", fake_judge({FIRST}))
    monkeypatch.setattr(loop.search, "search", fake_search)
    said = []
    final, _, settled = loop.run("9t", tmp_path, SECOND, rounds=4, candidates=CANDIDATES, say=said.append,
                                 adopted_path=tmp_path / "wiring_9t.toml")
    text = "\n".join(said)
    assert final.sizes == SECOND
    assert settled, text
    assert (tmp_path / "strongarm_9t.toml").is_file()
    assert couplings.read_adopted(tmp_path / "wiring_9t.toml").wiring == final.wiring


def test_loop_that_does_not_settle_leaves_the_adopted_wiring(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "judge", fake_judge(set()))
    monkeypatch.setattr(loop.search, "search", fake_search)
    _, _, settled = loop.run("9t", tmp_path, SECOND, rounds=1, candidates=CANDIDATES, say=lambda line: None,
                             adopted_path=tmp_path / "wiring_9t.toml")
    assert not settled
    assert not (tmp_path / "wiring_9t.toml").exists()


def test_first_layout_that_cannot_be_drawn_stops_the_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "judge", fake_judge({SIZES}))
    with pytest.raises(loop.LoopError, match="no wiring to size on"):
        loop.run("9t", tmp_path, SIZES, rounds=2, candidates=CANDIDATES, say=lambda line: None,
                 adopted_path=tmp_path / "wiring_9t.toml")


# the wiring's resistance

def test_resistance_share_takes_the_worse_polarity():
    values = {"delay_ss_cold": {"delay_ps": [650.0, 660.0]}, "delay_ss_cold_shorted": {"delay_ps": [640.0, 600.0]}}
    assert loop.resistance_share(values) == pytest.approx(660.0 / 640.0 - 1)
    values["delay_ss_cold_shorted"]["delay_ps"] = [600.0, 640.0]
    assert loop.resistance_share(values) == pytest.approx(660.0 / 640.0 - 1)


@pytest.mark.parametrize("shorted", [[], [640.0], None])
def test_resistance_share_without_both_delays_fails(shorted):
    values = {"delay_ss_cold": {"delay_ps": [650.0, 660.0]}}
    if shorted is not None:
        values["delay_ss_cold_shorted"] = {"delay_ps": shorted}
    with pytest.raises(loop.LoopError, match="both polarities"):
        loop.resistance_share(values)


def test_resistors_are_shorted_and_capacitors_kept(tmp_path):
    target = loop.without_resistance(CASES / "couplings.spice", tmp_path / "shorted.spice")
    lines = target.read_text().splitlines()
    assert "R0 a_p a_p__n1 1e-3" in lines
    assert sum(line.startswith("C") for line in lines) == 18


def test_garbled_resistor_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt strongarm CLK\nR1 a_p a_n twelve\n.ends\n")
    with pytest.raises(loop.LoopError, match="not a number"):
        loop.without_resistance(netlist, tmp_path / "shorted.spice")
    netlist.write_text(".subckt strongarm CLK\nR1 a_p\n.ends\n")
    with pytest.raises(loop.LoopError, match="cannot be read"):
        loop.without_resistance(netlist, tmp_path / "shorted.spice")


def test_nine_t_runs_the_delay_without_resistance():
    names = [job[0] for job in loop.bench_jobs("9t")]
    assert "delay_ss_cold_shorted" in names
    assert "delay_ss_cold_shorted" not in [job[0] for job in loop.bench_jobs("11t")]


@pytest.mark.parametrize("rounds", [0, -1, 1.5])
def test_bad_round_count_fails(tmp_path, rounds):
    with pytest.raises(loop.LoopError, match="rounds must be"):
        loop.run("9t", tmp_path, SIZES, rounds=rounds, say=lambda line: None)


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(ValueError, match="variant"):
        loop.run("13t", tmp_path, SIZES, rounds=1, say=lambda line: None)


def test_extraction_configuration_points_at_its_own_folder(tmp_path, monkeypatch):
    """The private configuration names the round's GDS and LVS netlist, not build/strongarm_9t/."""
    from phalatch.blocks import strongarm

    layout = tmp_path / "layout"
    layout.mkdir()
    built = SimpleNamespace(gds=layout / "strongarm.gds", netlist=layout / "strongarm.spice", area_um2=1.0)
    monkeypatch.setattr(strongarm, "build", lambda variant, folder, sizes=None: built)
    failed = SimpleNamespace(returncode=1, stdout="lvs failed")
    monkeypatch.setattr(loop.subprocess, "run", lambda *args, **kwargs: failed)
    with pytest.raises(loop.LoopError, match="signoff extract exited with status 1"):
        loop.draw_and_extract(SIZES, "9t", tmp_path, SimpleNamespace(env=lambda: {}))
    text = (tmp_path / "extract.toml").read_text()
    assert f'layout = "{loop.relative(built.gds)}"' in text
    assert f'schematic = "{loop.relative(built.netlist)}"' in text
    assert "build/strongarm_9t" not in text


def test_search_command_refuses_garbled_wiring(capsys, tmp_path):
    from phalatch.sizing import __main__ as command

    garbled = tmp_path / "wiring" / "wiring_11t.toml"
    garbled.parent.mkdir()
    garbled.write_text("# generated by a test\nsource = \"x\"\nresistance = 0.02\ncouplings_ff = [[\"a_p\", \"CLK\", \"x\"]]\n")
    out = tmp_path / "out"
    assert command.main(["--variant", "11t", "--wiring", str(garbled), "--out", str(out)]) == 2
    assert "is not [net, net, fF]" in capsys.readouterr().err
    assert not out.exists()
