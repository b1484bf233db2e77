import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from phalatch import spice
from phalatch.checks import wiring
from phalatch.checks.capacitance import CapacitanceError
from phalatch.checks.wiring import WiringError
from phalatch.sizing import phases, sweeps

CASES = Path(__file__).parent / "cases" / "wiring"
ROOT = Path(__file__).parent.parent


def wiring_of(table):
    return {row.net: row.wiring_ff for row in table.rows}


def figures_of(arguments, capsys):
    assert wiring.main(arguments) == 0
    return spice.parse_values(capsys.readouterr().out)


# Budget
def test_budget_is_the_plans():
    assert wiring.BUDGET_FF == {"a_p": 4.0, "a_n": 4.0, "b_p": 1.5, "b_n": 1.5, "tail": 3.0, "OUTP": 2.0, "OUTN": 2.0}


def test_net_just_past_its_budget():
    table = wiring.tabulate(CASES / "budget_past.spice")
    assert wiring_of(table)["a_p"] == pytest.approx(4.01)
    assert wiring_of(table)["a_n"] == pytest.approx(3.99)
    assert [row.net for row in table.over_budget] == ["a_p"]
    report = wiring.report(table)
    assert [line.split()[0] for line in report.splitlines() if line.endswith("over budget")] == ["a_p"]
    assert "over_budget = 1" in report


def test_every_budgeted_net_just_past():
    table = wiring.tabulate(CASES / "every_net_past.spice")
    assert [row.net for row in table.over_budget] == list(wiring.BUDGET_FF)


@pytest.mark.parametrize("net", list(wiring.BUDGET_FF))
def test_every_budgeted_net_just_inside(net):
    # each net's budget raised to 0.01 fF above its wiring in the same netlist
    wiring_ff = wiring_of(wiring.tabulate(CASES / "every_net_past.spice"))[net]
    budget = wiring.parse_budget(f"{net}={wiring_ff + 0.01}", wiring.NETS)
    table = wiring.tabulate(CASES / "every_net_past.spice", budget=budget)
    assert net not in [row.net for row in table.over_budget]
    assert len(table.over_budget) == len(wiring.BUDGET_FF) - 1


# The larger of each twin pair
@pytest.mark.parametrize("case", ["larger_p.spice", "larger_n.spice"])
def test_group_takes_the_larger_twin(case, capsys):
    values = figures_of([str(CASES / case)], capsys)
    assert values["a_wiring_ff"] == pytest.approx(3.0)
    assert values["b_wiring_ff"] == pytest.approx(1.2)
    assert values["out_wiring_ff"] == pytest.approx(1.8)
    assert values["in_wiring_ff"] == pytest.approx(0.7)
    assert values["tail_wiring_ff"] == pytest.approx(2.5)
    assert values["clk_wiring_ff"] == pytest.approx(3.0)
    larger, smaller = ("a_p", "a_n") if case == "larger_p.spice" else ("a_n", "a_p")
    assert (values[f"{larger}_wiring_ff"], values[f"{smaller}_wiring_ff"]) == (pytest.approx(3.0), pytest.approx(2.0))


# Couplings
def test_three_largest_couplings_in_order():
    row = wiring.tabulate(CASES / "couplings.spice").row("a_p")
    assert [name for name, _ in row.couplings] == ["CLK", "tail", "VDD"]
    assert [value for _, value in row.couplings] == [pytest.approx(0.9), pytest.approx(0.7), pytest.approx(0.6)]
    assert row.wiring_ff == pytest.approx(0.9 + 0.7 + 0.6 + 0.3 + 0.2)


def test_couplings_do_not_depend_on_card_order(tmp_path):
    lines = (CASES / "couplings.spice").read_text().splitlines()
    cards = [line for line in lines if line.startswith("Cw")]
    other = [line for line in lines if not line.startswith("Cw")]
    copy = tmp_path / "reversed.spice"
    copy.write_text("\n".join(other[:2] + cards[::-1] + other[2:]) + "\n")
    assert wiring.tabulate(copy).row("a_p").couplings == wiring.tabulate(CASES / "couplings.spice").row("a_p").couplings


def test_coupling_between_two_table_nets_counts_on_both():
    table = wiring.tabulate(CASES / "couplings.spice")
    assert wiring_of(table)["b_p"] == pytest.approx(0.2)
    assert wiring_of(table)["tail"] == pytest.approx(1.0 + 0.7)
    assert wiring_of(table)["CLK"] == pytest.approx(0.9)
    assert table.row("b_p").couplings == (("a_p", pytest.approx(0.2)),)


# Device part
def test_device_on_gate_and_on_drain():
    nmos, pmos = sweeps.device("nmos", 0.13, "tt"), sweeps.device("pmos", 0.13, "tt")
    table = wiring.tabulate(CASES / "devices.spice")
    devices = {row.net: row.device_ff for row in table.rows}
    assert devices["a_p"] == pytest.approx(nmos.cgg_mid * 2 * 1e15)
    assert devices["b_p"] == pytest.approx(nmos.cdd_on * 2 * 1e15)
    assert devices["a_n"] == pytest.approx(pmos.cgg_mid * 1e15)
    assert devices["OUTP"] == pytest.approx(pmos.cdd_off * 1e15)
    assert devices["tail"] == 0
    assert table.row("a_p").total_ff == pytest.approx(1.0 + nmos.cgg_mid * 2 * 1e15)
    # the sizing's own figures, so both see the same device
    assert phases.data("nmos", 0.13, "tt").cgg_mid == nmos.cgg_mid


def test_kit_that_cannot_be_read_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    phases.data.cache_clear()
    try:
        with pytest.raises(WiringError, match="kit sweeps of nmos L = 0.13 um at tt cannot be read"):
            wiring.tabulate(CASES / "devices.spice")
    finally:
        phases.data.cache_clear()


# Inputs that cannot be tabulated
@pytest.mark.parametrize("case, message", [
    ("absent.spice", "cannot read netlist"),
    ("empty.spice", "is empty"),
    ("garbled.spice", r"garbled.spice:4: capacitor Cw10 has the value '1.2.3f', not a number"),
    ("missing_net.spice", r"missing_net.spice has no net tail"),
    ("no_capacitor_on_net.spice", r"net CLK .*no_capacitor_on_net.spice has no extracted capacitor"),
    ("device_no_width.spice", r"device_no_width.spice:3: transistor X0 has no w"),
    ("device_garbled_length.spice", r"device_garbled_length.spice:3: transistor X0 has l=0.1.3u, not a number"),
    ("device_unswept_length.spice", r"device_unswept_length.spice:3: transistor X0: l = 0.7 um lies outside"),
    ("device_unknown.spice", r"device_unknown.spice:3: X0 \(sg13_hv_nmos\) lies on a_p, b_p"),
    ("device_bulk.spice", r"device_bulk.spice:3: transistor X0 has its bulk on tail"),
    ("two_cells.spice", "2 subcircuits .*name the cell"),
])
def test_bad_netlist_fails(case, message, capsys):
    with pytest.raises((CapacitanceError, WiringError), match=message):
        wiring.tabulate(CASES / case)
    assert wiring.main([str(CASES / case)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wiring: " in captured.err


def test_binary_file_fails(tmp_path):
    path = tmp_path / "strongarm.spice"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(CapacitanceError, match="is not text"):
        wiring.tabulate(path)


def test_cell_is_chosen_by_name(capsys):
    values = figures_of([str(CASES / "two_cells.spice"), "--cell", "strongarm"], capsys)
    assert values["a_wiring_ff"] == pytest.approx(1.0)


# Command line
def test_figures_for_signoff(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "budget_past.spice"))
    assert wiring.main([]) == 0
    output = capsys.readouterr().out
    values = spice.parse_values(output)
    groups = {f"{name}_wiring_ff" for name in ("a", "b", "tail", "out", "clk", "in")}
    nets = {f"{net.lower()}_{kind}_ff" for net in wiring.NETS for kind in ("wiring", "total")}
    assert set(values) == groups | nets | {"over_budget"}
    assert sum("=" in line for line in output.splitlines()) == len(values)
    assert values["a_wiring_ff"] == pytest.approx(4.01)
    assert values["a_p_wiring_ff"] == pytest.approx(4.01)
    assert values["clk_wiring_ff"] == pytest.approx(4.0)
    assert values["over_budget"] == 1


def test_budget_option(capsys):
    values = figures_of([str(CASES / "budget_past.spice"), "--budget", "a_p=4.02"], capsys)
    assert values["over_budget"] == 0
    values = figures_of([str(CASES / "budget_past.spice"), "--budget", "a_n=3.98,tail=2.49"], capsys)
    assert values["over_budget"] == 3


@pytest.mark.parametrize("budget", ["a_q=4", "a_p=four", "a_p=0", "a_p=-1", "a_p"])
def test_garbled_budget_fails(budget, capsys):
    assert wiring.main([str(CASES / "budget_past.spice"), "--budget", budget]) != 0
    captured = capsys.readouterr()
    assert "budget" in captured.err and captured.out == ""


@pytest.mark.parametrize("arguments, message", [
    (["absent.spice"], "cannot read netlist"),
    ([], "give a netlist or set SIGNOFF_NETLIST"),
    (["budget_past.spice", "--nets", "a_p,a_p"], "must name each net once"),
])
def test_command_fails_clearly(arguments, message, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.chdir(CASES)
    assert wiring.main(arguments) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert "_wiring_ff" not in captured.out


def test_module_runs():
    result = subprocess.run(
        [sys.executable, "-m", "phalatch.checks.wiring", str(CASES / "garbled.spice")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "garbled.spice:4" in result.stderr and result.stdout == ""


# Metal2 wire against the kit's extraction rules
# Metal2 over substrate in the kit's Magic rules, /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
# (units microns): "defaultareacap allm2 metal2 18.180" aF/um2 and "defaultperimeter allm2 metal2 34.798" aF/um.
METAL2_AREA_AF_UM2 = 18.180
METAL2_FRINGE_AF_UM = 34.798


def drawn_wire(path):
    layout = kdb.Layout()
    layout.read(str(path))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0)))
    assert region.count() == 1
    box = region.bbox().to_dtype(layout.dbu)
    return max(box.width(), box.height()), min(box.width(), box.height())


def test_metal2_wire_against_hand_figure(kit, tmp_path, capsys):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the wire cannot be extracted")
    result = subprocess.run(
        ["signoff", "extract", "tests/cases/wiring/m2_wire.toml", "--to", str(tmp_path / "extracted"),
         "--out", str(tmp_path / "signoff")],
        cwd=ROOT, env=kit.env(), capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    length_um, width_um = drawn_wire(CASES / "m2_wire.gds")
    assert (length_um, width_um) == (pytest.approx(100), pytest.approx(0.5))
    hand_ff = length_um * (METAL2_AREA_AF_UM2 * width_um + 2 * METAL2_FRINGE_AF_UM) / 1000

    values = figures_of([str(tmp_path / "extracted" / "m2_wire.spice"), "--nets", "W"], capsys)
    assert values["w_wiring_ff"] == pytest.approx(hand_ff, rel=0.1)
    assert values["w_total_ff"] == values["w_wiring_ff"]
    assert values["over_budget"] == 0
